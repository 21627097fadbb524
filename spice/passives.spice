* Square cap_cmim side for a capacitance, with the kit's 1.5 fF/um2 plus 0.04 fF/um of edge
.func cmim_side(c) {(-0.16e-15 + sqrt(0.0256e-30 + 6e-15*c)) / 3e-15 * 1e-6}

* Series resistance of an inductor with Q = 12 at 28 GHz
.param qind = 12
.func rq(l) {2*3.14159265*28e9*l/qind}

* Capacitor from each side of a pair to ground, never across the pair
.subckt shunt_pair p n gnd c=100f
XCP p gnd cap_cmim w={cmim_side(c)} l={cmim_side(c)} m=1
XCN n gnd cap_cmim w={cmim_side(c)} l={cmim_side(c)} m=1
.ends shunt_pair
