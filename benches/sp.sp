harka S-parameters
.include ../spice/harka.spice

* Aux output replicas fed from the bench as at full scale of the adaptive bias, for the class-AB state
.param force = 0
Ia1 0 xdut.rep_a1 dc {force*100u}
Ia2 0 xdut.rep_a2 dc {force*200u}

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 100
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
Xdut rfin rfout vcc vdd en 0 harka

* The class-AB operating point at slow_cold fails with every stepping method on the extracted cores. A 1e12 ohm
* shunt at every node lets it converge and is nothing against the small-signal impedances. It stays out of the
* transient benches, where it delays the bias generator's start at -20 C.
.option rshunt=1e12

.control
sp lin 237 1e9 60e9
write sp_quiescent.raw s_1_1 s_1_2 s_2_1 s_2_2
alterparam force = 1
reset
sp lin 237 1e9 60e9
write sp_class_ab.raw s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
