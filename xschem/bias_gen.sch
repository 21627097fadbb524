v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {opin.sym} -400 40 0 0 {name=p2 lab=ib_md}
C {opin.sym} -400 80 0 0 {name=p3 lab=ib_mo}
C {opin.sym} -400 120 0 0 {name=p4 lab=ib_ref}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M1 l=0.35u w=0.5u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -570 0 0 {name=l2 lab=a}
C {lab_pin.sym} -20 -600 0 0 {name=l3 lab=gp}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
T {5 units of 0.5/0.35: core branch, 20 uA} 40 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=M2 l=0.35u w=0.5u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 320 -630 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 320 -570 0 0 {name=l6 lab=gp}
C {lab_pin.sym} 280 -600 0 0 {name=l7 lab=gp}
C {lab_pin.sym} 320 -600 0 0 {name=l8 lab=vdd}
T {10 units: diode at twice the core current, halves the gate settling} 340 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -330 0 0 {name=l9 lab=a}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=a}
C {lab_pin.sym} 20 -270 0 0 {name=l11 lab=sw}
C {lab_pin.sym} 20 -300 0 0 {name=l12 lab=gnd}
T {unit emitter} 40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 -300 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -330 0 0 {name=l13 lab=gp}
C {lab_pin.sym} 280 -300 0 0 {name=l14 lab=a}
C {lab_pin.sym} 320 -270 0 0 {name=l15 lab=e2}
C {lab_pin.sym} 320 -300 0 0 {name=l16 lab=gnd}
T {8 separate units for the 1:8 ratio} 340 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 -300 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 -330 0 0 {name=l17 lab=gp}
C {lab_pin.sym} 480 -300 0 0 {name=l18 lab=a}
C {lab_pin.sym} 520 -270 0 0 {name=l19 lab=e2}
C {lab_pin.sym} 520 -300 0 0 {name=l20 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 700 -300 0 0 {name=Q2c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 -330 0 0 {name=l21 lab=gp}
C {lab_pin.sym} 680 -300 0 0 {name=l22 lab=a}
C {lab_pin.sym} 720 -270 0 0 {name=l23 lab=e2}
C {lab_pin.sym} 720 -300 0 0 {name=l24 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 900 -300 0 0 {name=Q2d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -330 0 0 {name=l25 lab=gp}
C {lab_pin.sym} 880 -300 0 0 {name=l26 lab=a}
C {lab_pin.sym} 920 -270 0 0 {name=l27 lab=e2}
C {lab_pin.sym} 920 -300 0 0 {name=l28 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1100 -300 0 0 {name=Q2e model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 -330 0 0 {name=l29 lab=gp}
C {lab_pin.sym} 1080 -300 0 0 {name=l30 lab=a}
C {lab_pin.sym} 1120 -270 0 0 {name=l31 lab=e2}
C {lab_pin.sym} 1120 -300 0 0 {name=l32 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1300 -300 0 0 {name=Q2f model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 -330 0 0 {name=l33 lab=gp}
C {lab_pin.sym} 1280 -300 0 0 {name=l34 lab=a}
C {lab_pin.sym} 1320 -270 0 0 {name=l35 lab=e2}
C {lab_pin.sym} 1320 -300 0 0 {name=l36 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 -300 0 0 {name=Q2g model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -330 0 0 {name=l37 lab=gp}
C {lab_pin.sym} 1480 -300 0 0 {name=l38 lab=a}
C {lab_pin.sym} 1520 -270 0 0 {name=l39 lab=e2}
C {lab_pin.sym} 1520 -300 0 0 {name=l40 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1700 -300 0 0 {name=Q2h model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1720 -330 0 0 {name=l41 lab=gp}
C {lab_pin.sym} 1680 -300 0 0 {name=l42 lab=a}
C {lab_pin.sym} 1720 -270 0 0 {name=l43 lab=e2}
C {lab_pin.sym} 1720 -300 0 0 {name=l44 lab=gnd}
C {sg13g2_pr/rppd.sym} 300 -100 0 0 {name=R1 w=2e-6 l=6.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -130 0 0 {name=l45 lab=e2}
C {lab_pin.sym} 300 -70 0 0 {name=l46 lab=sw}
T {0.82 kohm: VT ln4 at 42 uA} 340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Men l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 20 -30 0 0 {name=l47 lab=sw}
C {lab_pin.sym} 20 30 0 0 {name=l48 lab=gnd}
C {lab_pin.sym} -20 0 0 0 {name=l49 lab=en}
C {lab_pin.sym} 20 0 0 0 {name=l50 lab=gnd}
T {opens core and start-up with EN low} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=Mpg l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 620 -630 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 620 -570 0 0 {name=l52 lab=gp}
C {lab_pin.sym} 580 -600 0 0 {name=l53 lab=en}
C {lab_pin.sym} 620 -600 0 0 {name=l54 lab=vdd}
T {holds the mirror gate at vdd when off} 640 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Mw l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.09p ad=0.09p ps=1.2u pd=1.2u}
C {lab_pin.sym} 20 270 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 20 330 0 0 {name=l56 lab=su}
C {lab_pin.sym} -20 300 0 0 {name=l57 lab=en}
C {lab_pin.sym} 20 300 0 0 {name=l58 lab=vdd}
T {precharges the kick node while EN is low} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=Mk l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.18p ad=0.18p ps=1.8u pd=1.8u}
C {lab_pin.sym} 320 270 0 0 {name=l59 lab=gp}
C {lab_pin.sym} 320 330 0 0 {name=l60 lab=sw}
C {lab_pin.sym} 280 300 0 0 {name=l61 lab=su}
C {lab_pin.sym} 320 300 0 0 {name=l62 lab=gnd}
T {kick: pulls the mirror gate down after EN rises} 340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=Mr l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 620 270 0 0 {name=l63 lab=su}
C {lab_pin.sym} 620 330 0 0 {name=l64 lab=sw}
C {lab_pin.sym} 580 300 0 0 {name=l65 lab=wc}
C {lab_pin.sym} 620 300 0 0 {name=l66 lab=gnd}
T {ends the kick once the VBE/R branch carries current} 640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mmd l=0.35u w=0.5u ng=1 m=25 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 20 570 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l68 lab=ib_md}
C {lab_pin.sym} -20 600 0 0 {name=l69 lab=gp}
C {lab_pin.sym} 20 600 0 0 {name=l70 lab=vdd}
T {25 units: 5 times the core} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=Mmo l=0.35u w=0.5u ng=1 m=25 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 320 570 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 320 630 0 0 {name=l72 lab=ib_mo}
C {lab_pin.sym} 280 600 0 0 {name=l73 lab=gp}
C {lab_pin.sym} 320 600 0 0 {name=l74 lab=vdd}
T {25 units: exactly 5 times M1} 340 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=Ma l=0.35u w=0.5u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 20 870 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 930 0 0 {name=l76 lab=wc}
C {lab_pin.sym} -20 900 0 0 {name=l77 lab=gp}
C {lab_pin.sym} 20 900 0 0 {name=l78 lab=vdd}
T {3 units: leaves Q3 1.7 uA at slow_cold} 40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 900 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 870 0 0 {name=l79 lab=wc}
C {lab_pin.sym} 280 900 0 0 {name=l80 lab=x}
C {lab_pin.sym} 320 930 0 0 {name=l81 lab=e3}
C {lab_pin.sym} 320 900 0 0 {name=l82 lab=gnd}
T {holds VBE across R2} 340 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1100 0 0 {name=Re w=0.5e-6 l=38e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1070 0 0 {name=l83 lab=e3}
C {lab_pin.sym} 300 1130 0 0 {name=l84 lab=gnd}
T {20 kohm: cuts loop gain so Cx stays small and X slews fast} 340 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=Md l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 620 870 0 0 {name=l85 lab=wc}
C {lab_pin.sym} 620 930 0 0 {name=l86 lab=gnd}
C {lab_pin.sym} 580 900 0 0 {name=l87 lab=wc}
C {lab_pin.sym} 620 900 0 0 {name=l88 lab=gnd}
T {takes what Q3 leaves of Ma} 640 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=Mn l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 920 870 0 0 {name=l89 lab=pc}
C {lab_pin.sym} 920 930 0 0 {name=l90 lab=gnd}
C {lab_pin.sym} 880 900 0 0 {name=l91 lab=wc}
C {lab_pin.sym} 920 900 0 0 {name=l92 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=Mp l=0.35u w=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 1220 870 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1220 930 0 0 {name=l94 lab=pc}
C {lab_pin.sym} 1180 900 0 0 {name=l95 lab=pc}
C {lab_pin.sym} 1220 900 0 0 {name=l96 lab=vdd}
T {2 units, carries VBE/R2} 1240 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=Mx l=0.35u w=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 1520 870 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1520 930 0 0 {name=l98 lab=x}
C {lab_pin.sym} 1480 900 0 0 {name=l99 lab=pc}
C {lab_pin.sym} 1520 900 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/rppd.sym} 1800 900 0 0 {name=R2 w=0.5e-6 l=190e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 870 0 0 {name=l101 lab=x}
C {lab_pin.sym} 1800 930 0 0 {name=l102 lab=gnd}
T {95 kohm: VBE/R share of ib_ref} 1840 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 900 0 0 {name=Cx model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 870 0 0 {name=l103 lab=x}
C {lab_pin.sym} 2100 930 0 0 {name=l104 lab=gnd}
T {dominant pole of the VBE/R loop} 2140 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=Mpp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 2420 870 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 2420 930 0 0 {name=l106 lab=pc}
C {lab_pin.sym} 2380 900 0 0 {name=l107 lab=en}
C {lab_pin.sym} 2420 900 0 0 {name=l108 lab=vdd}
T {holds the VBE/R mirror gate at vdd when off} 2440 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Mrp l=0.35u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.045p ad=0.045p ps=0.9u pd=0.9u}
C {lab_pin.sym} 20 1170 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 20 1230 0 0 {name=l110 lab=ib_ref}
C {lab_pin.sym} -20 1200 0 0 {name=l111 lab=gp}
C {lab_pin.sym} 20 1200 0 0 {name=l112 lab=vdd}
T {PTAT share, width set for a flat sum} 40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=Mrc l=0.35u w=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 320 1170 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 320 1230 0 0 {name=l114 lab=ib_ref}
C {lab_pin.sym} 280 1200 0 0 {name=l115 lab=pc}
C {lab_pin.sym} 320 1200 0 0 {name=l116 lab=vdd}
T {VBE/R share} 340 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l117 lab=gp}
C {lab_pin.sym} 0 1530 0 0 {name=l118 lab=gnd}
T {wire estimates} 40 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1500 0 0 {name=Cw2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 1470 0 0 {name=l119 lab=a}
C {lab_pin.sym} 200 1530 0 0 {name=l120 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 400 1500 0 0 {name=Cw3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l121 lab=pc}
C {lab_pin.sym} 400 1530 0 0 {name=l122 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 1500 0 0 {name=Cw4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 1470 0 0 {name=l123 lab=x}
C {lab_pin.sym} 600 1530 0 0 {name=l124 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 800 1500 0 0 {name=Cw5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l125 lab=sw}
C {lab_pin.sym} 800 1530 0 0 {name=l126 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1000 1500 0 0 {name=Cw6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 1470 0 0 {name=l127 lab=ib_md}
C {lab_pin.sym} 1000 1530 0 0 {name=l128 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1200 1500 0 0 {name=Cw7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l129 lab=ib_mo}
C {lab_pin.sym} 1200 1530 0 0 {name=l130 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1400 1500 0 0 {name=Cw8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 1470 0 0 {name=l131 lab=ib_ref}
C {lab_pin.sym} 1400 1530 0 0 {name=l132 lab=gnd}
