harka start-up from a supply ramp
.include ../spice/harka.spice

* VDD ramps from zero over 10 us with EN tied to it, every node starting at zero
Vcc vcc 0 pwl(0 0 10u {vcc})
Vdd vdd 0 pwl(0 0 10u {vdd})
Ren vdd en 100
Rsrc rfin 0 50
Xdut rfin rfout vcc vdd en 0 harka
Rload rfout 0 50

.control
save i(v.xdut.v_ib_mo)
tran 2n 12u 0 10n uic
meas tran imo avg i(v.xdut.v_ib_mo) from=11.5u to=12u
let iref_ua = imo/5*1e6
echo "iref_ua = $&iref_ua"
.endc
.end
