adaptive_bias block bench

* TIMING AND LEVELS
* Amplitudes are fractions of vcc at the unloaded source, per side. The staircase runs from a_lo to a_hi in
* n_step steps of t_step. After it the drive drops to a_rest, jumps to a_jump at t_up, drops back at t_dn,
* and en falls at t_off.
.param f0=28e9 rsrc=50
.param t_en=1n t_q0=9n t_q1=14n
.param t_s0=14n t_step=2n n_step=24 a_lo=0.40 a_hi=1.0
.param t_up=66n t_dn=71n t_off=75n t_end=100n t_x0=96n
.param a_rest=0.30 a_jump=0.80
.param c_rep=10f t_res=1p
.csparam f0={f0} vcc={vcc} t_en={t_en} t_q0={t_q0} t_q1={t_q1}
.csparam t_s0={t_s0} t_step={t_step} n_step={n_step}
.csparam t_res={t_res} t_up={t_up} t_dn={t_dn} t_off={t_off} t_end={t_end} t_x0={t_x0}

* SUPPLIES, ENABLE AND REFERENCE
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Vterm vterm 0 {vcc}
Ven en 0 pwl(0 0 {t_en} 0 {t_en+0.1n} {vdd} {t_off} {vdd} {t_off+0.1n} 0)
Iref 0 ib_ref pwl(0 0 {t_en} 0 {t_en+0.1n} 10u {t_off} 10u {t_off+0.1n} 0)
* threshold correction at about its tt value, sunk from vb by the bias generator; this bench holds it over the
* corners
Ibeta vb 0 pwl(0 0 {t_en} 0 {t_en+0.1n} 5.9u {t_off} 5.9u {t_off+0.1n} 0)

* SENSE DRIVE
* Each side is driven through rsrc and terminated in rsrc to the collector rail, which stands for the Main
* collector load. The envelope is a staircase, then a step up and down.
Benv env 0 V={vcc*(time < t_s0 ? 0 : time < t_s0+n_step*t_step ? a_lo+(a_hi-a_lo)/(n_step-1)*floor((time-t_s0)/t_step) : time < t_up ? a_rest : time < t_dn ? a_jump : time < t_off ? a_rest : 0)}
Bsp srcp 0 V={vcc}+2*v(env)*sin(2*pi*f0*time)
Bsn srcn 0 V={vcc}-2*v(env)*sin(2*pi*f0*time)
Rsp srcp sp {rsrc}
Rtp sp vterm {rsrc}
Rsn srcn sn {rsrc}
Rtn sn vterm {rsrc}
Vsp sp sense_p 0
Vsn sn sense_n 0

Xdut sense_p sense_n vcc ib_ref vb en rep_a1 rep_a2 vdd 0 adaptive_bias

* AUX OUTPUT REPLICAS
* Copies of the replica inputs of the Aux path cells (one unit for Aux1, two for Aux2), with a probe on the
* replica collector and c_rep for the wire and the centre-tap loop input.
.subckt aux_replica n nx=1
Vq n c 0
XQ c b 0 0 npn13G2 Nx={nx}
XRb n b 0 rppd w=0.5u l=74u b=0 m={nx}
XRp n 0 0 rppd w=0.5u l=325u b=0 m={nx}
Cw n 0 {nx*c_rep}
.ends

Vo1 rep_a1 r1 0
Xr1 r1 aux_replica nx=1
Vo2 rep_a2 r2 0
Xr2 r2 aux_replica nx=2

.control
save time v(env) v(sense_p) v(sense_n) v(rep_a1) v(rep_a2) i(vsp) i(vdd) i(vcc) i(ven)
save i(vo1) i(vo2) v.xr1.vq#branch v.xr2.vq#branch v(xdut.dp)
tran $&t_res $&t_end 0 $&t_res
linearize v(sense_p) v(rep_a1) i(vsp) i(vdd) i(vcc) i(ven) i(vo1) i(vo2) v.xr1.vq#branch v.xr2.vq#branch v(xdut.dp)
let q1v = v.xr1.vq#branch
let q2v = v.xr2.vq#branch

* IDLE: QUIESCENT CURRENT AND FLOOR
* Window averages are taken on the uniform grid by index.
let ia = floor(t_q0/t_res)
let ib = floor(t_q1/t_res)-1
let idd_q = mean(i(vdd)[ia,ib])
let o1_q = mean(i(vo1)[ia,ib])
let o2_q = mean(i(vo2)[ia,ib])
let q1_q = mean(q1v[ia,ib])
let q2_q = mean(q2v[ia,ib])

