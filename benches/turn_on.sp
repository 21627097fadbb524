harka Aux turn-on against Main compression
.include ../spice/harka.spice

* The amplifier with its Aux output replicas left unfed, so the Aux pairs stay off and Main compresses alone.
* The adaptive bias senses the Main collectors as in the macro and drives copies of the Aux replica loads. The
* sweep has the tran bench's form; each step's figures come from its last t_window.
.param f0 = 28e9
.param pin_low = -20
.param pin_start = -12
.param pin_step = 2
.param steps = 9
.param t_wake = 2n
.param t_dwell = 2.5n
.param t_window = 1n
.param t_step = 2p
.csparam t_wake = {t_wake}
.csparam t_dwell = {t_dwell}
.csparam steps = {steps}
.csparam t_step = {t_step}

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 100
Bsrc src 0 V = (time > t_wake) * sqrt(0.4*pow(10, (time < t_wake + t_dwell ? pin_low : pin_start + pin_step*min(floor((time - t_wake)/t_dwell) - 1, steps - 1))/10)) * sin(2*3.14159265358979*f0*time)
Rsrc src rfin 50

Xdut rfin rfout vcc vdd en 0 main_c_p main_c_n ib_ref ib_beta rep_a1 rep_a2 amplifier
Rload rfout 0 50
Xadapt main_c_p main_c_n vcc ib_ref ib_beta en sense_a1 sense_a2 vdd 0 adaptive_bias

* operating-point search as in the tran bench
.option rshunt=1e12

* AUX REPLICA COPIES, as in path_1x and path_2x, behind 0 V probes
V_sense_a1 sense_a1 load_a1 0
XQa1 load_a1 base_a1 0 0 npn13G2 Nx=1
XRba1 load_a1 base_a1 0 rppd w=0.5u l=74u b=0 m=1
XRpa1 load_a1 0 0 rppd w=0.5u l=325u b=0 m=1
V_sense_a2 sense_a2 load_a2 0
XQa2 load_a2 base_a2 0 0 npn13G2 Nx=2
XRba2 load_a2 base_a2 0 rppd w=0.5u l=74u b=0 m=2
XRpa2 load_a2 0 0 rppd w=0.5u l=325u b=0 m=2

.control
save v(src) v(rfout) i(v_sense_a1) i(v_sense_a2)
let t_end = t_wake + (steps + 1)*t_dwell
tran $&t_step $&t_end 0 $&t_step
write turn_on.raw
.endc
.end
