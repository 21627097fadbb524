v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -200 0 0 {name=p1 lab=b_drv}
C {iopin.sym} 1090 -220 0 0 {name=p2 lab=drv_c}
C {iopin.sym} 1170 -60 0 0 {name=p3 lab=e_drv}
C {iopin.sym} 100 250 0 0 {name=p4 lab=b_p}
C {iopin.sym} 100 450 0 0 {name=p5 lab=b_n}
C {iopin.sym} 800 130 0 0 {name=p6 lab=c_p}
C {iopin.sym} 800 330 0 0 {name=p7 lab=c_n}
C {ipin.sym} -100 -560 0 0 {name=p8 lab=ib_drv}
C {iopin.sym} 1320 150 0 0 {name=p9 lab=rep}
C {iopin.sym} -100 600 0 0 {name=p10 lab=gnd}
T {DRIVER} -100 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 -260 0 0 {name=Rfd w=1e-6 l=2.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=2}
T {300 ohm: base feed RC under 0.8 ns} 20 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -170 0 0 {name=Rin w=40e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=2}
T {2.5 ohm: half of path_1x} 110 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 220 -140 0 0 {name=Qd1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 240 -140 0 0 {name=l1 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 370 -140 0 0 {name=Qd2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 390 -140 0 0 {name=l2 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 520 -140 0 0 {name=Qd3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 540 -140 0 0 {name=l3 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 670 -140 0 0 {name=Qd4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 690 -140 0 0 {name=l4 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 820 -140 0 0 {name=Qd5 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 840 -140 0 0 {name=l5 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 970 -140 0 0 {name=Qd6 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 990 -140 0 0 {name=l6 lab=gnd}
T {60 units: 1 mA class AB at 40 uA (Aux2)} 240 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -100 0 0 {name=l7 lab=xd}
C {sg13g2_pr/rppd.sym} 1090 -30 0 0 {name=Re w=5e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1090 0 0 0 {name=l8 lab=gnd}
T {20 ohm: half of path_1x} 1110 0 0 0 0.2 0.2 {}
T {DRIVER REPLICA} -100 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 -480 0 0 {name=Rpd w=0.5e-6 l=325e-6 model=rppd body=gnd spiceprefix=X b=0 m=2}
C {lab_pin.sym} 100 -450 0 0 {name=l9 lab=gnd}
T {pull-down, about 10 uA} 110 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -480 0 0 {name=Rbd w=0.5e-6 l=82e-6 model=rppd body=gnd spiceprefix=X b=0 m=2}
C {lab_pin.sym} 200 -430 0 0 {name=l10 lab=rbd}
C {sg13g2_pr/npn13G2.sym} 300 -480 0 0 {name=Qrd model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 320 -480 0 0 {name=l11 lab=gnd}
T {replica 2:60} 340 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 -390 0 0 {name=Rre w=0.5e-6 l=2.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=2}
C {lab_pin.sym} 320 -360 0 0 {name=l12 lab=gnd}
C {lab_pin.sym} 320 -420 0 0 {name=l13 lab=xre}
T {680 ohm: 30 times Re} 340 -400 0 0 0.2 0.2 {}
T {Rbd: replica base resistor, cancels the base-current and pull-down losses} 340 -640 0 0 0.2 0.2 {}
T {OUTPUT PAIR} -100 60 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Qp1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 230 0 0 {name=l14 lab=gnd}
C {lab_pin.sym} 220 200 0 0 {name=l15 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 350 200 0 0 {name=Qp2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 370 230 0 0 {name=l16 lab=gnd}
C {lab_pin.sym} 370 200 0 0 {name=l17 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 500 200 0 0 {name=Qp3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 520 230 0 0 {name=l18 lab=gnd}
C {lab_pin.sym} 520 200 0 0 {name=l19 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 650 200 0 0 {name=Qp4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 670 230 0 0 {name=l20 lab=gnd}
C {lab_pin.sym} 670 200 0 0 {name=l21 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=Qn1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 430 0 0 {name=l22 lab=gnd}
C {lab_pin.sym} 220 400 0 0 {name=l23 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 350 400 0 0 {name=Qn2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 370 430 0 0 {name=l24 lab=gnd}
C {lab_pin.sym} 370 400 0 0 {name=l25 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 500 400 0 0 {name=Qn3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 520 430 0 0 {name=l26 lab=gnd}
C {lab_pin.sym} 520 400 0 0 {name=l27 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 650 400 0 0 {name=Qn4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 670 430 0 0 {name=l28 lab=gnd}
C {lab_pin.sym} 670 400 0 0 {name=l29 lab=gnd}
T {40 units a side: 44 mA peak at half IKF} 220 100 0 0 0.2 0.2 {}
T {OUTPUT REPLICA} 950 60 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1000 230 0 0 {name=Rpo w=0.5e-6 l=325e-6 model=rppd body=gnd spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1000 260 0 0 {name=l30 lab=gnd}
T {pull-down, about 10 uA} 940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 230 0 0 {name=Rbo w=0.5e-6 l=74e-6 model=rppd body=gnd spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1100 290 0 0 {name=l31 lab=rbo}
C {sg13g2_pr/npn13G2.sym} 1220 230 0 0 {name=Qro model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1240 260 0 0 {name=l32 lab=gnd}
C {lab_pin.sym} 1240 230 0 0 {name=l33 lab=gnd}
T {replica 2:80} 1260 180 0 0 0.2 0.2 {}
T {Rbo: replica base resistor, sets the 1:40 ratio with the base feed} 940 340 0 0 0.2 0.2 {}
N -100 -200 0 -200 {lab=b_drv}
N 0 -200 100 -200 {lab=b_drv}
N 0 -230 0 -200 {lab=b_drv}
N 240 -170 240 -220 {lab=drv_c}
N 200 -140 200 -100 {lab=xd}
N 240 -110 240 -60 {lab=e_drv}
N 390 -170 390 -220 {lab=drv_c}
N 350 -140 350 -100 {lab=xd}
N 390 -110 390 -60 {lab=e_drv}
N 540 -170 540 -220 {lab=drv_c}
N 500 -140 500 -100 {lab=xd}
N 540 -110 540 -60 {lab=e_drv}
N 690 -170 690 -220 {lab=drv_c}
N 650 -140 650 -100 {lab=xd}
N 690 -110 690 -60 {lab=e_drv}
N 840 -170 840 -220 {lab=drv_c}
N 800 -140 800 -100 {lab=xd}
N 840 -110 840 -60 {lab=e_drv}
N 990 -170 990 -220 {lab=drv_c}
N 950 -140 950 -100 {lab=xd}
N 990 -110 990 -60 {lab=e_drv}
N 100 -140 100 -100 {lab=xd}
N 100 -100 200 -100 {lab=xd}
N 200 -100 350 -100 {lab=xd}
N 350 -100 500 -100 {lab=xd}
N 500 -100 650 -100 {lab=xd}
N 650 -100 800 -100 {lab=xd}
N 800 -100 950 -100 {lab=xd}
N 240 -220 390 -220 {lab=drv_c}
N 390 -220 540 -220 {lab=drv_c}
N 540 -220 690 -220 {lab=drv_c}
N 690 -220 840 -220 {lab=drv_c}
N 840 -220 990 -220 {lab=drv_c}
N 990 -220 1090 -220 {lab=drv_c}
N 240 -60 390 -60 {lab=e_drv}
N 390 -60 540 -60 {lab=e_drv}
N 540 -60 690 -60 {lab=e_drv}
N 690 -60 840 -60 {lab=e_drv}
N 840 -60 990 -60 {lab=e_drv}
N 990 -60 1090 -60 {lab=e_drv}
N 1090 -60 1170 -60 {lab=e_drv}
N -100 -560 0 -560 {lab=ib_drv}
N 0 -560 100 -560 {lab=ib_drv}
N 100 -560 200 -560 {lab=ib_drv}
N 200 -560 320 -560 {lab=ib_drv}
N 0 -290 0 -560 {lab=ib_drv}
N 100 -510 100 -560 {lab=ib_drv}
N 200 -510 200 -560 {lab=ib_drv}
N 200 -450 200 -430 {lab=rbd}
N 200 -430 280 -430 {lab=rbd}
N 280 -430 280 -480 {lab=rbd}
N 320 -510 320 -560 {lab=ib_drv}
N 320 -450 320 -420 {lab=xre}
N 220 170 220 130 {lab=c_p}
N 180 200 180 250 {lab=b_p}
N 370 170 370 130 {lab=c_p}
N 330 200 330 250 {lab=b_p}
N 520 170 520 130 {lab=c_p}
N 480 200 480 250 {lab=b_p}
N 670 170 670 130 {lab=c_p}
N 630 200 630 250 {lab=b_p}
N 220 130 370 130 {lab=c_p}
N 370 130 520 130 {lab=c_p}
N 520 130 670 130 {lab=c_p}
N 670 130 800 130 {lab=c_p}
N 100 250 180 250 {lab=b_p}
N 180 250 330 250 {lab=b_p}
N 330 250 480 250 {lab=b_p}
N 480 250 630 250 {lab=b_p}
N 220 370 220 330 {lab=c_n}
N 180 400 180 450 {lab=b_n}
N 370 370 370 330 {lab=c_n}
N 330 400 330 450 {lab=b_n}
N 520 370 520 330 {lab=c_n}
N 480 400 480 450 {lab=b_n}
N 670 370 670 330 {lab=c_n}
N 630 400 630 450 {lab=b_n}
N 220 330 370 330 {lab=c_n}
N 370 330 520 330 {lab=c_n}
N 520 330 670 330 {lab=c_n}
N 670 330 800 330 {lab=c_n}
N 100 450 180 450 {lab=b_n}
N 180 450 330 450 {lab=b_n}
N 330 450 480 450 {lab=b_n}
N 480 450 630 450 {lab=b_n}
N 1000 150 1100 150 {lab=rep}
N 1100 150 1220 150 {lab=rep}
N 1220 150 1320 150 {lab=rep}
N 1000 200 1000 150 {lab=rep}
N 1100 200 1100 150 {lab=rep}
N 1100 260 1100 290 {lab=rbo}
N 1100 290 1180 290 {lab=rbo}
N 1180 290 1180 230 {lab=rbo}
N 1180 230 1200 230 {lab=rbo}
N 1240 200 1240 150 {lab=rep}
