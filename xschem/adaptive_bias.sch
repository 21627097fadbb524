v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1000 -300 0 0 {name=p1 lab=sense_p}
C {ipin.sym} -1000 -260 0 0 {name=p2 lab=sense_n}
C {ipin.sym} -1000 -220 0 0 {name=p3 lab=vcc}
C {ipin.sym} -1000 -180 0 0 {name=p4 lab=ib_ref}
C {ipin.sym} -1000 -140 0 0 {name=p5 lab=en}
C {opin.sym} -1000 -100 0 0 {name=p6 lab=rep_a1}
C {opin.sym} -1000 -60 0 0 {name=p7 lab=rep_a2}
C {iopin.sym} -1000 -20 0 0 {name=p8 lab=vdd}
C {iopin.sym} -1000 20 0 0 {name=p9 lab=gnd}
T {SENSE AND DETECTOR} -140 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cspa model=cap_cmim w=4.45e-6 l=4.45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=sense_p}
C {sg13g2_pr/cap_cmim.sym} 0 120 0 0 {name=Chpa model=cap_cmim w=3.3e-6 l=3.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 150 0 0 {name=l2 lab=gnd}
C {sg13g2_pr/rppd.sym} -120 120 0 0 {name=Rbp w=0.5e-6 l=8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 150 0 0 {name=l3 lab=vb}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 60 0 0 {name=Mdp l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
C {lab_pin.sym} 180 90 0 0 {name=l4 lab=gnd}
N 0 30 0 90 {}
N -120 90 0 90 {}
N 0 60 140 60 {}
N 180 60 180 30 {}
N 180 30 260 30 {}
C {lab_pin.sym} 0 90 0 0 {name=l5 lab=dp}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=Csna model=cap_cmim w=4.45e-6 l=4.45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l6 lab=sense_n}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=Chna model=cap_cmim w=3.3e-6 l=3.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 550 0 0 {name=l7 lab=gnd}
C {sg13g2_pr/rppd.sym} -120 520 0 0 {name=Rbn w=0.5e-6 l=8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 550 0 0 {name=l8 lab=vb}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 460 0 0 {name=Mdn l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
C {lab_pin.sym} 180 490 0 0 {name=l9 lab=gnd}
N 0 430 0 490 {}
N -120 490 0 490 {}
N 0 460 140 460 {}
N 180 460 180 430 {}
N 180 430 260 430 {}
C {lab_pin.sym} 0 490 0 0 {name=l10 lab=dn}
T {62 fF over 34 fF: the divider passes 0.62 of the collector swing and loads it with 24 fF (AC run at idle, tt)} -100 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -260 0 0 0 {name=Cspb model=cap_cmim w=4.45e-6 l=4.45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -260 -30 0 0 {name=l322 lab=sense_p}
C {lab_pin.sym} -260 30 0 0 {name=l323 lab=dp}
C {sg13g2_pr/cap_cmim.sym} -360 0 0 0 {name=Chpb model=cap_cmim w=3.3e-6 l=3.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -360 -30 0 0 {name=l324 lab=dp}
C {lab_pin.sym} -360 30 0 0 {name=l325 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} -260 400 0 0 {name=Csnb model=cap_cmim w=4.45e-6 l=4.45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -260 370 0 0 {name=l326 lab=sense_n}
C {lab_pin.sym} -260 430 0 0 {name=l327 lab=dn}
C {sg13g2_pr/cap_cmim.sym} -360 400 0 0 {name=Chnb model=cap_cmim w=3.3e-6 l=3.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -360 370 0 0 {name=l328 lab=dn}
C {lab_pin.sym} -360 430 0 0 {name=l329 lab=gnd}
T {each arm is two separate unit capacitors, which halves the mismatch of the ratio} -400 -140 0 0 0.2 0.2 {}
T {4.2k, bias from the threshold divider, 0.4 ns with the divider} -280 200 0 0 0.2 0.2 {}
T {3 by 0.13 um: 3.5 mV of offset (sigma) at 3.9 fF of gate, about a ninth of Ch; bulk on its source} 200 110 0 0 0.2 0.2 {}
N 260 30 260 430 {}
C {lab_pin.sym} 260 430 0 0 {name=l11 lab=e}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=Pt1 l=0.5u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.88p ad=2.88p ps=19.8u pd=19.8u}
C {lab_pin.sym} 420 170 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 380 200 0 1 {name=l13 lab=pt}
C {lab_pin.sym} 420 200 0 0 {name=l14 lab=vdd}
T {48 uA: e, about 70 fF with the 57 fF gain-stage gate, recovers 0.1 V in about 0.15 ns (estimate)} 440 230 0 0 0.2 0.2 {}
N 260 230 420 230 {}
T {REPLICA} -140 760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 900 0 0 {name=Mrp l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
C {lab_pin.sym} 180 930 0 0 {name=l15 lab=gnd}
C {lab_pin.sym} 140 900 0 1 {name=l16 lab=vbr}
N 180 900 180 870 {}
N 180 870 260 870 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1100 0 0 {name=Mrn l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
C {lab_pin.sym} 180 1130 0 0 {name=l17 lab=gnd}
C {lab_pin.sym} 140 1100 0 1 {name=l18 lab=vbr}
N 180 1100 180 1070 {}
N 180 1070 260 1070 {}
T {copies of the detector devices, gates on vbr} 200 1150 0 0 0.2 0.2 {}
N 260 870 260 1070 {}
C {lab_pin.sym} 260 1070 0 0 {name=l19 lab=er}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=Pt2 l=0.5u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.88p ad=2.88p ps=19.8u pd=19.8u}
C {lab_pin.sym} 420 970 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 380 1000 0 1 {name=l21 lab=pt}
C {lab_pin.sym} 420 1000 0 0 {name=l22 lab=vdd}
T {matches Pt1} 440 1030 0 0 0.2 0.2 {}
N 260 1030 420 1030 {}
T {GAIN STAGE} 560 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 100 0 0 {name=G1 l=0.35u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.8p ad=4.8p ps=32.6u pd=32.6u}
C {lab_pin.sym} 640 130 0 0 {name=l23 lab=g1s}
C {lab_pin.sym} 640 100 0 0 {name=l24 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 940 0 0 {name=G2 l=0.35u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.8p ad=4.8p ps=32.6u pd=32.6u}
C {lab_pin.sym} 640 970 0 0 {name=l25 lab=g2s}
C {lab_pin.sym} 640 940 0 0 {name=l26 lab=gnd}
T {16 by 0.35 um: 1.6 mV of offset (sigma); 40 uA a side} 660 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 -100 0 0 {name=Rl1 w=0.5e-6 l=14.25e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -130 0 0 {name=l27 lab=vdd}
C {sg13g2_pr/rppd.sym} 640 760 0 0 {name=Rl2 w=0.5e-6 l=14.25e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 730 0 0 {name=l28 lab=vdd}
T {7.5k: 0.3 V common-mode drop, 0.1 ns with the steering gates} 660 790 0 0 0.2 0.2 {}
N 640 -70 640 70 {}
N 640 790 640 910 {}
C {lab_pin.sym} 640 -70 0 0 {name=l29 lab=x1}
C {lab_pin.sym} 640 790 0 0 {name=l30 lab=x2}
N 260 100 600 100 {}
N 260 940 600 940 {}
C {sg13g2_pr/rppd.sym} 760 560 0 0 {name=Rs1 w=1e-6 l=0.95e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 530 0 0 {name=l31 lab=g1s}
C {lab_pin.sym} 760 590 0 0 {name=l32 lab=gt}
C {sg13g2_pr/rppd.sym} 760 700 0 0 {name=Rs2 w=1e-6 l=0.95e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 670 0 0 {name=l330 lab=gt}
C {lab_pin.sym} 760 730 0 0 {name=l331 lab=g2s}
T {0.5k in two halves around the common tail gt, so the two tail sinks need not match} 780 590 0 0 0.2 0.2 {}
T {STEERING} 860 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 40 0 0 {name=Na l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.8p ad=4.8p ps=32.6u pd=32.6u}
C {lab_pin.sym} 920 70 0 0 {name=l33 lab=ns}
C {lab_pin.sym} 920 40 0 0 {name=l34 lab=gnd}
T {120 uA tail steered to the ramp diode, wide for a steep ramp} 940 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 850 0 0 {name=Nb l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.8p ad=4.8p ps=32.6u pd=32.6u}
C {lab_pin.sym} 920 820 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 920 880 0 0 {name=l36 lab=ns}
C {lab_pin.sym} 920 850 0 0 {name=l37 lab=gnd}
N 640 40 880 40 {}
N 640 850 880 850 {}
T {RAMP AND OUTPUTS} 1060 -340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=Pr l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
C {lab_pin.sym} 1120 -130 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1120 -100 0 0 {name=l39 lab=vdd}
T {ramp diode, carries the 10 uA floor so rg never goes slow} 1140 -70 0 0 0.2 0.2 {}
N 920 10 920 -200 {}
N 920 -200 1680 -200 {}
N 1080 -100 1080 -200 {}
N 1120 -70 1160 -70 {}
N 1160 -70 1160 -200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=Po1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
C {lab_pin.sym} 1320 -130 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 1320 -100 0 0 {name=l41 lab=vdd}
T {separate unit devices, 1:1:1} 1340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=Po2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
C {lab_pin.sym} 1520 -130 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1520 -100 0 0 {name=l43 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -100 0 0 {name=Po3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
C {lab_pin.sym} 1720 -130 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 1720 -100 0 0 {name=l45 lab=vdd}
N 1280 -100 1280 -200 {}
N 1480 -100 1480 -200 {}
N 1680 -100 1680 -200 {}
N 1320 -70 1320 0 {}
C {lab_pin.sym} 1320 0 0 0 {name=l46 lab=rep_a1}
N 1520 -70 1520 0 {}
N 1520 0 1720 0 {}
N 1720 0 1720 -70 {}
C {lab_pin.sym} 1520 0 0 0 {name=l47 lab=rep_a2}
C {lab_pin.sym} 1680 -200 0 0 {name=l48 lab=rg}
T {THRESHOLD} -640 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} -500 0 0 0 {name=R1 w=1e-6 l=50.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -30 0 0 {name=l49 lab=vcc}
C {sg13g2_pr/rppd.sym} -500 120 0 0 {name=R3 w=1e-6 l=180.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {vb: 0.78 vcc, less 10 kohm times the correction} -480 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 240 0 0 {name=R2 w=1e-6 l=128e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 360 0 0 {name=Sv l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} -500 390 0 0 {name=l50 lab=gnd}
C {lab_pin.sym} -540 360 0 1 {name=l51 lab=en}
C {lab_pin.sym} -500 360 0 0 {name=l52 lab=gnd}
T {opens the divider with en low} -480 390 0 0 0.2 0.2 {}
N -500 30 -500 90 {}
N -500 150 -500 170 {}
N -500 270 -500 300 {}
N -500 300 -500 330 {}
C {lab_pin.sym} -500 90 0 0 {name=l53 lab=vb}
C {lab_pin.sym} -500 210 0 0 {name=l54 lab=vbr}
T {25 uA from vcc in two dividers, vbr at 0.44 vcc} -700 420 0 0 0.2 0.2 {}
T {BIAS} -640 1340 0 0 0.4 0.4 {}
T {every sink opens with en low through the switch above it} -640 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 1500 0 0 {name=M0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} -480 1470 0 0 {name=l55 lab=ib_ref}
C {lab_pin.sym} -480 1530 0 0 {name=l56 lab=gnd}
C {lab_pin.sym} -520 1500 0 1 {name=l57 lab=ib_ref}
C {lab_pin.sym} -480 1500 0 0 {name=l58 lab=gnd}
T {10 uA reference diode} -460 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 1500 0 0 {name=Mp l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} -230 1530 0 0 {name=l59 lab=gnd}
C {lab_pin.sym} -270 1500 0 1 {name=l60 lab=ib_ref}
C {lab_pin.sym} -230 1500 0 0 {name=l61 lab=gnd}
T {20 uA to the pmos bias} -210 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 1380 0 0 {name=Sp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} -230 1350 0 0 {name=l62 lab=pt}
C {lab_pin.sym} -270 1380 0 1 {name=l63 lab=en}
C {lab_pin.sym} -230 1380 0 0 {name=l64 lab=gnd}
N -230 1410 -230 1470 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=Mg1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 20 1530 0 0 {name=l65 lab=gnd}
C {lab_pin.sym} -20 1500 0 1 {name=l66 lab=ib_ref}
C {lab_pin.sym} 20 1500 0 0 {name=l67 lab=gnd}
T {40 uA} 40 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1380 0 0 {name=Sg1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 20 1350 0 0 {name=l68 lab=gt}
C {lab_pin.sym} -20 1380 0 1 {name=l69 lab=en}
C {lab_pin.sym} 20 1380 0 0 {name=l70 lab=gnd}
N 20 1410 20 1470 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1500 0 0 {name=Mg2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 270 1530 0 0 {name=l71 lab=gnd}
C {lab_pin.sym} 230 1500 0 1 {name=l72 lab=ib_ref}
C {lab_pin.sym} 270 1500 0 0 {name=l73 lab=gnd}
T {40 uA} 290 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1380 0 0 {name=Sg2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 270 1350 0 0 {name=l74 lab=gt}
C {lab_pin.sym} 230 1380 0 1 {name=l75 lab=en}
C {lab_pin.sym} 270 1380 0 0 {name=l76 lab=gnd}
N 270 1410 270 1470 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1500 0 0 {name=Mts l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=24.6u pd=24.6u}
C {lab_pin.sym} 520 1530 0 0 {name=l77 lab=gnd}
C {lab_pin.sym} 480 1500 0 1 {name=l78 lab=ib_ref}
C {lab_pin.sym} 520 1500 0 0 {name=l79 lab=gnd}
T {120 uA steering tail} 540 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1380 0 0 {name=Sts l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 520 1350 0 0 {name=l80 lab=ns}
C {lab_pin.sym} 480 1380 0 1 {name=l81 lab=en}
C {lab_pin.sym} 520 1380 0 0 {name=l82 lab=gnd}
N 520 1410 520 1470 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1500 0 0 {name=Mf l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 770 1530 0 0 {name=l83 lab=gnd}
C {lab_pin.sym} 730 1500 0 1 {name=l84 lab=ib_ref}
C {lab_pin.sym} 770 1500 0 0 {name=l85 lab=gnd}
T {10 uA floor in the ramp diode} 790 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1380 0 0 {name=Sf l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 770 1350 0 0 {name=l86 lab=rg}
C {lab_pin.sym} 730 1380 0 1 {name=l87 lab=en}
C {lab_pin.sym} 770 1380 0 0 {name=l88 lab=gnd}
N 770 1410 770 1470 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1500 0 0 {name=Ptd l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 1020 1470 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1020 1530 0 0 {name=l90 lab=pt}
C {lab_pin.sym} 980 1500 0 1 {name=l91 lab=pt}
C {lab_pin.sym} 1020 1500 0 0 {name=l92 lab=vdd}
T {pmos bias diode at 20 uA; pt comes within 15 mV of its level about 9 ns after en (adaptive_block deck, tt)} 1040 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1500 0 0 {name=Spt l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1270 1470 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1270 1530 0 0 {name=l94 lab=pt}
C {lab_pin.sym} 1230 1500 0 1 {name=l95 lab=en}
C {lab_pin.sym} 1270 1500 0 0 {name=l96 lab=vdd}
T {en low: pmos bias off} 1290 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=Sr l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1520 1470 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1520 1530 0 0 {name=l98 lab=rg}
C {lab_pin.sym} 1480 1500 0 1 {name=l99 lab=en}
C {lab_pin.sym} 1520 1500 0 0 {name=l100 lab=vdd}
T {en low: outputs off} 1540 1530 0 0 0.2 0.2 {}
T {WIRE LOADS} 1860 -340 0 0 0.4 0.4 {}
T {estimated} 1860 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 -200 0 0 {name=Cw1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1900 -230 0 0 {name=l101 lab=sense_p}
C {lab_pin.sym} 1900 -170 0 0 {name=l102 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2000 -200 0 0 {name=Cw2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 -230 0 0 {name=l103 lab=sense_n}
C {lab_pin.sym} 2000 -170 0 0 {name=l104 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2100 -200 0 0 {name=Cw3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 -230 0 0 {name=l105 lab=vb}
C {lab_pin.sym} 2100 -170 0 0 {name=l106 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2200 -200 0 0 {name=Cw4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2200 -230 0 0 {name=l107 lab=e}
C {lab_pin.sym} 2200 -170 0 0 {name=l108 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2300 -200 0 0 {name=Cw5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2300 -230 0 0 {name=l109 lab=er}
C {lab_pin.sym} 2300 -170 0 0 {name=l110 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2400 -200 0 0 {name=Cw6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 -230 0 0 {name=l111 lab=x1}
C {lab_pin.sym} 2400 -170 0 0 {name=l112 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2500 -200 0 0 {name=Cw7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2500 -230 0 0 {name=l113 lab=x2}
C {lab_pin.sym} 2500 -170 0 0 {name=l114 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2600 -200 0 0 {name=Cw8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2600 -230 0 0 {name=l115 lab=rg}
C {lab_pin.sym} 2600 -170 0 0 {name=l116 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2700 -200 0 0 {name=Cw9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2700 -230 0 0 {name=l117 lab=rep_a1}
C {lab_pin.sym} 2700 -170 0 0 {name=l118 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2800 -200 0 0 {name=Cw10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2800 -230 0 0 {name=l119 lab=rep_a2}
C {lab_pin.sym} 2800 -170 0 0 {name=l120 lab=gnd}
T {output sinks: take the floor back out of rep_a1 and rep_a2, and 15 uA more a unit} 1740 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=Mk1 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.75p ad=0.75p ps=5.6u pd=5.6u}
C {lab_pin.sym} 1820 1530 0 0 {name=l200 lab=gnd}
C {lab_pin.sym} 1780 1500 0 1 {name=l201 lab=ib_ref}
C {lab_pin.sym} 1820 1500 0 0 {name=l202 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1380 0 0 {name=Sk1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1820 1350 0 0 {name=l203 lab=rep_a1}
C {lab_pin.sym} 1780 1380 0 1 {name=l204 lab=en}
C {lab_pin.sym} 1820 1380 0 0 {name=l205 lab=gnd}
N 1820 1410 1820 1470 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 1500 0 0 {name=Mk2 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.75p ad=0.75p ps=5.6u pd=5.6u}
C {lab_pin.sym} 2070 1530 0 0 {name=l206 lab=gnd}
C {lab_pin.sym} 2030 1500 0 1 {name=l207 lab=ib_ref}
C {lab_pin.sym} 2070 1500 0 0 {name=l208 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 1380 0 0 {name=Sk2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 2070 1350 0 0 {name=l209 lab=rep_a2}
C {lab_pin.sym} 2030 1380 0 1 {name=l210 lab=en}
C {lab_pin.sym} 2070 1380 0 0 {name=l211 lab=gnd}
N 2070 1410 2070 1470 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1500 0 0 {name=Mk3 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.75p ad=0.75p ps=5.6u pd=5.6u}
C {lab_pin.sym} 2320 1530 0 0 {name=l212 lab=gnd}
C {lab_pin.sym} 2280 1500 0 1 {name=l213 lab=ib_ref}
C {lab_pin.sym} 2320 1500 0 0 {name=l214 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1380 0 0 {name=Sk3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 2320 1350 0 0 {name=l215 lab=rep_a2}
C {lab_pin.sym} 2280 1380 0 1 {name=l216 lab=en}
C {lab_pin.sym} 2320 1380 0 0 {name=l217 lab=gnd}
N 2320 1410 2320 1470 {}
T {25 uA} 1840 1530 0 0 0.2 0.2 {}
T {REST LEVEL} 1060 200 0 0 0.4 0.4 {}
T {vr: the Vbe of 30 replica units at about 2 uA each, so it follows the Aux replicas over temperature and process} 1060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 340 0 0 {name=Pv l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6p ad=6p ps=40.6u pd=40.6u}
C {lab_pin.sym} 1220 310 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 1180 340 0 1 {name=l219 lab=pt}
C {lab_pin.sym} 1220 340 0 0 {name=l220 lab=vdd}
T {100 uA, twice what the output sinks draw through Rv at rest} 1240 370 0 0 0.2 0.2 {}
N 1220 370 1220 400 {}
N 1220 400 1820 400 {}
C {lab_pin.sym} 1220 400 0 0 {name=l221 lab=vr}
C {sg13g2_pr/npn13G2.sym} 1400 480 0 0 {name=Qv1 model=npn13G2 spiceprefix=X Nx=10}
N 1420 450 1420 400 {}
N 1380 480 1380 420 {}
N 1380 420 1420 420 {}
C {lab_pin.sym} 1420 510 0 0 {name=l222 lab=gnd}
C {lab_pin.sym} 1420 480 0 0 {name=l223 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1550 480 0 0 {name=Qv2 model=npn13G2 spiceprefix=X Nx=10}
N 1570 450 1570 400 {}
N 1530 480 1530 420 {}
N 1530 420 1570 420 {}
C {lab_pin.sym} 1570 510 0 0 {name=l224 lab=gnd}
C {lab_pin.sym} 1570 480 0 0 {name=l225 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1700 480 0 0 {name=Qv3 model=npn13G2 spiceprefix=X Nx=10}
N 1720 450 1720 400 {}
N 1680 480 1680 420 {}
N 1680 420 1720 420 {}
C {lab_pin.sym} 1720 510 0 0 {name=l226 lab=gnd}
C {lab_pin.sym} 1720 480 0 0 {name=l227 lab=gnd}
C {sg13g2_pr/rppd.sym} 1820 480 0 0 {name=Rvp w=0.5e-6 l=325e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1820 450 1820 400 {}
C {lab_pin.sym} 1820 510 0 0 {name=l228 lab=gnd}
T {pull-down as on every replica input} 1840 510 0 0 0.2 0.2 {}
T {Rv: 10k from each output unit to vr. The output sinks hold rep 0.15 V under vr at rest, and} 1060 590 0 0 0.2 0.2 {}
T {rep settles with Rv and its own load, not with the few uA that the replica takes near cut-off} 1060 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 700 0 0 {name=Rv1 w=0.5e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 670 0 0 {name=l229 lab=rep_a1}
C {lab_pin.sym} 1300 730 0 0 {name=l230 lab=vr}
C {sg13g2_pr/rppd.sym} 1450 700 0 0 {name=Rv2 w=0.5e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1450 670 0 0 {name=l231 lab=rep_a2}
C {lab_pin.sym} 1450 730 0 0 {name=l232 lab=vr}
C {sg13g2_pr/rppd.sym} 1600 700 0 0 {name=Rv3 w=0.5e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 670 0 0 {name=l233 lab=rep_a2}
C {lab_pin.sym} 1600 730 0 0 {name=l234 lab=vr}
C {sg13g2_pr/cap_cpara.sym} 2900 -200 0 0 {name=Cw11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2900 -230 0 0 {name=l235 lab=vr}
C {lab_pin.sym} 2900 -170 0 0 {name=l236 lab=gnd}
T {THRESHOLD CORRECTION} 3200 -340 0 0 0.4 0.4 {}
T {ib_beta from the bias generator rises with temperature and falls with npn13G2 beta;} 3200 -300 0 0 0.2 0.2 {}
T {vb is a pin: the generator sinks ib_beta from it, 10 kohm, which lowers the threshold} 3200 -280 0 0 0.2 0.2 {}
C {iopin.sym} 3200 0 0 0 {name=p10 lab=vb}
C {lab_pin.sym} -500 170 0 0 {name=l320 lab=vsw}
C {lab_pin.sym} -500 300 0 1 {name=l321 lab=vsw}
C {sg13g2_pr/rppd.sym} -700 240 0 0 {name=R4 w=1e-6 l=167e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N -700 210 -700 190 {}
C {lab_pin.sym} -700 190 0 0 {name=l300 lab=vcc}
N -700 270 -700 290 {}
C {lab_pin.sym} -700 290 0 0 {name=l301 lab=vbr}
