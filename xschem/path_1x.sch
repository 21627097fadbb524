v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=rf_in}
C {iopin.sym} -400 40 0 0 {name=p2 lab=drv_c}
C {iopin.sym} -400 80 0 0 {name=p3 lab=ct}
C {iopin.sym} -400 120 0 0 {name=p4 lab=b_p}
C {iopin.sym} -400 160 0 0 {name=p5 lab=b_n}
C {iopin.sym} -400 200 0 0 {name=p6 lab=c_p}
C {iopin.sym} -400 240 0 0 {name=p7 lab=c_n}
C {ipin.sym} -400 280 0 0 {name=p8 lab=ib_drv}
C {ipin.sym} -400 320 0 0 {name=p9 lab=ib_out}
C {iopin.sym} -400 360 0 0 {name=p10 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=Cin model=cap_cmim w=19.2e-6 l=19.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=rf_in}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=xb}
T {0.56 pF: matches Z in with the splitter winding, charge limits wake-up} 30 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -300 0 0 {name=Qd1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 -330 0 0 {name=l3 lab=drv_c}
C {lab_pin.sym} 180 -300 0 0 {name=l4 lab=xd}
C {lab_pin.sym} 220 -270 0 0 {name=l5 lab=xe}
C {lab_pin.sym} 220 -300 0 0 {name=l6 lab=gnd}
T {30 units at 0.1 mA: 3 mA class A} 240 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 -300 0 0 {name=Qd2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 420 -330 0 0 {name=l7 lab=drv_c}
C {lab_pin.sym} 380 -300 0 0 {name=l8 lab=xd}
C {lab_pin.sym} 420 -270 0 0 {name=l9 lab=xe}
C {lab_pin.sym} 420 -300 0 0 {name=l10 lab=gnd}
T {driver unit} 440 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -300 0 0 {name=Qd3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 620 -330 0 0 {name=l11 lab=drv_c}
C {lab_pin.sym} 580 -300 0 0 {name=l12 lab=xd}
C {lab_pin.sym} 620 -270 0 0 {name=l13 lab=xe}
C {lab_pin.sym} 620 -300 0 0 {name=l14 lab=gnd}
T {driver unit} 640 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=Rfd w=1e-6 l=2.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -630 0 0 {name=l15 lab=ib_drv}
C {lab_pin.sym} 0 -570 0 0 {name=l16 lab=xb}
T {600 ohm: feed RC under 0.8 ns, small input loss} 30 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -600 0 0 {name=Qrd model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -630 0 0 {name=l17 lab=ib_drv}
C {lab_pin.sym} 180 -600 0 0 {name=l18 lab=rbd}
C {lab_pin.sym} 220 -570 0 0 {name=l19 lab=xre}
C {lab_pin.sym} 220 -600 0 0 {name=l20 lab=gnd}
T {replica 1:30} 240 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -600 0 0 {name=Rbd w=0.5e-6 l=82e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -630 0 0 {name=l21 lab=ib_drv}
C {lab_pin.sym} 400 -570 0 0 {name=l22 lab=rbd}
T {3 mA at 100 uA: cancels base currents and pull-down} 430 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -600 0 0 {name=Rpd w=0.5e-6 l=325e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -630 0 0 {name=l23 lab=ib_drv}
C {lab_pin.sym} 600 -570 0 0 {name=l24 lab=gnd}
T {pull-down, about 5 uA} 630 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -600 0 0 {name=Cnd model=cap_cmim w=6.98e-6 l=6.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -630 0 0 {name=l25 lab=b_n}
C {lab_pin.sym} 800 -570 0 0 {name=l26 lab=xb}
T {80 fF from inverted secondary: the secondary half swings half of drv_c, so this cancels the 56 fF driver Cbc} 830 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -600 0 0 {name=Cnb model=cap_cmim w=6.98e-6 l=6.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -630 0 0 {name=l27 lab=b_p}
C {lab_pin.sym} 1000 -570 0 0 {name=l28 lab=gnd}
T {matches Cnd on b_p to keep the pair balanced} 1030 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qp1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 -30 0 0 {name=l29 lab=c_p}
C {lab_pin.sym} -20 0 0 0 {name=l30 lab=b_p}
C {lab_pin.sym} 20 30 0 0 {name=l31 lab=gnd}
C {lab_pin.sym} 20 0 0 0 {name=l32 lab=gnd}
T {20 units a side at 0.1 mA: 22 mA peak at half IKF} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Qp2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 -30 0 0 {name=l33 lab=c_p}
C {lab_pin.sym} 180 0 0 0 {name=l34 lab=b_p}
C {lab_pin.sym} 220 30 0 0 {name=l35 lab=gnd}
C {lab_pin.sym} 220 0 0 0 {name=l36 lab=gnd}
T {output unit} 240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Qn1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 170 0 0 {name=l37 lab=c_n}
C {lab_pin.sym} -20 200 0 0 {name=l38 lab=b_n}
C {lab_pin.sym} 20 230 0 0 {name=l39 lab=gnd}
C {lab_pin.sym} 20 200 0 0 {name=l40 lab=gnd}
T {output unit} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Qn2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 170 0 0 {name=l41 lab=c_n}
C {lab_pin.sym} 180 200 0 0 {name=l42 lab=b_n}
C {lab_pin.sym} 220 230 0 0 {name=l43 lab=gnd}
C {lab_pin.sym} 220 200 0 0 {name=l44 lab=gnd}
T {output unit} 240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Qro model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 0 0 {name=l45 lab=ib_out}
C {lab_pin.sym} -20 400 0 0 {name=l46 lab=rbo}
C {lab_pin.sym} 20 430 0 0 {name=l47 lab=gnd}
C {lab_pin.sym} 20 400 0 0 {name=l48 lab=gnd}
T {replica 1:40} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=Rbo w=0.5e-6 l=74e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l49 lab=ib_out}
C {lab_pin.sym} 200 430 0 0 {name=l50 lab=rbo}
T {4 mA at 100 uA: cancels base currents and pull-down} 230 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=Rpo w=0.5e-6 l=325e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 0 {name=l51 lab=ib_out}
C {lab_pin.sym} 400 430 0 0 {name=l52 lab=gnd}
T {pull-down, about 5 uA} 430 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=Rfo w=2e-6 l=2.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l53 lab=ib_out}
C {lab_pin.sym} 600 430 0 0 {name=l54 lab=ct}
T {300 ohm: feed RC well under 0.8 ns} 630 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=Cct model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l55 lab=ct}
C {lab_pin.sym} 800 430 0 0 {name=l56 lab=gnd}
T {0.3 pF: even-mode bypass, kept small for wake-up} 830 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=Cnp model=cap_cmim w=4.78e-6 l=4.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l57 lab=c_p}
C {lab_pin.sym} 1000 30 0 0 {name=l58 lab=b_n}
T {35 fF cross-coupled: cbco + cjc + cjep of 20 units is 37 fF} 1030 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=Cnn model=cap_cmim w=4.78e-6 l=4.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l59 lab=c_n}
C {lab_pin.sym} 1000 230 0 0 {name=l60 lab=b_p}
T {same as Cnp} 1030 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -600 0 0 {name=Rin w=40e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -630 0 0 {name=l201 lab=xb}
C {lab_pin.sym} 1200 -570 0 0 {name=l202 lab=xd}
T {5 ohm: damps the negative input resistance that the inductive driver load gives through Cbc} 1230 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -600 0 0 {name=Rdc w=2e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -630 0 0 {name=l203 lab=drv_c}
C {lab_pin.sym} 1400 -570 0 0 {name=l204 lab=dcr}
T {100 ohm: damps the interstage and lowers the driver load} 1430 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -600 0 0 {name=Cdc model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -630 0 0 {name=l205 lab=dcr}
C {lab_pin.sym} 1600 -570 0 0 {name=l206 lab=gnd}
T {1 pF: DC block for Rdc} 1630 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -600 0 0 {name=Re w=5e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -630 0 0 {name=l207 lab=xe}
C {lab_pin.sym} 1800 -570 0 0 {name=l208 lab=gnd}
T {40 ohm: the rectified driver current lifts the emitter, so drv_c saturates on a higher floor (1.46 V peak at tt)} 1830 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -600 0 0 {name=Ce model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -630 0 0 {name=l209 lab=xe}
C {lab_pin.sym} 2000 -570 0 0 {name=l210 lab=gnd}
T {3 pF: emitter bypass, 1 ohm at 28 GHz} 2030 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 -600 0 0 {name=Rre w=0.5e-6 l=2.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -630 0 0 {name=l211 lab=xre}
C {lab_pin.sym} 2200 -570 0 0 {name=l212 lab=gnd}
T {1.35 kohm: 30 times Re, trimmed for the replica base and pull-down currents} 2230 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 700 0 0 {name=Cw1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 670 0 0 {name=l61 lab=rf_in}
C {lab_pin.sym} 1200 730 0 0 {name=l62 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1300 700 0 0 {name=Cw2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 670 0 0 {name=l63 lab=drv_c}
C {lab_pin.sym} 1300 730 0 0 {name=l64 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1400 700 0 0 {name=Cw3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1400 670 0 0 {name=l65 lab=b_p}
C {lab_pin.sym} 1400 730 0 0 {name=l66 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1500 700 0 0 {name=Cw4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1500 670 0 0 {name=l67 lab=b_n}
C {lab_pin.sym} 1500 730 0 0 {name=l68 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1600 700 0 0 {name=Cw5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 670 0 0 {name=l69 lab=c_p}
C {lab_pin.sym} 1600 730 0 0 {name=l70 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1700 700 0 0 {name=Cw6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1700 670 0 0 {name=l71 lab=c_n}
C {lab_pin.sym} 1700 730 0 0 {name=l72 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1800 700 0 0 {name=Cw7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 670 0 0 {name=l73 lab=ct}
C {lab_pin.sym} 1800 730 0 0 {name=l74 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1900 700 0 0 {name=Cw8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1900 670 0 0 {name=l75 lab=xb}
C {lab_pin.sym} 1900 730 0 0 {name=l76 lab=gnd}
T {wire loads, estimated} 1200 620 0 0 0.2 0.2 {}
