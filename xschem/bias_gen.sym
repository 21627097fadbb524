v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 -80 150 80 150 {}
L 4 -80 -110 -80 150 {}
L 4 80 -110 80 150 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=en dir=in}
L 4 -100 -80 -80 -80 {}
T {en} -75 -86 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=ib_md dir=out}
L 4 80 -80 100 -80 {}
T {ib_md} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=ib_mo dir=out}
L 4 80 -40 100 -40 {}
T {ib_mo} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=ib_ref dir=out}
L 4 80 0 100 0 {}
T {ib_ref} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=ib_a1d dir=out}
L 4 80 40 100 40 {}
T {ib_a1d} 75 34 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=ib_a2d dir=out}
L 4 80 80 100 80 {}
T {ib_a2d} 75 74 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=ib_beta dir=out}
L 4 80 120 100 120 {}
T {ib_beta} 75 114 0 1 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vdd dir=inout}
L 4 -100 40 -80 40 {}
T {vdd} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=gnd dir=inout}
L 4 -100 80 -80 80 {}
T {gnd} -75 74 0 0 0.2 0.2 {}
T {@symname} -75 -135 0 0 0.3 0.3 {}
T {@name} -75 155 0 0 0.2 0.2 {}
