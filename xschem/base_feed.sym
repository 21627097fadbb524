v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=rep dir=in}
L 4 -100 -40 -80 -40 {}
T {rep} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ct dir=inout}
L 4 -100 0 -80 0 {}
T {ct} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=en dir=in}
L 4 -100 40 -80 40 {}
T {en} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vdd dir=inout}
L 4 80 -40 100 -40 {}
T {vdd} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=gnd dir=inout}
L 4 80 0 100 0 {}
T {gnd} 75 -6 0 1 0.2 0.2 {}
T {@symname} -75 -95 0 0 0.3 0.3 {}
T {@name} -75 75 0 0 0.2 0.2 {}
