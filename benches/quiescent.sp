harka quiescent power
.include ../spice/harka.spice

.csparam vcc_rail = {vcc}
.csparam vdd_rail = {vdd}

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Ven en_drive 0 pwl(0 0 0.2n 0 0.3n {vdd})
Ren en_drive en 100
Rsrc rfin 0 50
Xdut rfin rfout vcc vdd en 0 harka
Rload rfout 0 50

.control
save i(vcc) i(vdd) i(ven)
* The Aux replicas charge to their keep-alive level through a few uA, so the run is long
tran 20p 600n 0 1n
meas tran icc avg i(vcc) from=550n to=600n
meas tran idd avg i(vdd) from=550n to=600n
meas tran ien avg i(ven) from=550n to=600n
let p_q_mw = -(icc*vcc_rail + idd*vdd_rail + ien*vdd_rail)*1e3
let icc_ma = -icc*1e3
let idd_ma = -idd*1e3
echo "p_q_mw = $&p_q_mw"
echo "icc_ma = $&icc_ma"
echo "idd_ma = $&idd_ma"
.endc
.end
