v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -130 120 -130 {}
L 4 -120 150 120 150 {}
L 4 -120 -130 -120 150 {}
L 4 120 -130 120 150 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=sense_p dir=in}
L 4 -140 -80 -120 -80 {}
T {sense_p} -115 -86 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=sense_n dir=in}
L 4 -140 -40 -120 -40 {}
T {sense_n} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=vcc dir=in}
L 4 -140 0 -120 0 {}
T {vcc} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=ib_ref dir=in}
L 4 -140 40 -120 40 {}
T {ib_ref} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=vb dir=inout}
L 4 -140 120 -120 120 {}
T {vb} -115 114 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=en dir=in}
L 4 -140 80 -120 80 {}
T {en} -115 74 0 0 0.2 0.2 {}
B 5 137.5 -82.5 142.5 -77.5 {name=rep_a1 dir=out}
L 4 120 -80 140 -80 {}
T {rep_a1} 115 -86 0 1 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=rep_a2 dir=out}
L 4 120 -40 140 -40 {}
T {rep_a2} 115 -46 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=vdd dir=inout}
L 4 120 0 140 0 {}
T {vdd} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=gnd dir=inout}
L 4 120 40 140 40 {}
T {gnd} 115 34 0 1 0.2 0.2 {}
T {@symname} -115 -155 0 0 0.3 0.3 {}
T {@name} -115 155 0 0 0.2 0.2 {}
