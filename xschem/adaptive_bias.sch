v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=rf_sense}
C {ipin.sym} -400 60 0 0 {name=p2 lab=ib_ref}
C {ipin.sym} -400 120 0 0 {name=p3 lab=en}
C {opin.sym} -400 180 0 0 {name=p4 lab=ib_a1d}
C {opin.sym} -400 240 0 0 {name=p5 lab=ib_a1o}
C {opin.sym} -400 300 0 0 {name=p6 lab=ib_a2d}
C {opin.sym} -400 360 0 0 {name=p7 lab=ib_a2o}
C {iopin.sym} -400 420 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 480 0 0 {name=p9 lab=gnd}
T {REFERENCE} 0 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib_ref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_ref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=gnd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=gnd}
T {10 uA reference diode} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=pbn}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ib_ref}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=gnd}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=gnd}
T {5 uA for the PMOS bias} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -240 0 0 {name=MN1s l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 320 -270 0 0 {name=l9 lab=pb}
C {lab_pin.sym} 280 -240 0 0 {name=l10 lab=en}
C {lab_pin.sym} 320 -210 0 0 {name=l11 lab=pbn}
C {lab_pin.sym} 320 -240 0 0 {name=l12 lab=gnd}
T {opens the bias branch while ib_ref decays} 340 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=vbd}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=ib_ref}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=gnd}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=gnd}
T {10 uA through Rth} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP0 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=pb}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vdd}
T {PMOS bias diode} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MP1 l=0.25u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=17.2u pd=17.2u}
C {lab_pin.sym} 320 270 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 320 330 0 0 {name=l23 lab=vbr}
C {lab_pin.sym} 320 300 0 0 {name=l24 lab=vdd}
T {30 uA into Qr plus 10 uA for Rth} 340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 300 0 0 {name=Qr model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 270 0 0 {name=l25 lab=vbr}
C {lab_pin.sym} 580 300 0 0 {name=l26 lab=vbr}
C {lab_pin.sym} 620 330 0 0 {name=l27 lab=gnd}
C {lab_pin.sym} 620 300 0 0 {name=l28 lab=gnd}
T {reference diode, the detector bases sit 50 mV below it} 640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=Rth w=1e-6 l=18e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 270 0 0 {name=l29 lab=vbr}
C {lab_pin.sym} 900 330 0 0 {name=l30 lab=vbd}
T {threshold, l sets the turn-on amplitude} 920 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=Cbd model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l31 lab=vbd}
C {lab_pin.sym} 1200 330 0 0 {name=l32 lab=gnd}
T {holds vbd through RF bursts} 1220 340 0 0 0.2 0.2 {}
T {DETECTOR AND REPLICA} 1800 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=Cc model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l33 lab=rf_sense}
C {lab_pin.sym} 1800 30 0 0 {name=l34 lab=bd}
T {120 fF, 0.9 of the sense swing on bd} 1820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=Rb w=0.5e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l35 lab=bd}
C {lab_pin.sym} 2100 30 0 0 {name=l36 lab=vbd}
T {10k, isolates bd at 28 GHz} 2120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=Qd model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2420 -30 0 0 {name=l37 lab=s}
C {lab_pin.sym} 2380 0 0 0 {name=l38 lab=bd}
C {lab_pin.sym} 2420 30 0 0 {name=l39 lab=gnd}
C {lab_pin.sym} 2420 0 0 0 {name=l40 lab=gnd}
T {RF detector, 0.7 mA at 300 mV} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 300 0 0 {name=Rbr w=0.5e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 270 0 0 {name=l41 lab=br}
C {lab_pin.sym} 2100 330 0 0 {name=l42 lab=vbd}
T {matches Rb} 2120 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 300 0 0 {name=Qr2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2420 270 0 0 {name=l43 lab=pr}
C {lab_pin.sym} 2380 300 0 0 {name=l44 lab=br}
C {lab_pin.sym} 2420 330 0 0 {name=l45 lab=gnd}
C {lab_pin.sym} 2420 300 0 0 {name=l46 lab=gnd}
T {replica detector, no RF} 2440 340 0 0 0.2 0.2 {}
T {RAMP} 3600 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=P1 l=0.13u w=14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.2p ad=4.2p ps=29.2u pd=29.2u}
C {lab_pin.sym} 3620 -30 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 3580 0 0 0 {name=l48 lab=s}
C {lab_pin.sym} 3620 30 0 0 {name=l49 lab=s}
C {lab_pin.sym} 3620 0 0 0 {name=l50 lab=vdd}
T {ramp diode, outputs are 1.43x} 3640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 0 0 0 {name=Ps l=0.5u w=7.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.28p ad=2.28p ps=15.8u pd=15.8u}
C {lab_pin.sym} 3920 -30 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 3880 0 0 0 {name=l52 lab=pr}
C {lab_pin.sym} 3920 30 0 0 {name=l53 lab=s}
C {lab_pin.sym} 3920 0 0 0 {name=l54 lab=vdd}
T {1.9x the replica current, sets the ramp start} 3940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=Pr l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 4220 -30 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 4180 0 0 0 {name=l56 lab=pr}
C {lab_pin.sym} 4220 30 0 0 {name=l57 lab=pr}
C {lab_pin.sym} 4220 0 0 0 {name=l58 lab=vdd}
T {replica detector load} 4240 40 0 0 0.2 0.2 {}
T {FULL-SCALE CLAMP} 5100 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 0 0 0 {name=Prep l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 5120 -30 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 5080 0 0 0 {name=l60 lab=s}
C {lab_pin.sym} 5120 30 0 0 {name=l61 lab=nd}
C {lab_pin.sym} 5120 0 0 0 {name=l62 lab=vdd}
T {tenth of an a1 output} 5140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 5100 300 0 0 {name=Qrep model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5120 270 0 0 {name=l63 lab=nd}
C {lab_pin.sym} 5080 300 0 0 {name=l64 lab=nd}
C {lab_pin.sym} 5120 330 0 0 {name=l65 lab=gnd}
C {lab_pin.sym} 5120 300 0 0 {name=l66 lab=gnd}
T {matches the Aux replica voltage} 5140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 5400 300 0 0 {name=Qm model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5420 270 0 0 {name=l67 lab=y}
C {lab_pin.sym} 5380 300 0 0 {name=l68 lab=nd}
C {lab_pin.sym} 5420 330 0 0 {name=l69 lab=gnd}
C {lab_pin.sym} 5420 300 0 0 {name=l70 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 0 0 0 {name=Pref l=0.25u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.66p ad=0.66p ps=5.0u pd=5.0u}
C {lab_pin.sym} 5420 -30 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 5380 0 0 0 {name=l72 lab=pb}
C {lab_pin.sym} 5420 30 0 0 {name=l73 lab=y}
C {lab_pin.sym} 5420 0 0 0 {name=l74 lab=vdd}
T {11 uA, sets the full scale} 5440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 0 0 0 {name=Pcl l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.5p ad=7.5p ps=53.0u pd=53.0u}
C {lab_pin.sym} 5720 -30 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 5680 0 0 0 {name=l76 lab=y}
C {lab_pin.sym} 5720 30 0 0 {name=l77 lab=s}
C {lab_pin.sym} 5720 0 0 0 {name=l78 lab=vdd}
T {feeds Qd above full scale} 5740 40 0 0 0.2 0.2 {}
T {OUTPUTS} 6300 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 0 0 0 {name=Pa1d l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.5p ad=4.5p ps=31.8u pd=31.8u}
C {lab_pin.sym} 6320 -30 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 6280 0 0 0 {name=l80 lab=s}
C {lab_pin.sym} 6320 30 0 0 {name=l81 lab=ib_a1d}
C {lab_pin.sym} 6320 0 0 0 {name=l82 lab=vdd}
T {100 uA at 0.19 V headroom} 6340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 0 0 0 {name=Pa1o l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.5p ad=4.5p ps=31.8u pd=31.8u}
C {lab_pin.sym} 6620 -30 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 6580 0 0 0 {name=l84 lab=s}
C {lab_pin.sym} 6620 30 0 0 {name=l85 lab=ib_a1o}
C {lab_pin.sym} 6620 0 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6900 0 0 0 {name=Pa2d1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.5p ad=4.5p ps=31.8u pd=31.8u}
C {lab_pin.sym} 6920 -30 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 6880 0 0 0 {name=l88 lab=s}
C {lab_pin.sym} 6920 30 0 0 {name=l89 lab=ib_a2d}
C {lab_pin.sym} 6920 0 0 0 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 0 0 0 {name=Pa2d2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.5p ad=4.5p ps=31.8u pd=31.8u}
C {lab_pin.sym} 7220 -30 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 7180 0 0 0 {name=l92 lab=s}
C {lab_pin.sym} 7220 30 0 0 {name=l93 lab=ib_a2d}
C {lab_pin.sym} 7220 0 0 0 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 7500 0 0 0 {name=Pa2o1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.5p ad=4.5p ps=31.8u pd=31.8u}
C {lab_pin.sym} 7520 -30 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 7480 0 0 0 {name=l96 lab=s}
C {lab_pin.sym} 7520 30 0 0 {name=l97 lab=ib_a2o}
C {lab_pin.sym} 7520 0 0 0 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 7800 0 0 0 {name=Pa2o2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.5p ad=4.5p ps=31.8u pd=31.8u}
C {lab_pin.sym} 7820 -30 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 7780 0 0 0 {name=l100 lab=s}
C {lab_pin.sym} 7820 30 0 0 {name=l101 lab=ib_a2o}
C {lab_pin.sym} 7820 0 0 0 {name=l102 lab=vdd}
T {ENABLE} 8400 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 0 0 0 {name=Spb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 8420 -30 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 8380 0 0 0 {name=l104 lab=en}
C {lab_pin.sym} 8420 30 0 0 {name=l105 lab=pb}
C {lab_pin.sym} 8420 0 0 0 {name=l106 lab=vdd}
T {gate to vdd with en low} 8440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8700 0 0 0 {name=Ss l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 8720 -30 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 8680 0 0 0 {name=l108 lab=en}
C {lab_pin.sym} 8720 30 0 0 {name=l109 lab=s}
C {lab_pin.sym} 8720 0 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 9000 0 0 0 {name=Spr l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 9020 -30 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 8980 0 0 0 {name=l112 lab=en}
C {lab_pin.sym} 9020 30 0 0 {name=l113 lab=pr}
C {lab_pin.sym} 9020 0 0 0 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 9300 0 0 0 {name=Sy l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 9320 -30 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 9280 0 0 0 {name=l116 lab=en}
C {lab_pin.sym} 9320 30 0 0 {name=l117 lab=y}
C {lab_pin.sym} 9320 0 0 0 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 9600 0 0 0 {name=Svb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 9620 -30 0 0 {name=l119 lab=vbr}
C {lab_pin.sym} 9580 0 0 0 {name=l120 lab=en}
C {lab_pin.sym} 9620 30 0 0 {name=l121 lab=gnd}
C {lab_pin.sym} 9620 0 0 0 {name=l122 lab=vdd}
T {pulls the detector bases down with en low} 9640 40 0 0 0.2 0.2 {}
T {KEEP-ALIVE FLOOR} 10200 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10200 300 0 0 {name=MN3 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 10220 270 0 0 {name=l140 lab=fn}
C {lab_pin.sym} 10180 300 0 0 {name=l141 lab=ib_ref}
C {lab_pin.sym} 10220 330 0 0 {name=l142 lab=gnd}
C {lab_pin.sym} 10220 300 0 0 {name=l143 lab=gnd}
T {20 uA, two copies of MN0} 10240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10200 0 0 0 {name=MN3s l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 10220 -30 0 0 {name=l144 lab=fb}
C {lab_pin.sym} 10180 0 0 0 {name=l145 lab=en}
C {lab_pin.sym} 10220 30 0 0 {name=l146 lab=fn}
C {lab_pin.sym} 10220 0 0 0 {name=l147 lab=gnd}
T {opens the floor branch with en low} 10240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 10500 0 0 0 {name=Pf0 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
C {lab_pin.sym} 10520 -30 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 10480 0 0 0 {name=l149 lab=fb}
C {lab_pin.sym} 10520 30 0 0 {name=l150 lab=fb}
C {lab_pin.sym} 10520 0 0 0 {name=l151 lab=vdd}
T {floor diode, four units at 20 uA so fb settles in a few ns} 10540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 10800 0 0 0 {name=Pf1d l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 10820 -30 0 0 {name=l152 lab=vdd}
C {lab_pin.sym} 10780 0 0 0 {name=l153 lab=fb}
C {lab_pin.sym} 10820 30 0 0 {name=l154 lab=ib_a1d}
C {lab_pin.sym} 10820 0 0 0 {name=l155 lab=vdd}
T {5 uA, holds the replica just below conduction} 10840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 11100 0 0 0 {name=Pf1o l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 11120 -30 0 0 {name=l156 lab=vdd}
C {lab_pin.sym} 11080 0 0 0 {name=l157 lab=fb}
C {lab_pin.sym} 11120 30 0 0 {name=l158 lab=ib_a1o}
C {lab_pin.sym} 11120 0 0 0 {name=l159 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 11400 0 0 0 {name=Pf2d1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 11420 -30 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 11380 0 0 0 {name=l161 lab=fb}
C {lab_pin.sym} 11420 30 0 0 {name=l162 lab=ib_a2d}
C {lab_pin.sym} 11420 0 0 0 {name=l163 lab=vdd}
T {a2 floor drawn as two unit devices for an exact 2:1} 11440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 11700 0 0 0 {name=Pf2d2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 11720 -30 0 0 {name=l164 lab=vdd}
C {lab_pin.sym} 11680 0 0 0 {name=l165 lab=fb}
C {lab_pin.sym} 11720 30 0 0 {name=l166 lab=ib_a2d}
C {lab_pin.sym} 11720 0 0 0 {name=l167 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 12000 0 0 0 {name=Pf2o1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 12020 -30 0 0 {name=l168 lab=vdd}
C {lab_pin.sym} 11980 0 0 0 {name=l169 lab=fb}
C {lab_pin.sym} 12020 30 0 0 {name=l170 lab=ib_a2o}
C {lab_pin.sym} 12020 0 0 0 {name=l171 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 12300 0 0 0 {name=Pf2o2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 12320 -30 0 0 {name=l172 lab=vdd}
C {lab_pin.sym} 12280 0 0 0 {name=l173 lab=fb}
C {lab_pin.sym} 12320 30 0 0 {name=l174 lab=ib_a2o}
C {lab_pin.sym} 12320 0 0 0 {name=l175 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 12600 0 0 0 {name=Sfb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 12620 -30 0 0 {name=l176 lab=vdd}
C {lab_pin.sym} 12580 0 0 0 {name=l177 lab=en}
C {lab_pin.sym} 12620 30 0 0 {name=l178 lab=fb}
C {lab_pin.sym} 12620 0 0 0 {name=l179 lab=vdd}
T {floor gate to vdd with en low} 12640 40 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 600 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=Cw1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l123 lab=rf_sense}
C {lab_pin.sym} 0 930 0 0 {name=l124 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 300 900 0 0 {name=Cw2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l125 lab=bd}
C {lab_pin.sym} 300 930 0 0 {name=l126 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=Cw3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l127 lab=s}
C {lab_pin.sym} 600 930 0 0 {name=l128 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 900 900 0 0 {name=Cw4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l129 lab=pb}
C {lab_pin.sym} 900 930 0 0 {name=l130 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=Cw5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l131 lab=ib_ref}
C {lab_pin.sym} 1200 930 0 0 {name=l132 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1500 900 0 0 {name=Cw6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 870 0 0 {name=l133 lab=vbd}
C {lab_pin.sym} 1500 930 0 0 {name=l134 lab=gnd}
