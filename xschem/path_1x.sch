v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -200 0 0 {name=p1 lab=b_drv}
C {iopin.sym} 640 -220 0 0 {name=p2 lab=drv_c}
C {iopin.sym} 720 -60 0 0 {name=p3 lab=e_drv}
C {iopin.sym} 100 250 0 0 {name=p4 lab=b_p}
C {iopin.sym} 100 450 0 0 {name=p5 lab=b_n}
C {iopin.sym} 500 130 0 0 {name=p6 lab=c_p}
C {iopin.sym} 500 330 0 0 {name=p7 lab=c_n}
C {ipin.sym} -100 -560 0 0 {name=p8 lab=ib_drv}
C {iopin.sym} 1020 150 0 0 {name=p9 lab=rep}
C {iopin.sym} -100 600 0 0 {name=p10 lab=gnd}
T {DRIVER} -100 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 -260 0 0 {name=Rfd w=1e-6 l=2.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {600 ohm: base feed RC under 0.8 ns, small input loss} 20 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -170 0 0 {name=Rin w=40e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {5 ohm: damps the negative input resistance from Cbc} 110 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 220 -140 0 0 {name=Qd1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 240 -140 0 0 {name=l1 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 370 -140 0 0 {name=Qd2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 390 -140 0 0 {name=l2 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 520 -140 0 0 {name=Qd3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 540 -140 0 0 {name=l3 lab=gnd}
T {30 units: 3 mA class A at 100 uA (Main), 0.5 mA class AB at 20 uA (Aux1)} 240 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -100 0 0 {name=l4 lab=xd}
C {sg13g2_pr/rppd.sym} 640 -30 0 0 {name=Re w=5e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 0 0 0 {name=l5 lab=gnd}
T {40 ohm: rectified current lifts the emitter and caps the drive} 660 0 0 0 0.2 0.2 {}
T {DRIVER REPLICA} -100 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 -480 0 0 {name=Rpd w=0.5e-6 l=325e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -450 0 0 {name=l6 lab=gnd}
T {pull-down, about 5 uA} 110 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -480 0 0 {name=Rbd w=0.5e-6 l=82e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -430 0 0 {name=l7 lab=rbd}
C {sg13g2_pr/npn13G2.sym} 300 -480 0 0 {name=Qrd model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -480 0 0 {name=l8 lab=gnd}
T {replica 1:30} 340 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 -390 0 0 {name=Rre w=0.5e-6 l=2.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -360 0 0 {name=l9 lab=gnd}
C {lab_pin.sym} 320 -420 0 0 {name=l10 lab=xre}
T {1.35 kohm: 30 times Re} 340 -400 0 0 0.2 0.2 {}
T {Rbd: replica base resistor, cancels the base-current and pull-down losses} 340 -640 0 0 0.2 0.2 {}
T {OUTPUT PAIR} -100 60 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Qp1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 230 0 0 {name=l11 lab=gnd}
C {lab_pin.sym} 220 200 0 0 {name=l12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 350 200 0 0 {name=Qp2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 370 230 0 0 {name=l13 lab=gnd}
C {lab_pin.sym} 370 200 0 0 {name=l14 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=Qn1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 430 0 0 {name=l15 lab=gnd}
C {lab_pin.sym} 220 400 0 0 {name=l16 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 350 400 0 0 {name=Qn2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 370 430 0 0 {name=l17 lab=gnd}
C {lab_pin.sym} 370 400 0 0 {name=l18 lab=gnd}
T {20 units a side: 22 mA peak at half IKF} 220 100 0 0 0.2 0.2 {}
T {OUTPUT REPLICA} 650 60 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 700 230 0 0 {name=Rpo w=0.5e-6 l=325e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 260 0 0 {name=l19 lab=gnd}
T {pull-down, about 5 uA} 640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 230 0 0 {name=Rbo w=0.5e-6 l=74e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 290 0 0 {name=l20 lab=rbo}
C {sg13g2_pr/npn13G2.sym} 920 230 0 0 {name=Qro model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 260 0 0 {name=l21 lab=gnd}
C {lab_pin.sym} 940 230 0 0 {name=l22 lab=gnd}
T {replica 1:40} 960 180 0 0 0.2 0.2 {}
T {Rbo: replica base resistor, sets the 1:40 ratio with the base feed} 640 340 0 0 0.2 0.2 {}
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
N 100 -140 100 -100 {lab=xd}
N 100 -100 200 -100 {lab=xd}
N 200 -100 350 -100 {lab=xd}
N 350 -100 500 -100 {lab=xd}
N 240 -220 390 -220 {lab=drv_c}
N 390 -220 540 -220 {lab=drv_c}
N 540 -220 640 -220 {lab=drv_c}
N 240 -60 390 -60 {lab=e_drv}
N 390 -60 540 -60 {lab=e_drv}
N 540 -60 640 -60 {lab=e_drv}
N 640 -60 720 -60 {lab=e_drv}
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
N 220 130 370 130 {lab=c_p}
N 370 130 500 130 {lab=c_p}
N 100 250 180 250 {lab=b_p}
N 180 250 330 250 {lab=b_p}
N 220 370 220 330 {lab=c_n}
N 180 400 180 450 {lab=b_n}
N 370 370 370 330 {lab=c_n}
N 330 400 330 450 {lab=b_n}
N 220 330 370 330 {lab=c_n}
N 370 330 500 330 {lab=c_n}
N 100 450 180 450 {lab=b_n}
N 180 450 330 450 {lab=b_n}
N 700 150 800 150 {lab=rep}
N 800 150 920 150 {lab=rep}
N 920 150 1020 150 {lab=rep}
N 700 200 700 150 {lab=rep}
N 800 200 800 150 {lab=rep}
N 800 260 800 290 {lab=rbo}
N 800 290 880 290 {lab=rbo}
N 880 290 880 230 {lab=rbo}
N 880 230 900 230 {lab=rbo}
N 940 200 940 150 {lab=rep}
