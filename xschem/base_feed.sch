v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 120 -500 0 0 {name=p1 lab=rep}
C {iopin.sym} 1240 -480 0 0 {name=p2 lab=ct}
C {ipin.sym} -300 100 0 0 {name=p3 lab=en}
C {iopin.sym} -300 140 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 180 0 0 {name=p5 lab=gnd}
T {REFERENCE} -80 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=Rref w=0.5e-6 l=125e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=vdd}
T {Rref: 10 uA reference} -280 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -350 0 0 {name=l2 lab=r}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -300 0 0 {name=Msw l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} -40 -300 0 0 {name=l3 lab=en}
C {lab_pin.sym} 0 -300 0 0 {name=l4 lab=gnd}
T {Msw: opens the reference with en low} -300 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -180 0 0 {name=Mnd l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 0 -150 0 0 {name=l5 lab=gnd}
C {lab_pin.sym} 0 -180 0 0 {name=l6 lab=gnd}
T {Mnd: 2 units at 5 uA, short L for a fast bias line} -380 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 -240 0 0 {name=l7 lab=nb}
T {LEVEL SHIFT} 160 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=Mls l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 320 -400 0 0 {name=l8 lab=vdd}
T {Mls: level shift from rep, 1/10 of M1} 120 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -350 0 0 {name=l9 lab=g}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -270 0 0 {name=Mn3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 280 -270 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 320 -240 0 0 {name=l11 lab=gnd}
C {lab_pin.sym} 320 -270 0 0 {name=l12 lab=gnd}
T {Mn3: half unit, 2.5 uA level-shift sink} 120 -210 0 0 0.2 0.2 {}
T {FOLLOWER} 480 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M1 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=22.4u pd=22.4u}
C {lab_pin.sym} 520 -300 0 0 {name=l13 lab=vdd}
T {M1: follower, 10 Mls units, so ct sits at rep with the pair at 4.2 mA} 380 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -240 0 0 {name=l14 lab=d1}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -140 0 0 {name=Mn1 l=0.5u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=7.2u pd=7.2u}
C {lab_pin.sym} 480 -140 0 0 {name=l15 lab=nb}
C {lab_pin.sym} 520 -110 0 0 {name=l16 lab=gnd}
C {lab_pin.sym} 520 -140 0 0 {name=l17 lab=gnd}
T {Mn1: 6 units, 30 uA follower sink} 540 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -270 0 0 {name=Msc l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 720 -270 0 0 {name=l18 lab=gnd}
T {Msc: folding cascode, gate on rep keeps M1 saturated at every corner} 560 -180 0 0 0.2 0.2 {}
T {OUTPUT} 760 -720 0 0 0.4 0.4 {}
C {lab_pin.sym} 800 -330 0 0 {name=l19 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -420 0 0 {name=Mr l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 720 -450 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 720 -420 0 0 {name=l21 lab=vdd}
T {Mr: diode, damps the loop} 560 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -560 0 0 {name=M2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=17.2u pd=17.2u}
C {lab_pin.sym} 920 -590 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 920 -560 0 0 {name=l23 lab=vdd}
T {M2: 4 Mr units, sources the base current} 940 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -250 0 0 {name=Mpx l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 840 -250 0 0 {name=l24 lab=en}
C {lab_pin.sym} 880 -280 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 880 -250 0 0 {name=l26 lab=vdd}
T {Mpx: holds M2 off with en low} 900 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -400 0 0 {name=Mbst l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 1060 -400 0 0 {name=l27 lab=rep}
C {lab_pin.sym} 1100 -400 0 0 {name=l28 lab=gnd}
T {Mbst: pulls x down while ct lags rep by a threshold} 1120 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -400 0 0 {name=Mpd l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1240 -370 0 0 {name=l29 lab=gnd}
C {lab_pin.sym} 1200 -400 0 0 {name=l30 lab=en}
C {lab_pin.sym} 1240 -400 0 0 {name=l31 lab=vdd}
T {Mpd: pulls ct low with en low} 1260 -360 0 0 0.2 0.2 {}
N 0 -370 0 -350 {lab=r}
N 0 -350 0 -330 {lab=r}
N 0 -270 0 -240 {lab=nb}
N 0 -240 0 -210 {lab=nb}
N -40 -180 -60 -180 {lab=nb}
N -60 -180 -60 -240 {lab=nb}
N -60 -240 0 -240 {lab=nb}
N 120 -500 220 -500 {lab=rep}
N 220 -500 320 -500 {lab=rep}
N 320 -500 320 -430 {lab=rep}
N 280 -400 280 -350 {lab=g}
N 280 -350 320 -350 {lab=g}
N 320 -370 320 -350 {lab=g}
N 320 -350 320 -300 {lab=g}
N 320 -350 460 -350 {lab=g}
N 460 -350 460 -300 {lab=g}
N 460 -300 480 -300 {lab=g}
N 520 -270 520 -240 {lab=d1}
N 520 -240 520 -170 {lab=d1}
N 520 -240 720 -240 {lab=d1}
N 220 -500 220 -560 {lab=rep}
N 220 -560 640 -560 {lab=rep}
N 640 -560 640 -270 {lab=rep}
N 640 -270 680 -270 {lab=rep}
N 720 -300 720 -330 {lab=x}
N 720 -330 800 -330 {lab=x}
N 800 -200 800 -330 {lab=x}
N 800 -330 800 -380 {lab=x}
N 800 -380 800 -450 {lab=x}
N 800 -450 800 -560 {lab=x}
N 720 -390 720 -380 {lab=x}
N 720 -380 800 -380 {lab=x}
N 680 -420 660 -420 {lab=x}
N 660 -420 660 -380 {lab=x}
N 660 -380 720 -380 {lab=x}
N 880 -560 800 -560 {lab=x}
N 880 -220 880 -200 {lab=x}
N 880 -200 800 -200 {lab=x}
N 920 -530 920 -480 {lab=ct}
N 920 -480 1100 -480 {lab=ct}
N 1100 -480 1160 -480 {lab=ct}
N 1160 -480 1240 -480 {lab=ct}
N 520 -330 520 -640 {lab=ct}
N 520 -640 1100 -640 {lab=ct}
N 1100 -640 1100 -480 {lab=ct}
N 1100 -430 1100 -450 {lab=x}
N 1100 -450 800 -450 {lab=x}
N 1100 -370 1100 -350 {lab=ct}
N 1100 -350 1160 -350 {lab=ct}
N 1160 -350 1160 -480 {lab=ct}
N 1240 -430 1240 -480 {lab=ct}
