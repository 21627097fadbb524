* PATH STAGES
* The drawn core (path_1x, path_2x) with its capacitors, driver damping, base feed and estimated wire loads.
* The wire loads (wires=1) stand in for the routing of a schematic core; an extracted core brings its own, so
* wires=0 is the default. Needs passives.spice.

.subckt stage_1x rf_in drv_c ct b_p b_n c_p c_n ib_drv rep vdd en gnd wires=0 cct=300f
Xcore b_drv drv_c e_drv b_p b_n c_p c_n ib_drv rep gnd path_1x

* input coupling, 0.56 pF: matches the input with the splitter winding
XCin rf_in b_drv cap_cmim w={cmim_side(556f)} l={cmim_side(556f)} m=1

* driver neutralization from the inverted secondary, which swings half of drv_c, and its mirror on b_p
XCnd b_n b_drv cap_cmim w={cmim_side(74f)} l={cmim_side(74f)} m=1
XCnb b_p gnd cap_cmim w={cmim_side(74f)} l={cmim_side(74f)} m=1

* output-pair neutralization, cross-coupled, 35 fF against 37 fF of Cbc
XCnp c_p b_n cap_cmim w={cmim_side(35f)} l={cmim_side(35f)} m=1
XCnn c_n b_p cap_cmim w={cmim_side(35f)} l={cmim_side(35f)} m=1

* driver emitter bypass, 1 ohm at 28 GHz
XCe e_drv gnd cap_cmim w={cmim_side(3p)} l={cmim_side(3p)} m=1

* driver damping load, 100 ohm through 1 pF
XRdc drv_c dcr gnd rppd w=2e-6 l=0.5e-6 m=1 b=0
XCdc dcr gnd cap_cmim w={cmim_side(1p)} l={cmim_side(1p)} m=1

* DRIVER COLLECTOR TUNING
* The drawn core puts 33 fF on drv_c (half of it to the bypassed emitter), against 5 fF estimated, which pulled
* the gain peak from 26 to 24 GHz. A shunt inductor through a 2 pF block centres the band again.
Lst drv_c stx 0.55n
Rst stx sty {rq(0.55n)}
XCst sty gnd cap_cmim w={cmim_side(2p)} l={cmim_side(2p)} m=1

* CENTRE TAP
XCct ct gnd cap_cmim w={cmim_side(cct)} l={cmim_side(cct)} m=1
Xfeed rep ct en vdd gnd base_feed

* WIRE LOADS
XCw1 rf_in gnd cparasitic C={3f*wires}
XCw2 drv_c gnd cparasitic C={5f*wires}
XCw3 b_p gnd cparasitic C={4f*wires}
XCw4 b_n gnd cparasitic C={4f*wires}
XCw5 c_p gnd cparasitic C={10f*wires}
XCw6 c_n gnd cparasitic C={10f*wires}
XCw7 ct gnd cparasitic C={3f*wires}
XCw8 b_drv gnd cparasitic C={3f*wires}
.ends stage_1x

.subckt stage_2x rf_in drv_c ct b_p b_n c_p c_n ib_drv rep vdd en gnd wires=0 cct=300f
Xcore b_drv drv_c e_drv b_p b_n c_p c_n ib_drv rep gnd path_2x

* twice stage_1x throughout
XCin rf_in b_drv cap_cmim w={cmim_side(556f)} l={cmim_side(556f)} m=2
XCnd b_n b_drv cap_cmim w={cmim_side(74f)} l={cmim_side(74f)} m=2
XCnb b_p gnd cap_cmim w={cmim_side(74f)} l={cmim_side(74f)} m=2
XCnp c_p b_n cap_cmim w={cmim_side(35f)} l={cmim_side(35f)} m=2
XCnn c_n b_p cap_cmim w={cmim_side(35f)} l={cmim_side(35f)} m=2
XCe e_drv gnd cap_cmim w={cmim_side(3p)} l={cmim_side(3p)} m=2

* 50 ohm through 2 pF
XRdc drv_c dcr gnd rppd w=2e-6 l=0.5e-6 m=2 b=0
XCdc dcr gnd cap_cmim w={cmim_side(1p)} l={cmim_side(1p)} m=2

* DRIVER COLLECTOR TUNING
Lst drv_c stx 0.275n
Rst stx sty {rq(0.275n)}
XCst sty gnd cap_cmim w={cmim_side(2p)} l={cmim_side(2p)} m=2

* CENTRE TAP, with a feed for each half of the pair so that the tap holds as well as stage_1x's
XCct ct gnd cap_cmim w={cmim_side(cct)} l={cmim_side(cct)} m=2
Xfeed rep ct en vdd gnd base_feed
Xfeed2 rep ct en vdd gnd base_feed

* WIRE LOADS
XCw1 rf_in gnd cparasitic C={6f*wires}
XCw2 drv_c gnd cparasitic C={10f*wires}
XCw3 b_p gnd cparasitic C={8f*wires}
XCw4 b_n gnd cparasitic C={8f*wires}
XCw5 c_p gnd cparasitic C={20f*wires}
XCw6 c_n gnd cparasitic C={20f*wires}
XCw7 ct gnd cparasitic C={6f*wires}
XCw8 b_drv gnd cparasitic C={6f*wires}
.ends stage_2x
