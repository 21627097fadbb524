harka two-tone envelope at the compression input
.include ../spice/harka.spice

* TWO TONES spacing apart around f0, peak envelope power pin_pep available from 50 ohm. The envelope starts
* from a null, so the drive has no step.
.param f0 = 28e9
.param spacing = 200e6
.param pin_pep = 1
.param t_wake = 2n
.param beats = 3
.param t_step = 2p
.csparam f0 = {f0}
.csparam spacing = {spacing}
.csparam t_wake = {t_wake}
.csparam beats = {beats}
.csparam t_step = {t_step}

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 100
Bsrc src 0 V = (time > t_wake) * sqrt(0.4*pow(10, pin_pep/10)) * sin(3.14159265358979*spacing*(time - t_wake)) * sin(2*3.14159265358979*f0*time)
Rsrc src rfin 50

Xdut rfin rfout vcc vdd en 0 harka
Rload rfout 0 50

.control
save v(src) v(rfout) v(xdut.xamp.ct_aux1) v(xdut.xamp.ct_aux2) v(xdut.xamp.ct_main)
let t_end = t_wake + beats/spacing + 0.5n
tran $&t_step $&t_end 0 $&t_step
write envelope.raw
.endc
.end