* STAIRCASE, LAST HALF OF EACH STEP
let amp = vector(n_step)
let o1 = vector(n_step)
let o2 = vector(n_step)
let q1 = vector(n_step)
let q2 = vector(n_step)
let drift = vector(n_step)
let k = 0
while k < n_step
  let ia = floor((t_s0+(k+0.5)*t_step)/t_res)
  let im = floor((t_s0+(k+0.75)*t_step)/t_res)
  let ib = floor((t_s0+(k+1)*t_step)/t_res)-1
  let amp[k] = (vecmax(v(sense_p)[ia,ib])-vecmin(v(sense_p)[ia,ib]))/2
  let o1[k] = mean(i(vo1)[ia,ib])
  let o2[k] = mean(i(vo2)[ia,ib])
  let q1[k] = mean(q1v[ia,ib])
  let q2[k] = mean(q2v[ia,ib])
  let drift[k] = abs(mean(i(vo1)[im,ib])-mean(i(vo1)[ia,im]))
  let k = k+1
end
let last = n_step-1
let o1_fs = o1[last]
let o2_fs = o2[last]
let q1_fs = q1[last]
let q2_fs = q2[last]

* TURN-ON: AUX1 REPLICA CURRENT AT 10% OF FULL SCALE
let level = 0.1*q1_fs
let a_on = 0
let k = 1
while k < n_step
  if a_on = 0
    if q1[k] >= level
      let a_on = amp[k-1]+(amp[k]-amp[k-1])*(level-q1[k-1])/(q1[k]-q1[k-1])
    end
  end
  let k = k+1
end
let turn_on_v = a_on
let turn_on_vcc = a_on/vcc
let turn_on_db = 20*log10(a_on/vcc)
echo "turn_on_v = $&turn_on_v"
echo "turn_on_vcc = $&turn_on_vcc"
echo "turn_on_db = $&turn_on_db"

* AMPLITUDE AT 90% OF FULL SCALE
let level = 0.9*q1_fs
let a_top = 0
let k = 1
while k < n_step
  if a_top = 0
    if q1[k] >= level
      let a_top = amp[k-1]+(amp[k]-amp[k-1])*(level-q1[k-1])/(q1[k]-q1[k-1])
    end
  end
  let k = k+1
end
let full_vcc = a_top/vcc
let ramp_db = 20*log10(a_top/a_on)
echo "full_vcc = $&full_vcc"
echo "ramp_db = $&ramp_db"

* FULL SCALE AND FLOOR
let i_fs_a1_ua = o1_fs*1e6
let i_fs_a2_ua = o2_fs*1e6
let fs_change_pct = 100*abs(o1[last]-o1[last-1])/o1_fs
let floor_a1_pct = 100*o1_q/o1_fs
let floor_a2_pct = 100*o2_q/o2_fs
let floor_q1_pct = 100*q1_q/q1_fs
let floor_q2_pct = 100*q2_q/q2_fs
echo "i_fs_a1_ua = $&i_fs_a1_ua"
echo "i_fs_a2_ua = $&i_fs_a2_ua"
echo "fs_change_pct = $&fs_change_pct"
echo "floor_a1_pct = $&floor_a1_pct"
echo "floor_a2_pct = $&floor_a2_pct"
echo "floor_q1_pct = $&floor_q1_pct"
echo "floor_q2_pct = $&floor_q2_pct"

* AUX2 OVER TWICE AUX1, FROM THE TURN-ON STEP UP
let ratio_dev = 0
let ratio_on = 0
let k = 0
while k < n_step
  if q1[k] >= 0.1*q1_fs
    let r = o2[k]/(2*o1[k])
    if abs(r-1) > ratio_dev
      let ratio_dev = abs(r-1)
    end
    if ratio_on = 0
      let ratio_on = r
    end
  end
  let k = k+1
end
let ratio_dev_pct = 100*ratio_dev
let ratio_fs = o2_fs/(2*o1_fs)
echo "ratio_on = $&ratio_on"
echo "ratio_fs = $&ratio_fs"
echo "ratio_dev_pct = $&ratio_dev_pct"

