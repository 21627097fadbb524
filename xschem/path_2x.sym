v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -110 120 -110 {}
L 4 -120 110 120 110 {}
L 4 -120 -110 -120 110 {}
L 4 120 -110 120 110 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=b_drv dir=inout}
L 4 -140 -80 -120 -80 {}
T {b_drv} -115 -86 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=drv_c dir=inout}
L 4 -140 -40 -120 -40 {}
T {drv_c} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=e_drv dir=inout}
L 4 -140 0 -120 0 {}
T {e_drv} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=b_p dir=inout}
L 4 -140 40 -120 40 {}
T {b_p} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=b_n dir=inout}
L 4 -140 80 -120 80 {}
T {b_n} -115 74 0 0 0.2 0.2 {}
B 5 137.5 -82.5 142.5 -77.5 {name=c_p dir=inout}
L 4 120 -80 140 -80 {}
T {c_p} 115 -86 0 1 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=c_n dir=inout}
L 4 120 -40 140 -40 {}
T {c_n} 115 -46 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=ib_drv dir=in}
L 4 120 0 140 0 {}
T {ib_drv} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=rep dir=inout}
L 4 120 40 140 40 {}
T {rep} 115 34 0 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=gnd dir=inout}
L 4 120 80 140 80 {}
T {gnd} 115 74 0 1 0.2 0.2 {}
T {@symname} -115 -135 0 0 0.3 0.3 {}
T {@name} -115 115 0 0 0.2 0.2 {}
