harka wake-up from enable
.include ../spice/harka.spice

* EN rises at t_enable with the carrier already applied. Three runs: at pin for t_stop, then for t_stop_bo at
* pin_bo, the corner's own back-off input from its tran sweep (backoff_inputs.spice), and at pin_bo + bo_above,
* where the Aux paths are partly on. Each run must end settled, or harka.wakeup refuses it: 30 ns holds a
* wake-up of up to about 24 ns with the 4 ns settling window behind it.
.include backoff_inputs.spice
.param f0 = 28e9
.param pin = -10
.param bo_above = 1
.param run_bo = 0
.param t_enable = 0.5n
.param t_stop = 25n
.param t_stop_bo = 30n
.param t_step = 2p
.csparam f0 = {f0}
.csparam t_enable = {t_enable}
.csparam pin = {pin}
.csparam pin_bo = {pin_bo}
.csparam bo_above = {bo_above}
.csparam t_stop = {t_stop}
.csparam t_stop_bo = {t_stop_bo}
.csparam t_step = {t_step}

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Ven en_drive 0 pwl(0 0 {t_enable} 0 {t_enable + 0.1n} {vdd})
Ren en_drive en 100
* run_bo: 0 at pin, 1 at the back-off input, 2 at bo_above dB over it
Bsrc src 0 V = sqrt(0.4*pow(10, (run_bo > 0.5 ? pin_bo + (run_bo - 1)*bo_above : pin)/10)) * sin(2*3.14159265358979*f0*time)
Rsrc src rfin 50
Xdut rfin rfout vcc vdd en 0 harka
Rload rfout 0 50

.control
echo "wake_pin_dbm = $&pin"
echo "wake_pin_bo_dbm = $&pin_bo"
let above = pin_bo + bo_above
echo "wake_pin_above_dbm = $&above"
save v(rfout) v(src)
tran $&t_step $&t_stop 0 $&t_step
write wakeup.raw
alterparam run_bo = 1
reset
* reset drops the save list
save v(rfout) v(src)
tran $&t_step $&t_stop_bo 0 $&t_step
write wakeup_bo.raw
alterparam run_bo = 2
reset
save v(rfout) v(src)
tran $&t_step $&t_stop_bo 0 $&t_step
write wakeup_above.raw
.endc
.end