* SETTLING OF THE STAIRCASE
let step_drift_pct = 100*vecmax(drift)/o1_fs
echo "step_drift_pct = $&step_drift_pct"

* ENVELOPE STEP
let ia = floor((t_up-1e-9)/t_res)
let ib = floor(t_up/t_res)-1
let v_low = mean(v(rep_a1)[ia,ib])
let ia = floor((t_dn-1e-9)/t_res)
let ib = floor(t_dn/t_res)-1
let v_high = mean(v(rep_a1)[ia,ib])
let o1_high = mean(i(vo1)[ia,ib])
let v10 = v_low+0.1*(v_high-v_low)
let v90 = v_low+0.9*(v_high-v_low)
meas tran t10 when v(rep_a1)=$&v10 rise=1 from=$&t_up to=$&t_dn
meas tran t90 when v(rep_a1)=$&v90 rise=1 from=$&t_up to=$&t_dn
let rise_ns = (t90-t10)*1e9
let delay90_ns = (t90-t_up)*1e9
let step_mv = (v_high-v_low)*1e3
echo "rise_ns = $&rise_ns"
echo "delay90_ns = $&delay90_ns"
echo "step_mv = $&step_mv"
let o1_err = abs(i(vo1)-o1_high)
let o1_band = 0.02*o1_high
meas tran t_set when o1_err=$&o1_band cross=last from=$&t_up to=$&t_dn
let settle_ns = (t_set-t_up)*1e9
echo "settle_ns = $&settle_ns"
meas tran t_fall when v(rep_a1)=$&v10 fall=1 from=$&t_dn to=$&t_off
let fall_ns = (t_fall-t_dn)*1e9
echo "fall_ns = $&fall_ns"

* REPLICA CURRENT AROUND THE ENVELOPE STEP
* The same step read on the replica collector current, which the Aux pair copies: 90% of its settled value
* after the rise, and 10% of it and 1% of full scale after the release.
let ia = floor((t_dn-1e-9)/t_res)
let ib = floor(t_dn/t_res)-1
let q1_high = mean(q1v[ia,ib])
let q1_90 = 0.9*q1_high
let q1_10 = 0.1*q1_high
let q1_1 = 0.01*q1_fs
meas tran tq_rise when q1v=$&q1_90 rise=1 from=$&t_up to=$&t_dn
meas tran tq_fall when q1v=$&q1_10 fall=1 from=$&t_dn to=$&t_off
meas tran tq_floor when q1v=$&q1_1 fall=1 from=$&t_dn to=$&t_off
let q_rise90_ns = (tq_rise-t_up)*1e9
let q_fall10_ns = (tq_fall-t_dn)*1e9
let q_fall1_ns = (tq_floor-t_dn)*1e9
let q_step_pct = 100*q1_high/q1_fs
echo "q_step_pct = $&q_step_pct"
echo "q_rise90_ns = $&q_rise90_ns"
echo "q_fall10_ns = $&q_fall10_ns"
echo "q_fall1_ns = $&q_fall1_ns"

* LOAD ON THE MAIN COLLECTORS AND DIVIDER RATIO, FIRST STEP
let ia = floor((t_s0+0.5*t_step)/t_res)
let ib = floor((t_s0+t_step)/t_res)-1
let load_pp = vecmax(i(vsp)[ia,ib])-vecmin(i(vsp)[ia,ib])
let dp_pp = vecmax(v(xdut.dp)[ia,ib])-vecmin(v(xdut.dp)[ia,ib])
let c_load_ff = 1e15*load_pp/(2*pi*f0*2*amp[0])
let divider = dp_pp/(2*amp[0])
echo "c_load_ff = $&c_load_ff"
echo "divider = $&divider"

* SUPPLY CURRENTS
let idd_q_ua = -idd_q*1e6
echo "idd_q_ua = $&idd_q_ua"
let ia = floor(t_x0/t_res)
let ib = floor(t_end/t_res)-1
let i_off_ua = (abs(mean(i(vdd)[ia,ib]))+abs(mean(i(vcc)[ia,ib]))+abs(mean(i(ven)[ia,ib])))*1e6
let out_off_na = (abs(mean(i(vo1)[ia,ib]))+abs(mean(i(vo2)[ia,ib])))*1e9
echo "i_off_ua = $&i_off_ua"
echo "out_off_na = $&out_off_na"
.endc
