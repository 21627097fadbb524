harka start-up: supply ramp with EN low, then an EN edge
.include ../spice/harka.spice

* Every node starts at zero. VDD and VCC ramp over 10 us with EN held low, which leaves the PTAT core in its
* zero-current state with the mirror gates pulled to VDD. EN then rises with a 0.1 ns edge through 100 ohm, so
* only the start-up kick can lift the core.
.param t_en = 10.5u
Vcc vcc 0 pwl(0 0 10u {vcc})
Vdd vdd 0 pwl(0 0 10u {vdd})
Ven en_drive 0 pwl(0 0 {t_en} 0 {t_en + 0.1n} {vdd})
Ren en_drive en 100
Rsrc rfin 0 50
Xdut rfin rfout vcc vdd en 0 harka
Rload rfout 0 50

.control
save i(v.xdut.xamp.v_ib_mo) v(en)
tran 2n 12u 0 10n uic
meas tran ioff avg i(v.xdut.xamp.v_ib_mo) from=10.3u to=10.5u
meas tran imo avg i(v.xdut.xamp.v_ib_mo) from=11.5u to=12u
let iref_ua = imo/5*1e6
let iref_before_en_ua = ioff/5*1e6
echo "iref_ua = $&iref_ua"
echo "iref_before_en_ua = $&iref_before_en_ua"
.endc
.end
