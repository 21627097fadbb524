harka S-parameters
.include ../spice/harka.spice

* Aux replica currents forced from the bench, for the class-AB state
.param force = 0
Ia1d 0 xdut.ib_a1d dc {force*100u}
Ia1o 0 xdut.ib_a1o dc {force*100u}
Ia2d 0 xdut.ib_a2d dc {force*200u}
Ia2o 0 xdut.ib_a2o dc {force*200u}

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 100
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
Xdut rfin rfout vcc vdd en 0 harka

.control
sp lin 237 1e9 60e9
write sp_quiescent.raw s_1_1 s_1_2 s_2_1 s_2_2
alterparam force = 1
reset
sp lin 237 1e9 60e9
write sp_class_ab.raw s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
