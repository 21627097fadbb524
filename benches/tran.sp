harka 28 GHz power sweep
.include ../spice/harka.spice

* SWEEP
.param f0 = 28e9
.param pin_start = -20
.param pin_step = 2
.param steps = 14
.param t_wake = 4n
.param t_dwell = 1.5n
.param t_window = 0.5n
.param pin_bo = -10
.param run_bo = 0
.csparam f0 = {f0}
.csparam pin_start = {pin_start}
.csparam pin_step = {pin_step}
.csparam steps = {steps}
.csparam t_wake = {t_wake}
.csparam t_dwell = {t_dwell}
.csparam t_window = {t_window}

* SUPPLIES AND ENABLE, the amplifier starts enabled from its operating point
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 100

* SOURCE, 50 ohm, available power stepped at zero crossings
Bsrc src 0 V = (time > t_wake) * sqrt(0.4*pow(10, (run_bo > 0.5 ? pin_bo : pin_start + pin_step*min(floor((time - t_wake)/t_dwell), steps - 1))/10)) * sin(2*3.14159265358979*f0*time)
Rsrc src rfin 50

Xdut rfin rfout vcc vdd en 0 harka
Rload rfout 0 50

.control
save v(src) v(rfin) v(rfout) v(en) i(vcc) i(vdd) i(ven) v(xdut.in_main)
save v(xdut.main_c_p) v(xdut.main_c_n) i(v.xdut.v_main_c_p) i(v.xdut.v_main_c_n)
save v(xdut.a1_p) v(xdut.a1_n) i(v.xdut.v_aux1_c_p) i(v.xdut.v_aux1_c_n)
save v(xdut.a2_p) v(xdut.a2_n) i(v.xdut.v_aux2_c_p) i(v.xdut.v_aux2_c_n)
save v(xdut.drv_main) v(xdut.drv_aux1) v(xdut.drv_aux2)

let t_end = t_wake + steps*t_dwell
tran 1p $&t_end 0 1p
write tran.raw

* OUTPUT POWER OF EACH STEP, FOR THE BACK-OFF INPUT
let w = 2*pi*f0
let vout_c = v(rfout)*cos(w*time)
let vout_s = v(rfout)*sin(w*time)
let pin_dbm = vector(steps)
let pout_dbm = vector(steps)
let k = 0
while k < steps
  let t_stop = t_wake + (k + 1)*t_dwell
  let t_start = t_stop - t_window
  meas tran part_c integ vout_c from=$&t_start to=$&t_stop
  meas tran part_s integ vout_s from=$&t_start to=$&t_stop
  let amplitude = 2*sqrt(part_c^2 + part_s^2)/t_window
  let pin_dbm[k] = pin_start + k*pin_step
  let pout_dbm[k] = 10*log10(amplitude^2/100/1m)
  let k = k + 1
end
let gain_db = pout_dbm - pin_dbm

* 1 dB COMPRESSION, THEN THE INPUT 6 dB BELOW IT
let p1db = pout_dbm[steps - 1]
let k = 1
let found = 0
while k < steps
  if found = 0
    if gain_db[k] < gain_db[0] - 1
      let share = (gain_db[k - 1] - gain_db[0] + 1)/(gain_db[k - 1] - gain_db[k])
      let p1db = pout_dbm[k - 1] + share*(pout_dbm[k] - pout_dbm[k - 1])
      let found = 1
    end
  end
  let k = k + 1
end
let target = p1db - 6
let bo = pin_start
let k = 1
while k < steps
  if pout_dbm[k - 1] < target
    if pout_dbm[k] >= target
      let bo = pin_dbm[k - 1] + pin_step*(target - pout_dbm[k - 1])/(pout_dbm[k] - pout_dbm[k - 1])
    end
  end
  let k = k + 1
end
echo "sweep_pin_bo_dbm = $&bo"

* BACK-OFF STEP
alterparam pin_bo = $&bo
alterparam run_bo = 1
reset
let t_end = t_wake + t_dwell
tran 1p $&t_end 0 1p
write tran_bo.raw
.endc
.end
