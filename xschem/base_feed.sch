v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=rep}
C {iopin.sym} -400 -660 0 0 {name=p2 lab=ct}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -580 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -540 0 0 {name=p5 lab=gnd}
T {REFERENCE} -200 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} -160 -640 0 0 {name=Rref w=0.5e-6 l=125e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 -670 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -160 -610 0 0 {name=l2 lab=r}
T {Rref: 10 uA reference} -130 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -520 0 0 {name=Msw l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} -200 -520 0 0 {name=l3 lab=en}
C {lab_pin.sym} -160 -520 0 0 {name=l4 lab=gnd}
C {lab_pin.sym} -160 -550 0 0 {name=l5 lab=r}
C {lab_pin.sym} -160 -490 0 0 {name=l6 lab=nb}
T {Msw: opens the reference with en low} -130 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -400 0 0 {name=Mnd l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.45p ad=0.45p ps=5.2u pd=5.2u}
C {lab_pin.sym} -200 -400 0 0 {name=l7 lab=nb}
C {lab_pin.sym} -160 -400 0 0 {name=l8 lab=gnd}
C {lab_pin.sym} -160 -430 0 0 {name=l9 lab=nb}
C {lab_pin.sym} -160 -370 0 0 {name=l10 lab=gnd}
T {Mnd: 2 units at 5 uA} -130 -420 0 0 0.2 0.2 {}
T {LEVEL SHIFT} 200 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -640 0 0 {name=Mls l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 200 -640 0 0 {name=l11 lab=g}
C {lab_pin.sym} 240 -640 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 240 -670 0 0 {name=l13 lab=rep}
C {lab_pin.sym} 240 -610 0 0 {name=l14 lab=g}
T {Mls: M1 unit at 5 uA} 270 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -520 0 0 {name=Mn3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 200 -520 0 0 {name=l15 lab=nb}
C {lab_pin.sym} 240 -520 0 0 {name=l16 lab=gnd}
C {lab_pin.sym} 240 -550 0 0 {name=l17 lab=g}
C {lab_pin.sym} 240 -490 0 0 {name=l18 lab=gnd}
T {Mn3: 5 uA} 270 -540 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -430 0 0 {name=l19 lab=rep}
C {lab_pin.sym} 220 -370 0 0 {name=l20 lab=g}
T {No capacitor from rep to g. 50 fF there lifted the Main tap to 1.0 V at enable at slow_cold, and the amplifier woke with an overshoot that drifted past 25 ns.} 200 -320 0 0 0.2 0.2 {}
T {FOLLOWER} 700 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -640 0 0 {name=M1 l=0.13u w=100u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.3p ad=15.3p ps=120u pd=120u}
C {lab_pin.sym} 700 -640 0 0 {name=l21 lab=g}
C {lab_pin.sym} 740 -640 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 740 -670 0 0 {name=l23 lab=ct}
C {lab_pin.sym} 740 -610 0 0 {name=l24 lab=d1}
T {M1: 25 Mls units at 120 uA, so ct sits at rep} 770 -660 0 0 0.2 0.2 {}
T {One unit more than the current ratio takes out the drain-voltage offset of Mls and M1.} 700 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -520 0 0 {name=Mn1 l=0.5u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.9p ad=3.9p ps=32.2u pd=32.2u}
C {lab_pin.sym} 700 -520 0 0 {name=l25 lab=nb}
C {lab_pin.sym} 740 -520 0 0 {name=l26 lab=gnd}
C {lab_pin.sym} 740 -550 0 0 {name=l27 lab=d1}
C {lab_pin.sym} 740 -490 0 0 {name=l28 lab=gnd}
T {Mn1: 12 units, 120 uA} 770 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -400 0 0 {name=Msc l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=17.2u pd=17.2u}
C {lab_pin.sym} 700 -400 0 0 {name=l29 lab=rep}
C {lab_pin.sym} 740 -400 0 0 {name=l30 lab=gnd}
C {lab_pin.sym} 740 -430 0 0 {name=l31 lab=x}
C {lab_pin.sym} 740 -370 0 0 {name=l32 lab=d1}
T {Msc: folding cascode, gate on rep keeps M1 saturated} 770 -420 0 0 0.2 0.2 {}
T {OUTPUT} 1200 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -640 0 0 {name=Mr l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 1200 -640 0 0 {name=l33 lab=x}
C {lab_pin.sym} 1240 -640 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1240 -670 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1240 -610 0 0 {name=l36 lab=x}
T {Mr: diode, sets the x pole} 1270 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -520 0 0 {name=M2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.7p ad=2.7p ps=23u pd=23u}
C {lab_pin.sym} 1200 -520 0 0 {name=l37 lab=x}
C {lab_pin.sym} 1240 -520 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1240 -550 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1240 -490 0 0 {name=l40 lab=ct}
T {M2: 8 Mr units, up to 0.5 mA of base current} 1270 -540 0 0 0.2 0.2 {}
T {A ratio of 12 rang by 20% after a replica step.} 1200 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -380 0 0 {name=Mpx l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 1200 -380 0 0 {name=l41 lab=en}
C {lab_pin.sym} 1240 -380 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1240 -410 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1240 -350 0 0 {name=l44 lab=x}
T {Mpx: holds M2 off with en low} 1270 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -260 0 0 {name=Mbst l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 1200 -260 0 0 {name=l45 lab=rep}
C {lab_pin.sym} 1240 -260 0 0 {name=l46 lab=gnd}
C {lab_pin.sym} 1240 -290 0 0 {name=l47 lab=x}
C {lab_pin.sym} 1240 -230 0 0 {name=l48 lab=ct}
T {Mbst: pulls x down while ct lags rep by a threshold} 1270 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -140 0 0 {name=Mdn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1200 -140 0 0 {name=l49 lab=d1}
C {lab_pin.sym} 1240 -140 0 0 {name=l50 lab=gnd}
C {lab_pin.sym} 1240 -170 0 0 {name=l51 lab=ct}
C {lab_pin.sym} 1240 -110 0 0 {name=l52 lab=gnd}
T {Mdn: sinks ct while M1 lifts d1} 1270 -160 0 0 0.2 0.2 {}
T {At 4 um Mdn left the whole amplifier without an operating point at slow_cold.} 1200 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -20 0 0 {name=Mpd l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1200 -20 0 0 {name=l53 lab=en}
C {lab_pin.sym} 1240 -20 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1240 -50 0 0 {name=l55 lab=ct}
C {lab_pin.sym} 1240 10 0 0 {name=l56 lab=gnd}
T {Mpd: pulls ct low with en low} 1270 -40 0 0 0.2 0.2 {}
T {LOAD BOOST} 1700 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -640 0 0 {name=M2s l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1700 -640 0 0 {name=l57 lab=x}
C {lab_pin.sym} 1740 -640 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1740 -670 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1740 -610 0 0 {name=l60 lab=xs}
T {M2s: one sixteenth of M2} 1770 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -520 0 0 {name=Mnf l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1700 -520 0 0 {name=l61 lab=xs}
C {lab_pin.sym} 1740 -520 0 0 {name=l62 lab=gnd}
C {lab_pin.sym} 1740 -550 0 0 {name=l63 lab=xs}
C {lab_pin.sym} 1740 -490 0 0 {name=l64 lab=gnd}
T {Mnf: diode} 1770 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 -400 0 0 {name=Rf w=0.5e-6 l=38e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -430 0 0 {name=l65 lab=xs}
C {lab_pin.sym} 1700 -370 0 0 {name=l66 lab=xf}
T {Rf: 20 kohm} 1730 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 -280 0 0 {name=Cf model=cap_cmim w=2.9e-6 l=2.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -310 0 0 {name=l67 lab=xf}
C {lab_pin.sym} 1700 -250 0 0 {name=l68 lab=gnd}
T {Cf: 13 fF, about 0.3 ns with Rf} 1730 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -160 0 0 {name=Mnb l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1700 -160 0 0 {name=l69 lab=xf}
C {lab_pin.sym} 1740 -160 0 0 {name=l70 lab=gnd}
C {lab_pin.sym} 1740 -190 0 0 {name=l71 lab=d1}
C {lab_pin.sym} 1740 -130 0 0 {name=l72 lab=gnd}
T {Mnb: adds M2s current to the fold} 1770 -180 0 0 0.2 0.2 {}
T {Mnb returns a sixteenth of the M2 current to the fold, which covers half of the Mr current that M1 would otherwise give up, so ct sags half as much under load.} 1700 -80 0 0 0.2 0.2 {}
T {Rf and Cf keep the boost out of the fast loop. An eighth cut the sag further, but the whole amplifier then found no operating point at slow_cold.} 1700 -50 0 0 0.2 0.2 {}
