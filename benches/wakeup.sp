harka wake-up from enable
.include ../spice/harka.spice

* EN rises at t_enable with the carrier already applied, first at pin, then at the back-off input pin_bo of the
* tran bench at tt.
.param f0 = 28e9
.param pin = -10
.param pin_bo = -8
.param run_bo = 0
.param t_enable = 0.5n
.param t_stop = 25n
.param t_step = 2p
.csparam f0 = {f0}
.csparam t_enable = {t_enable}
.csparam t_stop = {t_stop}
.csparam t_step = {t_step}

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Ven en_drive 0 pwl(0 0 {t_enable} 0 {t_enable + 0.1n} {vdd})
Ren en_drive en 100
Bsrc src 0 V = sqrt(0.4*pow(10, (run_bo > 0.5 ? pin_bo : pin)/10)) * sin(2*3.14159265358979*f0*time)
Rsrc src rfin 50
Xdut rfin rfout vcc vdd en 0 harka
Rload rfout 0 50

.control
save v(rfout) v(src)
tran $&t_step $&t_stop 0 $&t_step
write wakeup.raw
alterparam run_bo = 1
reset
* reset drops the save list
save v(rfout) v(src)
tran $&t_step $&t_stop 0 $&t_step
write wakeup_bo.raw
.endc
.end
