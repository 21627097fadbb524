v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {PTAT CORE} -360 -720 0 0 0.4 0.4 {}
T {ENABLE} 1520 -720 0 0 0.4 0.4 {}
T {START-UP} 1900 -720 0 0 0.4 0.4 {}
T {VBE/R BRANCH} 2440 -720 0 0 0.4 0.4 {}
T {OUTPUT MIRRORS} 4080 -720 0 0 0.4 0.4 {}
T {5 units of 0.5/0.35: core branch, 20 uA} -300 -485 0 0 0.2 0.2 {}
T {10 units: diode at twice the core current, halves the gate settling} 240 -485 0 0 0.2 0.2 {}
T {unit emitter} -140 -150 0 0 0.2 0.2 {}
T {8 separate units for the 1:8 ratio} 400 -105 0 0 0.2 0.2 {}
T {0.82 kohm: VT ln4 at 42 uA} 60 -75 0 0 0.2 0.2 {}
T {holds the mirror gate at vdd when off} 1640 -485 0 0 0.2 0.2 {}
T {opens core and start-up with EN low} 1650 15 0 0 0.2 0.2 {}
T {kick: pulls the mirror gate down after EN rises} 1740 -215 0 0 0.2 0.2 {}
T {precharges the kick node while EN is low} 2260 -385 0 0 0.2 0.2 {}
T {ends the kick once the VBE/R branch carries current} 2280 -25 0 0 0.2 0.2 {}
T {3 units: leaves Q3 1.7 uA at slow_cold} 2560 -485 0 0 0.2 0.2 {}
T {95 kohm: VBE/R share of ib_ref} 2600 -120 0 0 0.2 0.2 {}
T {dominant pole of the VBE/R loop, 3 um: 57 to 90 deg margin} 2600 -100 0 0 0.2 0.2 {}
T {holds VBE across R2} 3180 -245 0 0 0.2 0.2 {}
T {20 kohm: cuts loop gain so Cx stays small and X slews fast} 2790 -45 0 0 0.2 0.2 {}
T {takes what Q3 leaves of Ma; Mn is four of its units} 3200 130 0 0 0.2 0.2 {}
T {8 units at 4 Md: gate slews 4x on enable; Mx, 2 units, carries VBE/R2} 3590 -485 0 0 0.2 0.2 {}
T {holds the VBE/R mirror gate at vdd when off} 3780 -485 0 0 0.2 0.2 {}
T {25 units: exactly 5 times M1} 4200 -485 0 0 0.2 0.2 {}
T {Main driver 100 uA, ten times ib_ref: PTAT share, same units as Mrp} 4440 -485 0 0 0.2 0.2 {}
T {VBE/R share, same units as Mrc, so the sum is flat} 4440 -265 0 0 0.2 0.2 {}
T {Aux1 driver 40 uA, four times ib_ref: 1.2 mA standing current, class AB with the drive} 4875 -485 0 0 0.2 0.2 {}
T {Aux2 driver 80 uA into the 2:60 replica: 2.4 mA} 5300 -485 0 0 0.2 0.2 {}
T {PTAT share, width set for a flat sum} 5635 -485 0 0 0.2 0.2 {}
T {VBE/R share} 5635 -265 0 0 0.2 0.2 {}
T {wire estimates} 4460 70 0 0 0.2 0.2 {}
N -20 -450 -20 -430 {}
N -30 -400 -20 -400 {}
N -30 -450 -30 -400 {}
N -30 -450 -20 -450 {}
N 220 -450 220 -430 {}
N 220 -400 230 -400 {}
N 230 -450 230 -400 {}
N 220 -450 230 -450 {}
N 20 -400 140 -400 {}
N 140 -400 180 -400 {}
N 140 -560 140 -400 {}
N 140 -400 140 -330 {}
N 220 -370 220 -330 {}
N -50 -200 -20 -200 {}
N -20 -370 -20 -280 {}
N -20 -280 -20 -230 {}
N 20 -280 20 -200 {}
N -20 -170 -20 0 {}
N 220 -200 250 -200 {}
N 220 -330 220 -230 {}
N 180 -280 180 -200 {}
N 220 -170 220 -120 {}
N 380 -200 410 -200 {}
N 380 -330 380 -230 {}
N 340 -280 340 -200 {}
N 380 -170 380 -120 {}
N 540 -200 570 -200 {}
N 540 -330 540 -230 {}
N 500 -280 500 -200 {}
N 540 -170 540 -120 {}
N 700 -200 730 -200 {}
N 700 -330 700 -230 {}
N 660 -280 660 -200 {}
N 700 -170 700 -120 {}
N 860 -200 890 -200 {}
N 860 -330 860 -230 {}
N 820 -280 820 -200 {}
N 860 -170 860 -120 {}
N 1020 -200 1050 -200 {}
N 1020 -330 1020 -230 {}
N 980 -280 980 -200 {}
N 1020 -170 1020 -120 {}
N 1180 -200 1210 -200 {}
N 1180 -330 1180 -230 {}
N 1140 -280 1140 -200 {}
N 1180 -170 1180 -120 {}
N 1340 -200 1370 -200 {}
N 1340 -330 1340 -230 {}
N 1300 -280 1300 -200 {}
N 1340 -170 1340 -120 {}
N -200 -280 -20 -280 {}
N -20 -280 20 -280 {}
N 20 -280 180 -280 {}
N 180 -280 340 -280 {}
N 340 -280 500 -280 {}
N 500 -280 660 -280 {}
N 660 -280 820 -280 {}
N 820 -280 980 -280 {}
N 980 -280 1140 -280 {}
N 1140 -280 1300 -280 {}
N 220 -120 380 -120 {}
N 380 -120 540 -120 {}
N 540 -120 700 -120 {}
N 700 -120 860 -120 {}
N 860 -120 1020 -120 {}
N 1020 -120 1180 -120 {}
N 1180 -120 1340 -120 {}
N 220 -120 220 -90 {}
N 220 -30 220 0 {}
N -200 -280 -200 -250 {}
N 700 0 700 30 {}
N 1620 -450 1620 -430 {}
N 1620 -400 1630 -400 {}
N 1630 -450 1630 -400 {}
N 1620 -450 1630 -450 {}
N 1620 -370 1620 -330 {}
N 1620 130 1620 150 {}
N 1620 100 1630 100 {}
N 1630 100 1630 150 {}
N 1620 150 1630 150 {}
N 1620 0 1620 70 {}
N 1990 -150 2020 -150 {}
N 2020 -330 2020 -180 {}
N 2220 -350 2220 -330 {}
N 2220 -300 2230 -300 {}
N 2230 -350 2230 -300 {}
N 2220 -350 2230 -350 {}
N 2190 -40 2220 -40 {}
N 2220 -270 2220 -150 {}
N 2220 -150 2220 -70 {}
N 2060 -150 2220 -150 {}
N 2020 -120 2020 0 {}
N 2220 -10 2220 0 {}
N 140 -330 220 -330 {}
N 220 -330 380 -330 {}
N 380 -330 540 -330 {}
N 540 -330 700 -330 {}
N 700 -330 860 -330 {}
N 860 -330 1020 -330 {}
N 1020 -330 1180 -330 {}
N 1180 -330 1340 -330 {}
N 1340 -330 1620 -330 {}
N 1620 -330 2020 -330 {}
N -20 0 220 0 {}
N 220 0 700 0 {}
N 700 0 1620 0 {}
N 1620 0 2020 0 {}
N 2020 0 2220 0 {}
N 2540 -450 2540 -430 {}
N 2540 -400 2550 -400 {}
N 2550 -450 2550 -400 {}
N 2540 -450 2550 -450 {}
N 2260 -40 2540 -40 {}
N 2540 -370 2540 -40 {}
N 2540 -40 2540 80 {}
N 3060 -450 3060 -430 {}
N 3050 -400 3060 -400 {}
N 3050 -450 3050 -400 {}
N 3050 -450 3060 -450 {}
N 3160 -180 3190 -180 {}
N 3060 -370 3060 -290 {}
N 3060 -290 3060 -180 {}
N 3060 -180 3120 -180 {}
N 2960 -290 3060 -290 {}
N 2810 -290 2960 -290 {}
N 2640 -290 2810 -290 {}
N 2640 -290 2640 -210 {}
N 2810 -290 2810 -210 {}
N 2960 -290 2960 -210 {}
N 3160 -150 3160 -70 {}
N 3400 190 3400 210 {}
N 3390 160 3400 160 {}
N 3390 160 3390 210 {}
N 3390 210 3400 210 {}
N 3560 190 3560 210 {}
N 3560 160 3570 160 {}
N 3570 160 3570 210 {}
N 3560 210 3570 210 {}
N 3160 -270 3160 -210 {}
N 3160 -270 3400 -270 {}
N 3400 -270 3400 80 {}
N 3400 80 3400 100 {}
N 3400 100 3400 130 {}
N 2540 80 3400 80 {}
N 3440 160 3470 160 {}
N 3470 160 3520 160 {}
N 3470 100 3470 160 {}
N 3400 100 3470 100 {}
N 3560 -450 3560 -430 {}
N 3560 -400 3570 -400 {}
N 3570 -450 3570 -400 {}
N 3560 -450 3570 -450 {}
N 3100 -400 3470 -400 {}
N 3470 -400 3520 -400 {}
N 3470 -400 3470 -330 {}
N 3470 -330 3560 -330 {}
N 3560 -370 3560 -330 {}
N 3560 -330 3560 -100 {}
N 3560 -100 3560 130 {}
N 3760 -450 3760 -430 {}
N 3760 -400 3770 -400 {}
N 3770 -450 3770 -400 {}
N 3760 -450 3770 -450 {}
N 3660 -100 3660 -70 {}
N 2500 -560 2500 -400 {}
N 1880 -560 1880 -530 {}
N 3760 -370 3760 -100 {}
N 4180 -450 4180 -430 {}
N 4180 -400 4190 -400 {}
N 4190 -450 4190 -400 {}
N 4180 -450 4190 -450 {}
N 4180 -370 4180 -350 {}
N 4140 -560 4140 -400 {}
N 4420 -450 4420 -430 {}
N 4420 -400 4430 -400 {}
N 4430 -450 4430 -400 {}
N 4420 -450 4430 -450 {}
N 4420 -370 4420 -350 {}
N 4380 -560 4380 -400 {}
N 4420 -230 4420 -210 {}
N 4420 -180 4430 -180 {}
N 4430 -230 4430 -180 {}
N 4420 -230 4430 -230 {}
N 4420 -150 4420 -130 {}
N 4380 -180 4380 -100 {}
N 4855 -450 4855 -430 {}
N 4855 -400 4865 -400 {}
N 4865 -450 4865 -400 {}
N 4855 -450 4865 -450 {}
N 4855 -370 4855 -350 {}
N 4815 -560 4815 -400 {}
N 4855 -230 4855 -210 {}
N 4855 -180 4865 -180 {}
N 4865 -230 4865 -180 {}
N 4855 -230 4865 -230 {}
N 4855 -150 4855 -130 {}
N 4815 -180 4815 -100 {}
N 5280 -450 5280 -430 {}
N 5280 -400 5290 -400 {}
N 5290 -450 5290 -400 {}
N 5280 -450 5290 -450 {}
N 5280 -370 5280 -350 {}
N 5240 -560 5240 -400 {}
N 5280 -230 5280 -210 {}
N 5280 -180 5290 -180 {}
N 5290 -230 5290 -180 {}
N 5280 -230 5290 -230 {}
N 5280 -150 5280 -130 {}
N 5240 -180 5240 -100 {}
N 5615 -450 5615 -430 {}
N 5615 -400 5625 -400 {}
N 5625 -450 5625 -400 {}
N 5615 -450 5625 -450 {}
N 5615 -370 5615 -350 {}
N 5575 -560 5575 -400 {}
N 5615 -230 5615 -210 {}
N 5615 -180 5625 -180 {}
N 5625 -230 5625 -180 {}
N 5615 -230 5625 -230 {}
N 5615 -150 5615 -130 {}
N 5575 -180 5575 -100 {}
N 140 -560 1880 -560 {}
N 1880 -560 2500 -560 {}
N 2500 -560 4140 -560 {}
N 4140 -560 4380 -560 {}
N 4380 -560 4815 -560 {}
N 4815 -560 5240 -560 {}
N 5240 -560 5575 -560 {}
N 3560 -100 3660 -100 {}
N 3660 -100 3760 -100 {}
N 3760 -100 4380 -100 {}
N 4380 -100 4815 -100 {}
N 4815 -100 5240 -100 {}
N 5240 -100 5575 -100 {}
C {ipin.sym} -620 -560 0 0 {name=p1 lab=en}
C {opin.sym} -620 -520 0 0 {name=p2 lab=ib_md}
C {opin.sym} -620 -480 0 0 {name=p3 lab=ib_mo}
C {opin.sym} -620 -440 0 0 {name=p4 lab=ib_ref}
C {opin.sym} -620 -400 0 0 {name=p7 lab=ib_a1d}
C {opin.sym} -620 -360 0 0 {name=p8 lab=ib_a2d}
C {iopin.sym} -620 -320 0 0 {name=p5 lab=vdd}
C {iopin.sym} -620 -280 0 0 {name=p6 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 1 {name=M1 l=0.35u w=0.5u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=M2 l=0.35u w=0.5u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 1 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 200 -200 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 360 -200 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 520 -200 0 0 {name=Q2c model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 680 -200 0 0 {name=Q2d model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 840 -200 0 0 {name=Q2e model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1000 -200 0 0 {name=Q2f model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1160 -200 0 0 {name=Q2g model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1320 -200 0 0 {name=Q2h model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 220 -60 0 0 {name=R1 w=2e-6 l=6.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=Men l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=Mpg l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -300 0 0 {name=Mw l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.09p ad=0.09p ps=1.2u pd=1.2u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -150 0 1 {name=Mk l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.18p ad=0.18p ps=1.8u pd=1.8u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -40 0 1 {name=Mr l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -400 0 0 {name=Mmd l=0.35u w=0.15u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.045p ad=0.045p ps=0.9u pd=0.9u}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -180 0 0 {name=Mmdc l=0.35u w=0.5u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {sg13g2_pr/sg13_lv_pmos.sym} 4835 -400 0 0 {name=Ma1d l=0.35u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.045p ad=0.045p ps=0.9u pd=0.9u}
C {sg13g2_pr/sg13_lv_pmos.sym} 4835 -180 0 0 {name=Ma1dc l=0.35u w=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {sg13g2_pr/sg13_lv_pmos.sym} 5260 -400 0 0 {name=Ma2d l=0.35u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.045p ad=0.045p ps=0.9u pd=0.9u}
C {sg13g2_pr/sg13_lv_pmos.sym} 5260 -180 0 0 {name=Ma2dc l=0.35u w=0.5u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 -400 0 0 {name=Mmo l=0.35u w=0.5u ng=1 m=25 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -400 0 0 {name=Ma l=0.35u w=0.5u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {sg13g2_pr/npn13G2.sym} 3140 -180 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 3160 -40 0 0 {name=Re w=0.5e-6 l=38e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 160 0 1 {name=Md l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 160 0 0 {name=Mn l=1u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3540 -400 0 0 {name=Mp l=0.35u w=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -400 0 1 {name=Mx l=0.35u w=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {sg13g2_pr/rppd.sym} 2640 -180 0 0 {name=R2 w=0.5e-6 l=190e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2810 -180 0 0 {name=Cx model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 -400 0 0 {name=Mpp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {sg13g2_pr/sg13_lv_pmos.sym} 5595 -400 0 0 {name=Mrp l=0.35u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.045p ad=0.045p ps=0.9u pd=0.9u}
C {sg13g2_pr/sg13_lv_pmos.sym} 5595 -180 0 0 {name=Mrc l=0.35u w=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {sg13g2_pr/cap_cpara.sym} 1880 -500 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -200 -220 0 0 {name=Cw2 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3660 -40 0 0 {name=Cw3 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2960 -180 0 0 {name=Cw4 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 700 60 0 0 {name=Cw5 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4560 80 0 0 {name=Cw6 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4720 80 0 0 {name=Cw7 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4880 80 0 0 {name=Cw8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -20 -450 1 0 {name=l1 lab=vdd}
C {lab_pin.sym} 220 -450 1 0 {name=l2 lab=vdd}
C {lab_pin.sym} -50 -200 0 0 {name=l3 lab=gnd}
C {lab_pin.sym} 250 -200 0 1 {name=l4 lab=gnd}
C {lab_pin.sym} 410 -200 0 1 {name=l5 lab=gnd}
C {lab_pin.sym} 570 -200 0 1 {name=l6 lab=gnd}
C {lab_pin.sym} 730 -200 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 890 -200 0 1 {name=l8 lab=gnd}
C {lab_pin.sym} 1050 -200 0 1 {name=l9 lab=gnd}
C {lab_pin.sym} 1210 -200 0 1 {name=l10 lab=gnd}
C {lab_pin.sym} 1370 -200 0 1 {name=l11 lab=gnd}
C {lab_pin.sym} -200 -190 0 1 {name=l12 lab=gnd}
C {lab_pin.sym} 700 90 0 1 {name=l13 lab=gnd}
C {lab_pin.sym} 1620 -450 1 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1580 -400 0 0 {name=l15 lab=en}
C {lab_pin.sym} 1620 150 3 0 {name=l16 lab=gnd}
C {lab_pin.sym} 1580 100 0 0 {name=l17 lab=en}
C {lab_pin.sym} 1990 -150 0 0 {name=l18 lab=gnd}
C {lab_pin.sym} 2220 -350 1 0 {name=l19 lab=vdd}
C {lab_pin.sym} 2180 -300 0 0 {name=l20 lab=en}
C {lab_pin.sym} 2190 -40 0 0 {name=l21 lab=gnd}
C {lab_pin.sym} 2540 -450 1 0 {name=l22 lab=vdd}
C {lab_pin.sym} 2640 -150 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 2810 -150 0 1 {name=l24 lab=gnd}
C {lab_pin.sym} 2960 -150 0 1 {name=l25 lab=gnd}
C {lab_pin.sym} 3060 -450 1 0 {name=l26 lab=vdd}
C {lab_pin.sym} 3190 -180 0 1 {name=l27 lab=gnd}
C {lab_pin.sym} 3160 -10 0 1 {name=l28 lab=gnd}
C {lab_pin.sym} 3400 210 3 0 {name=l29 lab=gnd}
C {lab_pin.sym} 3560 210 3 0 {name=l30 lab=gnd}
C {lab_pin.sym} 3560 -450 1 0 {name=l31 lab=vdd}
C {lab_pin.sym} 3760 -450 1 0 {name=l32 lab=vdd}
C {lab_pin.sym} 3720 -400 0 0 {name=l33 lab=en}
C {lab_pin.sym} 3660 -10 0 1 {name=l34 lab=gnd}
C {lab_pin.sym} 1880 -470 0 1 {name=l35 lab=gnd}
C {lab_pin.sym} 4180 -450 1 0 {name=l36 lab=vdd}
C {lab_pin.sym} 4180 -350 0 1 {name=l37 lab=ib_mo}
C {lab_pin.sym} 4420 -450 1 0 {name=l38 lab=vdd}
C {lab_pin.sym} 4420 -350 0 1 {name=l39 lab=ib_md}
C {lab_pin.sym} 4420 -230 1 0 {name=l40 lab=vdd}
C {lab_pin.sym} 4420 -130 0 1 {name=l41 lab=ib_md}
C {lab_pin.sym} 4855 -450 1 0 {name=l42 lab=vdd}
C {lab_pin.sym} 4855 -350 0 1 {name=l43 lab=ib_a1d}
C {lab_pin.sym} 4855 -230 1 0 {name=l44 lab=vdd}
C {lab_pin.sym} 4855 -130 0 1 {name=l45 lab=ib_a1d}
C {lab_pin.sym} 5280 -450 1 0 {name=l46 lab=vdd}
C {lab_pin.sym} 5280 -350 0 1 {name=l47 lab=ib_a2d}
C {lab_pin.sym} 5280 -230 1 0 {name=l48 lab=vdd}
C {lab_pin.sym} 5280 -130 0 1 {name=l49 lab=ib_a2d}
C {lab_pin.sym} 5615 -450 1 0 {name=l50 lab=vdd}
C {lab_pin.sym} 5615 -350 0 1 {name=l51 lab=ib_ref}
C {lab_pin.sym} 5615 -230 1 0 {name=l52 lab=vdd}
C {lab_pin.sym} 5615 -130 0 1 {name=l53 lab=ib_ref}
C {lab_pin.sym} 4560 50 1 0 {name=l54 lab=ib_md}
C {lab_pin.sym} 4560 110 3 0 {name=l55 lab=gnd}
C {lab_pin.sym} 4720 50 1 0 {name=l56 lab=ib_mo}
T {BETA REFERENCE} 6060 -720 0 0 0.4 0.4 {}
T {PTAT, 21 uA} 6150 -485 0 0 0.2 0.2 {}
T {two followers at the same current, four units each:} 6260 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 6260 -620 0 0 {name=Qba2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6280 -650 0 0 {name=l640 lab=vdd}
C {lab_pin.sym} 6240 -620 0 0 {name=l641 lab=nab}
C {lab_pin.sym} 6280 -590 0 0 {name=l642 lab=nea}
C {lab_pin.sym} 6280 -620 0 1 {name=l643 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 6380 -620 0 0 {name=Qba3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6400 -650 0 0 {name=l644 lab=vdd}
C {lab_pin.sym} 6360 -620 0 0 {name=l645 lab=nab}
C {lab_pin.sym} 6400 -590 0 0 {name=l646 lab=nea}
C {lab_pin.sym} 6400 -620 0 1 {name=l647 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 6500 -620 0 0 {name=Qba4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6520 -650 0 0 {name=l648 lab=vdd}
C {lab_pin.sym} 6480 -620 0 0 {name=l649 lab=nab}
C {lab_pin.sym} 6520 -590 0 0 {name=l650 lab=nea}
C {lab_pin.sym} 6520 -620 0 1 {name=l651 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 6700 -620 0 0 {name=Qbc2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6720 -650 0 0 {name=l652 lab=vdd}
C {lab_pin.sym} 6680 -620 0 0 {name=l653 lab=nbb}
C {lab_pin.sym} 6720 -590 0 0 {name=l654 lab=nec}
C {lab_pin.sym} 6720 -620 0 1 {name=l655 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 6820 -620 0 0 {name=Qbc3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6840 -650 0 0 {name=l656 lab=vdd}
C {lab_pin.sym} 6800 -620 0 0 {name=l657 lab=nbb}
C {lab_pin.sym} 6840 -590 0 0 {name=l658 lab=nec}
C {lab_pin.sym} 6840 -620 0 1 {name=l659 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 6940 -620 0 0 {name=Qbc4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6960 -650 0 0 {name=l660 lab=vdd}
C {lab_pin.sym} 6920 -620 0 0 {name=l661 lab=nbb}
C {lab_pin.sym} 6960 -590 0 0 {name=l662 lab=nec}
C {lab_pin.sym} 6960 -620 0 1 {name=l663 lab=gnd}
T {each follower is four separate units (Qba to Qba4, Qbc to Qbc4): ib_beta spreads 9% in mismatch (sigma), 20% with one unit} 6060 -690 0 0 0.2 0.2 {}
T {nea - nec = Ib x 125 kohm, Ib = PTAT / beta; a longer rppd settles slower (its own capacitance)} 6260 -280 0 0 0.2 0.2 {}
T {168 uA each, 1:8 from Mbd} 6260 165 0 0 0.2 0.2 {}
T {25 uA tail, PTAT, six units on the PTAT gate; no degeneration} 6930 -485 0 0 0.2 0.2 {}
T {small pair and mirror: the tail charges them within a few ns of en} 6930 -270 0 0 0.2 0.2 {}
T {ib_beta sinks Ia - Ic from vb of the adaptive bias, 5.9 uA at tt and 27 C} 6930 290 0 0 0.2 0.2 {}
N 5575 -560 6080 -560 {}
N 6080 -560 6880 -560 {}
N 6080 -560 6080 -400 {}
N 6880 -560 6880 -400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 -400 0 0 {name=Mbt l=0.35u w=0.5u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
N 6120 -370 6120 -350 {}
C {lab_pin.sym} 6120 -350 0 0 {name=l100 lab=nbt}
N 6120 -430 6120 -450 {}
C {lab_pin.sym} 6120 -450 0 0 {name=l101 lab=vdd}
N 6120 -400 6140 -400 {}
C {lab_pin.sym} 6140 -400 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6100 -180 0 0 {name=Mbd l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
N 6120 -210 6120 -230 {}
C {lab_pin.sym} 6120 -230 0 0 {name=l103 lab=nbt}
N 6080 -180 6060 -180 {}
C {lab_pin.sym} 6060 -180 0 0 {name=l104 lab=nbt}
N 6120 -150 6120 -130 {}
C {lab_pin.sym} 6120 -130 0 0 {name=l105 lab=gnd}
N 6120 -180 6140 -180 {}
C {lab_pin.sym} 6140 -180 0 1 {name=l106 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 6300 -180 0 0 {name=Qba model=npn13G2 spiceprefix=X Nx=1}
N 6320 -210 6320 -230 {}
C {lab_pin.sym} 6320 -230 0 0 {name=l107 lab=vdd}
N 6280 -180 6260 -180 {}
C {lab_pin.sym} 6260 -180 0 0 {name=l108 lab=nab}
N 6320 -150 6320 -130 {}
C {lab_pin.sym} 6320 -130 0 0 {name=l109 lab=nea}
N 6320 -180 6340 -180 {}
C {lab_pin.sym} 6340 -180 0 1 {name=l110 lab=gnd}
C {sg13g2_pr/rppd.sym} 6200 -330 0 0 {name=Rba w=0.5e-6 l=3.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 6200 -360 6200 -380 {}
C {lab_pin.sym} 6200 -380 0 0 {name=l111 lab=vdd}
N 6200 -300 6200 -280 {}
C {lab_pin.sym} 6200 -280 0 0 {name=l112 lab=nab}
T {2 kohm: keeps the base off the rail for the operating-point search} 6120 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 6500 -180 0 0 {name=Qbc model=npn13G2 spiceprefix=X Nx=1}
N 6520 -210 6520 -230 {}
C {lab_pin.sym} 6520 -230 0 0 {name=l113 lab=vdd}
N 6480 -180 6460 -180 {}
C {lab_pin.sym} 6460 -180 0 0 {name=l114 lab=nbb}
N 6520 -150 6520 -130 {}
C {lab_pin.sym} 6520 -130 0 0 {name=l115 lab=nec}
N 6520 -180 6540 -180 {}
C {lab_pin.sym} 6540 -180 0 1 {name=l116 lab=gnd}
C {sg13g2_pr/rppd.sym} 6700 -330 0 0 {name=Rbb w=0.5e-6 l=240e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 6700 -360 6700 -380 {}
C {lab_pin.sym} 6700 -380 0 0 {name=l117 lab=vdd}
N 6700 -300 6700 -280 {}
C {lab_pin.sym} 6700 -280 0 0 {name=l118 lab=nbb}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 100 0 0 {name=Msa l=1u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
N 6320 70 6320 50 {}
C {lab_pin.sym} 6320 50 0 0 {name=l119 lab=nea}
N 6280 100 6260 100 {}
C {lab_pin.sym} 6260 100 0 0 {name=l120 lab=nbt}
N 6320 130 6320 150 {}
C {lab_pin.sym} 6320 150 0 0 {name=l121 lab=nse}
N 6320 100 6340 100 {}
C {lab_pin.sym} 6340 100 0 1 {name=l122 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 100 0 0 {name=Msc l=1u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
N 6520 70 6520 50 {}
C {lab_pin.sym} 6520 50 0 0 {name=l123 lab=nec}
N 6480 100 6460 100 {}
C {lab_pin.sym} 6460 100 0 0 {name=l124 lab=nbt}
N 6520 130 6520 150 {}
C {lab_pin.sym} 6520 150 0 0 {name=l125 lab=nse}
N 6520 100 6540 100 {}
C {lab_pin.sym} 6540 100 0 1 {name=l126 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 300 0 0 {name=Sbe l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
N 6520 270 6520 250 {}
C {lab_pin.sym} 6520 250 0 0 {name=l127 lab=nse}
N 6480 300 6460 300 {}
C {lab_pin.sym} 6460 300 0 0 {name=l128 lab=en}
N 6520 330 6520 350 {}
C {lab_pin.sym} 6520 350 0 0 {name=l129 lab=gnd}
N 6520 300 6540 300 {}
C {lab_pin.sym} 6540 300 0 1 {name=l130 lab=gnd}
T {opens the followers with en low} 6560 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6900 -400 0 0 {name=Mtl l=0.35u w=0.5u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
N 6920 -370 6920 -350 {}
C {lab_pin.sym} 6920 -350 0 0 {name=l131 lab=nts}
N 6920 -430 6920 -450 {}
C {lab_pin.sym} 6920 -450 0 0 {name=l132 lab=vdd}
N 6920 -400 6940 -400 {}
C {lab_pin.sym} 6940 -400 0 1 {name=l133 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6900 0 0 0 {name=Mpa l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.8p ad=4.8p ps=32.6u pd=32.6u}
N 6920 30 6920 50 {}
C {lab_pin.sym} 6920 50 0 0 {name=l134 lab=nda}
N 6880 0 6860 0 {}
C {lab_pin.sym} 6860 0 0 0 {name=l135 lab=nec}
N 6920 -30 6920 -50 {}
C {lab_pin.sym} 6920 -50 0 0 {name=l136 lab=nts}
N 6920 0 6940 0 {}
C {lab_pin.sym} 6940 0 0 1 {name=l137 lab=nts}
C {sg13g2_pr/sg13_lv_pmos.sym} 7100 0 0 0 {name=Mpc l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.8p ad=4.8p ps=32.6u pd=32.6u}
N 7120 30 7120 50 {}
C {lab_pin.sym} 7120 50 0 0 {name=l138 lab=ib_beta}
N 7080 0 7060 0 {}
C {lab_pin.sym} 7060 0 0 0 {name=l139 lab=nea}
N 7120 -30 7120 -50 {}
C {lab_pin.sym} 7120 -50 0 0 {name=l140 lab=nts}
N 7120 0 7140 0 {}
C {lab_pin.sym} 7140 0 0 1 {name=l141 lab=nts}
C {sg13g2_pr/sg13_lv_nmos.sym} 6900 200 0 0 {name=Mna l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
N 6920 170 6920 150 {}
C {lab_pin.sym} 6920 150 0 0 {name=l142 lab=nda}
N 6880 200 6860 200 {}
C {lab_pin.sym} 6860 200 0 0 {name=l143 lab=nda}
N 6920 230 6920 250 {}
C {lab_pin.sym} 6920 250 0 0 {name=l144 lab=gnd}
N 6920 200 6940 200 {}
C {lab_pin.sym} 6940 200 0 1 {name=l145 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 200 0 0 {name=Mnc l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
N 7120 170 7120 150 {}
C {lab_pin.sym} 7120 150 0 0 {name=l146 lab=ib_beta}
N 7080 200 7060 200 {}
C {lab_pin.sym} 7060 200 0 0 {name=l147 lab=nda}
N 7120 230 7120 250 {}
C {lab_pin.sym} 7120 250 0 0 {name=l148 lab=gnd}
N 7120 200 7140 200 {}
C {lab_pin.sym} 7140 200 0 1 {name=l149 lab=gnd}
C {opin.sym} -620 -240 0 0 {name=p9 lab=ib_beta}
C {lab_pin.sym} 4720 110 3 0 {name=l57 lab=gnd}
C {lab_pin.sym} 4880 50 1 0 {name=l58 lab=ib_ref}
C {lab_pin.sym} 4880 110 3 0 {name=l59 lab=gnd}
T {DRIVER BASE BOOST} 7700 -720 0 0 0.4 0.4 {}
T {each driver base node charges its 0.56 pF input capacitor (two in Aux2) from its bias current alone,} 7700 -680 0 0 0.2 0.2 {}
T {about 20 ns at slow_cold; while bg is low after en rises, the boost pulls each node up from vdd,} 7700 -660 0 0 0.2 0.2 {}
T {and the driver's replica diode clamps it a little above its operating point} 7700 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7740 -480 0 0 {name=Rbd w=0.5e-6 l=190e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 7740 -510 7740 -530 {}
C {lab_pin.sym} 7740 -530 0 0 {name=l600 lab=en}
N 7740 -450 7740 -430 {}
C {lab_pin.sym} 7740 -430 0 0 {name=l601 lab=ed}
T {95 kohm and about 40 fF: delay of the end of the boost} 7780 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7860 -380 0 0 {name=Cbd model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
N 7860 -410 7860 -430 {}
C {lab_pin.sym} 7860 -430 0 0 {name=l602 lab=ed}
N 7860 -350 7860 -330 {}
C {lab_pin.sym} 7860 -330 0 0 {name=l603 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 8100 -400 0 0 {name=Mei l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
N 8120 -370 8120 -350 {}
C {lab_pin.sym} 8120 -350 0 0 {name=l604 lab=edb}
N 8080 -400 8060 -400 {}
C {lab_pin.sym} 8060 -400 0 0 {name=l605 lab=ed}
N 8120 -430 8120 -450 {}
C {lab_pin.sym} 8120 -450 0 0 {name=l606 lab=vdd}
N 8120 -400 8140 -400 {}
C {lab_pin.sym} 8140 -400 0 1 {name=l607 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 8100 -200 0 0 {name=Men2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
N 8120 -230 8120 -250 {}
C {lab_pin.sym} 8120 -250 0 0 {name=l608 lab=edb}
N 8080 -200 8060 -200 {}
C {lab_pin.sym} 8060 -200 0 0 {name=l609 lab=ed}
N 8120 -170 8120 -150 {}
C {lab_pin.sym} 8120 -150 0 0 {name=l610 lab=gnd}
N 8120 -200 8140 -200 {}
C {lab_pin.sym} 8140 -200 0 1 {name=l611 lab=gnd}
T {edb: ed inverted} 8140 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 -400 0 0 {name=Mgp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
N 8420 -370 8420 -350 {}
C {lab_pin.sym} 8420 -350 0 0 {name=l612 lab=bg}
N 8380 -400 8360 -400 {}
C {lab_pin.sym} 8360 -400 0 0 {name=l613 lab=en}
N 8420 -430 8420 -450 {}
C {lab_pin.sym} 8420 -450 0 0 {name=l614 lab=vdd}
N 8420 -400 8440 -400 {}
C {lab_pin.sym} 8440 -400 0 1 {name=l615 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 8600 -400 0 0 {name=Mgp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
N 8620 -370 8620 -350 {}
C {lab_pin.sym} 8620 -350 0 0 {name=l616 lab=bg}
N 8580 -400 8560 -400 {}
C {lab_pin.sym} 8560 -400 0 0 {name=l617 lab=edb}
N 8620 -430 8620 -450 {}
C {lab_pin.sym} 8620 -450 0 0 {name=l618 lab=vdd}
N 8620 -400 8640 -400 {}
C {lab_pin.sym} 8640 -400 0 1 {name=l619 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 8500 -200 0 0 {name=Mgn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 8520 -230 8520 -250 {}
C {lab_pin.sym} 8520 -250 0 0 {name=l620 lab=bg}
N 8480 -200 8460 -200 {}
C {lab_pin.sym} 8460 -200 0 0 {name=l621 lab=en}
N 8520 -170 8520 -150 {}
C {lab_pin.sym} 8520 -150 0 0 {name=l622 lab=bgn}
N 8520 -200 8540 -200 {}
C {lab_pin.sym} 8540 -200 0 1 {name=l623 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 8500 0 0 0 {name=Mgn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 8520 -30 8520 -50 {}
C {lab_pin.sym} 8520 -50 0 0 {name=l624 lab=bgn}
N 8480 0 8460 0 {}
C {lab_pin.sym} 8460 0 0 0 {name=l625 lab=edb}
N 8520 30 8520 50 {}
C {lab_pin.sym} 8520 50 0 0 {name=l626 lab=gnd}
N 8520 0 8540 0 {}
C {lab_pin.sym} 8540 0 0 1 {name=l627 lab=gnd}
T {bg = not (en and edb): low from en rising until ed crosses the inverter threshold; high with en low} 8400 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8900 -400 0 0 {name=Mbm l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.45p ad=0.45p ps=3.6u pd=3.6u}
N 8920 -370 8920 -350 {}
C {lab_pin.sym} 8920 -350 0 0 {name=l628 lab=ib_md}
N 8880 -400 8860 -400 {}
C {lab_pin.sym} 8860 -400 0 0 {name=l629 lab=bg}
N 8920 -430 8920 -450 {}
C {lab_pin.sym} 8920 -450 0 0 {name=l630 lab=vdd}
N 8920 -400 8940 -400 {}
C {lab_pin.sym} 8940 -400 0 1 {name=l631 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 9100 -400 0 0 {name=Mb1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.45p ad=0.45p ps=3.6u pd=3.6u}
N 9120 -370 9120 -350 {}
C {lab_pin.sym} 9120 -350 0 0 {name=l632 lab=ib_a1d}
N 9080 -400 9060 -400 {}
C {lab_pin.sym} 9060 -400 0 0 {name=l633 lab=bg}
N 9120 -430 9120 -450 {}
C {lab_pin.sym} 9120 -450 0 0 {name=l634 lab=vdd}
N 9120 -400 9140 -400 {}
C {lab_pin.sym} 9140 -400 0 1 {name=l635 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 9300 -400 0 0 {name=Mb2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
N 9320 -370 9320 -350 {}
C {lab_pin.sym} 9320 -350 0 0 {name=l636 lab=ib_a2d}
N 9280 -400 9260 -400 {}
C {lab_pin.sym} 9260 -400 0 0 {name=l637 lab=bg}
N 9320 -430 9320 -450 {}
C {lab_pin.sym} 9320 -450 0 0 {name=l638 lab=vdd}
N 9320 -400 9340 -400 {}
C {lab_pin.sym} 9340 -400 0 1 {name=l639 lab=vdd}
T {a few hundred uA into each driver base node; Aux2 has twice the input capacitor} 8900 -300 0 0 0.2 0.2 {}
