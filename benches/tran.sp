harka 28 GHz power sweep
.include ../spice/harka.spice

* SWEEP
* One step at pin_low, then steps from pin_start in pin_step. Every step lasts t_dwell, and its figures come from
* the last t_window of it; settle_db compares that window with the one before it. The back-off step starts from
* no drive, so it holds the whole Aux turn-on from rest and lasts t_dwell_bo.
.param f0 = 28e9
.param pin_low = -20
.param pin_start = -12
.param pin_step = 2
.param steps = 10
.param t_wake = 2n
.param t_dwell = 3n
.param t_window = 1n
.param t_dwell_bo = 6n
.param t_step = 2p
.param pin_bo = -10
.param run_bo = 0
.csparam f0 = {f0}
.csparam pin_low = {pin_low}
.csparam pin_start = {pin_start}
.csparam pin_step = {pin_step}
.csparam steps = {steps}
.csparam t_wake = {t_wake}
.csparam t_dwell = {t_dwell}
.csparam t_window = {t_window}
.csparam t_dwell_bo = {t_dwell_bo}
.csparam t_step = {t_step}

* SUPPLIES AND ENABLE, the amplifier starts enabled from its operating point
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 100

* SOURCE, 50 ohm
Bsrc src 0 V = (time > t_wake) * sqrt(0.4*pow(10, (run_bo > 0.5 ? pin_bo : (time < t_wake + t_dwell ? pin_low : pin_start + pin_step*min(floor((time - t_wake)/t_dwell) - 1, steps - 1)))/10)) * sin(2*3.14159265358979*f0*time)
Rsrc src rfin 50

Xdut rfin rfout vcc vdd en 0 harka
Rload rfout 0 50

* 1e12 ohm from every node to ground, as in the sp bench: without it gmin stepping meets a singular matrix at an
* rppd node of the extracted cores at some corners and mismatch samples, and the transient fallback fails too. The
* run starts from its operating point, so no start-up current is compared with it.
.option rshunt=1e12

.control
save v(src) v(rfin) v(rfout) v(en) i(vcc) i(vdd) i(ven)
save v(xdut.main_c_p) v(xdut.main_c_n) i(v.xdut.xamp.v_main_c_p) i(v.xdut.xamp.v_main_c_n)
save v(xdut.xamp.a1_p) v(xdut.xamp.a1_n) i(v.xdut.xamp.v_aux1_c_p) i(v.xdut.xamp.v_aux1_c_n)
save v(xdut.xamp.a2_p) v(xdut.xamp.a2_n) i(v.xdut.xamp.v_aux2_c_p) i(v.xdut.xamp.v_aux2_c_n)
save v(xdut.xamp.drv_main) v(xdut.xamp.drv_aux1) v(xdut.xamp.drv_aux2)
save v(xdut.xamp.ct_main) v(xdut.xamp.ct_aux1) v(xdut.xamp.ct_aux2)
save v(xdut.xamp.rep_main) v(xdut.rep_a1) v(xdut.rep_a2)

let count = steps + 1
let t_end = t_wake + count*t_dwell
tran $&t_step $&t_end 0 $&t_step
write tran.raw

* OUTPUT POWER AT THE END OF EACH STEP
let w = 2*pi*f0
let periods = floor(t_window*f0)
let vout_c = v(rfout)*cos(w*time)
let vout_s = v(rfout)*sin(w*time)
let pin_dbm = vector(count)
let pout_dbm = vector(count)
let k = 0
while k < count
  let t_stop = t_wake + (k + 1)*t_dwell
  let t_start = t_stop - periods/f0
  meas tran part_c integ vout_c from=$&t_start to=$&t_stop
  meas tran part_s integ vout_s from=$&t_start to=$&t_stop
  let amplitude = 2*sqrt(part_c^2 + part_s^2)/(periods/f0)
  if k = 0
    let pin_dbm[k] = pin_low
  else
    let pin_dbm[k] = pin_start + (k - 1)*pin_step
  end
  let pout_dbm[k] = 10*log10(amplitude^2/100/1m)
  let k = k + 1
end
let gain_db = pout_dbm - pin_dbm

* 1 dB COMPRESSION, THEN THE INPUT WHERE THE OUTPUT FIRST REACHES 6 dB BELOW IT
let p1db = pout_dbm[count - 1]
let k = 1
let found = 0
while k < count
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
let bo = pin_low
let k = 1
let found = 0
while k < count
  if found = 0
    if pout_dbm[k - 1] < target
      if pout_dbm[k] >= target
        let bo = pin_dbm[k - 1] + (pin_dbm[k] - pin_dbm[k - 1])*(target - pout_dbm[k - 1])/(pout_dbm[k] - pout_dbm[k - 1])
        let found = 1
      end
    end
  end
  let k = k + 1
end
echo "sweep_pin_bo_dbm = $&bo"

* BACK-OFF STEP, driven at its own level from its start; reset drops the save list, so it is given again
set bo_level = $&bo
alterparam pin_bo = $&bo
alterparam run_bo = 1
reset
save v(src) v(rfin) v(rfout) v(en) i(vcc) i(vdd) i(ven)
save v(xdut.main_c_p) v(xdut.main_c_n) i(v.xdut.xamp.v_main_c_p) i(v.xdut.xamp.v_main_c_n)
save v(xdut.xamp.a1_p) v(xdut.xamp.a1_n) i(v.xdut.xamp.v_aux1_c_p) i(v.xdut.xamp.v_aux1_c_n)
save v(xdut.xamp.a2_p) v(xdut.xamp.a2_n) i(v.xdut.xamp.v_aux2_c_p) i(v.xdut.xamp.v_aux2_c_n)
save v(xdut.xamp.drv_main) v(xdut.xamp.drv_aux1) v(xdut.xamp.drv_aux2)
save v(xdut.xamp.ct_main) v(xdut.xamp.ct_aux1) v(xdut.xamp.ct_aux2)
save v(xdut.xamp.rep_main) v(xdut.rep_a1) v(xdut.rep_a2)
let t_end = t_wake + t_dwell_bo
tran $&t_step $&t_end 0 $&t_step
let pin_bo_set = 0*time + $bo_level
write tran_bo.raw
.endc
.end
