harka wake-up from enable
.include ../spice/harka.spice

.param f0 = 28e9
.param pin = -10
.param t_enable = 2n
.csparam f0 = {f0}
.csparam t_enable = {t_enable}

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Ven en_drive 0 pwl(0 0 {t_enable} 0 {t_enable + 0.1n} {vdd})
Ren en_drive en 100
Vsrc src 0 sin(0 {sqrt(0.4*pow(10, pin/10))} {f0})
Rsrc src rfin 50
Xdut rfin rfout vcc vdd en 0 harka
Rload rfout 0 50

.control
save v(rfout) v(src)
tran 1p 32n 0 1p
write wakeup.raw
.endc
.end
