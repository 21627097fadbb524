stage_1x and stage_2x at 28 GHz: collector admittance, centre-tap feed and compression
.include ../../spice/passives.spice
.include ../../spice/interstage.spice
.include ../../spice/stage.spice

* OPERATING POINTS
* Main: driver class A at 100 uA, pair replica at 100 uA. Aux drivers class AB at 20 uA (1x) and 40 uA (2x).
* Aux pairs held below conduction by the adaptive-bias floor (5 uA, 10 uA), or at Main density when on.
.param f0=28e9
.param ib_main=100u ib_aux1=20u ib_aux2=40u
.param irep_on=100u irep_off1=5u irep_off2=10u
.param cdev_main=125f cdev_aux1=117f cdev_aux2=227f

* TIMING
* The run starts from the operating point with the Aux reps at their floor. At trs the Aux rep currents step
* to the Main density, tre later the drive starts: ts a level, the figures from the last tw of each level.
.param trs=1n tre=6n tb={trs+tre} ts=3n tw=0.8n tr=50p
.param tstop={tb+12*ts}
.csparam f0={f0} tb={tb} ts={ts} tw={tw} trs={trs} tre={tre} tstop={tstop} ira2x_on={2*irep_on-irep_off2}

* DRIVE
* Available power of a 50 ohm source, in dBm, one level a step; the 25 ohm source of the 2x stage gets 3 dB more.
.func vpk(p) {sqrt(0.4*exp(0.2302585*p))}
.param p0=-24 p1=-18 p2=-15 p3=-13 p4=-11 p5=-9 p6=-7 p7=-5 p8=-3 p9=-1 p10=0 p11=1
.csparam p0={p0} p1={p1} p2={p2} p3={p3} p4={p4} p5={p5} p6={p6} p7={p7} p8={p8} p9={p9} p10={p10} p11={p11}
Vamp amp 0 PWL(0 0 {tb} 0 {tb+tr} {vpk(p0)} {tb+1*ts} {vpk(p0)} {tb+1*ts+tr} {vpk(p1)} {tb+2*ts} {vpk(p1)}
+ {tb+2*ts+tr} {vpk(p2)} {tb+3*ts} {vpk(p2)} {tb+3*ts+tr} {vpk(p3)} {tb+4*ts} {vpk(p3)}
+ {tb+4*ts+tr} {vpk(p4)} {tb+5*ts} {vpk(p4)} {tb+5*ts+tr} {vpk(p5)} {tb+6*ts} {vpk(p5)}
+ {tb+6*ts+tr} {vpk(p6)} {tb+7*ts} {vpk(p6)} {tb+7*ts+tr} {vpk(p7)} {tb+8*ts} {vpk(p7)}
+ {tb+8*ts+tr} {vpk(p8)} {tb+9*ts} {vpk(p8)} {tb+9*ts+tr} {vpk(p9)} {tb+10*ts} {vpk(p9)}
+ {tb+10*ts+tr} {vpk(p10)} {tb+11*ts} {vpk(p10)} {tb+11*ts+tr} {vpk(p11)} {tb+12*ts} {vpk(p11)})
Bsrc src 0 V=v(amp)*sin(2*pi*f0*time)

* SUPPLIES, one pair of rails for each fixture so that its currents can be read
Vccm vccm 0 {vcc}
Vcca vcca 0 {vcc}
Vccb vccb 0 {vcc}
Vddm vddm 0 {vdd}
Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
Ven en 0 {vdd}

* BIAS CURRENTS
* Ira2x lifts the Aux2 rep to Main density for the on-state admittance only.
Ibm 0 ibm {ib_main}
Irm 0 irm {irep_on}
Iba1 0 iba1 {ib_aux1}
Ira1 0 ira1 PWL(0 {irep_off1} {trs} {irep_off1} {trs+20p} {irep_on})
Iba2 0 iba2 {ib_aux2}
Ira2 0 ira2 PWL(0 {irep_off2} {trs} {irep_off2} {trs+20p} {2*irep_on})
Ira2x 0 ira2 dc 0

* COMPRESSION FIXTURES
* Each stage drives the first section of its combiner line into R_opt, collectors fed from vcc through chokes.
* The first line capacitor is reduced by the device capacitance that the top level absorbs. The extracted 1x
* core has more than the line capacitor, so a shunt inductor (Lap, Lan) takes up cabs, as the combiner's chokes do.
.param cabs=30f labs={1/(4*3.14159265*3.14159265*f0*f0*cabs)}
.subckt load_1x cp cn vcc gnd cdev=95f
XC1 cp cn gnd shunt_pair c={113.7f-cdev+cabs}
Lap cp xap {labs}
Rap xap vcc {rq(labs)}
Lan cn xan {labs}
Ran xan vcc {rq(labs)}
L1p cp m1p 0.284n
L1n cn m1n 0.284n
R1p m1p ap {rq(0.284n)}
R1n m1n an {rq(0.284n)}
XC2 ap an gnd shunt_pair c=113.7f
Lkp vcc ap 100n
Lkn vcc an 100n
Rlp ap gp 50
Rln an gn 50
Cgp gp gnd 100p
Cgn gn gnd 100p
.ends load_1x

.subckt load_2x cp cn vcc gnd cdev=190f
XC1 cp cn gnd shunt_pair c={227.4f-cdev}
L1p cp m1p 0.142n
L1n cn m1n 0.142n
R1p m1p ap {rq(0.142n)}
R1n m1n an {rq(0.142n)}
XC2 ap an gnd shunt_pair c=227.4f
Lkp vcc ap 100n
Lkn vcc an 100n
Rlp ap gp 25
Rln an gn 25
Cgp gp gnd 200p
Cgn gn gnd 200p
.ends load_2x

* Main: stage_1x, class A driver. The collector probes carry the differential drive of the admittance runs.
Rsm src sm 50
Lspm sm spm 0.166n
Rspm spm 0 2.43
Vinm sm rfm dc 0 ac 0
Xm rfm dcm ctm bpm bnm cpm cnm ibm irm vddm en 0 stage_1x
Xim dcm vccm bpm bnm ctm interstage_1x
Vxpm lpm cpm dc 0 ac 0.5
Vxnm lnm cnm dc 0 ac 0.5 180
Xlm lpm lnm vccm 0 load_1x cdev={cdev_main}

* Aux1: stage_1x, class AB driver, rep from the floor to Main density at trs
Rsa src sa 50
Lspa sa spa 0.166n
Rspa spa 0 2.43
Vina sa rfa 0
Xa rfa dca cta bpa bna cpa cna iba1 ira1 vdda en 0 stage_1x
Xia dca vcca bpa bna cta interstage_1x
Vxpa lpa cpa dc 0 ac 0.5
Vxna lna cna dc 0 ac 0.5 180
Xla lpa lna vcca 0 load_1x cdev={cdev_aux1}

* Aux2: stage_2x, class AB driver, rep from the floor to Main density at trs
Rsb src sb 25
Lspb sb spb 0.083n
Rspb spb 0 1.215
Vinb sb rfb dc 0 ac 0
Xb rfb dcb ctb bpb bnb cpb cnb iba2 ira2 vddb en 0 stage_2x
Xib dcb vccb bpb bnb ctb interstage_2x
Vxpb lpb cpb dc 0 ac 0.5
Vxnb lnb cnb dc 0 ac 0.5 180
Xlb lpb lnb vccb 0 load_2x cdev={cdev_aux2}

* FUNDAMENTAL MIXERS
Bmc mc 0 V=(v(xlm.ap)-v(xlm.an))*cos(2*pi*f0*time)
Bms ms 0 V=(v(xlm.ap)-v(xlm.an))*sin(2*pi*f0*time)
Bac ac 0 V=(v(xla.ap)-v(xla.an))*cos(2*pi*f0*time)
Bas as 0 V=(v(xla.ap)-v(xla.an))*sin(2*pi*f0*time)
Bbc bc 0 V=(v(xlb.ap)-v(xlb.an))*cos(2*pi*f0*time)
Bbs bs 0 V=(v(xlb.ap)-v(xlb.an))*sin(2*pi*f0*time)

.control
* COLLECTOR ADMITTANCE, 28 GHz, per side in differential drive: Main on, Aux floors off
op
ac lin 1 $&f0 $&f0
let w = 2*pi*f0
let ym = i(vxpm)/v(cpm)
let ya = i(vxpa)/v(cpa)
let yb = i(vxpb)/v(cpb)
let con1 = imag(ym)/w*1e15
let coff1 = imag(ya)/w*1e15
let coff2 = imag(yb)/w*1e15
echo "cout_on_1x_ff = $&con1"
echo "cout_off_1x_ff = $&coff1"
echo "cout_off_2x_ff = $&coff2"

* Aux2 lifted to Main density; input impedances with the collectors held
alter ira2x dc = $&ira2x_on
op
ac lin 1 $&f0 $&f0
let w = 2*pi*f0
let yb = i(vxpb)/v(cpb)
let con2 = imag(yb)/w*1e15
echo "cout_on_2x_ff = $&con2"
alter @vxpm[acmag] = 0
alter @vxnm[acmag] = 0
alter @vxpb[acmag] = 0
alter @vxnb[acmag] = 0
alter @vinm[acmag] = 1
alter @vinb[acmag] = 1
ac lin 1 $&f0 $&f0
let zin1 = v(rfm)/i(vinm)
let zin2 = v(rfb)/i(vinb)
let zr1 = real(zin1)
let zi1 = imag(zin1)
let zr2 = real(zin2)
let zi2 = imag(zin2)
echo "zin_1x_re = $&zr1"
echo "zin_1x_im = $&zi1"
echo "zin_2x_re = $&zr2"
echo "zin_2x_im = $&zi2"
alter ira2x dc = 0
reset

* LARGE SIGNAL
save mc ms ac as bc bs ctm cta ctb cpm cnm cpa cna cpb cnb dcm dca dcb
+ vccm#branch vcca#branch vccb#branch vddm#branch vdda#branch vddb#branch
tran 1p $&tstop 0 1p
linearize
let dt = time[1] - time[0]
let tper = 1/f0
let nwin = floor(tw*f0)
let twin = nwin*tper

* pin list and per-fixture settings
compose pin values ($&p0) ($&p1) ($&p2) ($&p3) ($&p4) ($&p5) ($&p6) ($&p7) ($&p8) ($&p9) ($&p10) ($&p11)
let nst = length(pin)

* quiescent window at the end of the bias time
let i1 = floor(tb/dt) - 1
let i0 = i1 - floor(twin/dt) + 1
let ct0m = mean(ctm[i0,i1])
let ct0a = mean(cta[i0,i1])
let ct0b = mean(ctb[i0,i1])

foreach fx 1 2 3
  if $fx = 1
    let oc = mc
    let os = ms
    let rl = 100
    let dp = 0
    let vcp = cpm
    let vcn = cnm
    let vdr = dcm
    let vct = ctm
    let ct0 = ct0m
  end
  if $fx = 2
    let oc = ac
    let os = as
    let rl = 100
    let dp = 0
    let vcp = cpa
    let vcn = cna
    let vdr = dca
    let vct = cta
    let ct0 = ct0a
  end
  if $fx = 3
    let oc = bc
    let os = bs
    let rl = 50
    let dp = 3.0103
    let vcp = cpb
    let vcn = cnb
    let vdr = dcb
    let vct = ctb
    let ct0 = ct0b
  end
  echo "* fixture $fx (1 Main, 2 Aux1, 3 Aux2): pin_dbm pout_dbm gain_db trough_v peak_v dct_mv settle_db"
  let pout = pin*0
  let gain = pin*0
  let trough = 10
  let peak = 0
  let settle = 0
  let k = 0
  while k < nst
    * last window of the step and the one before it, whole periods ending at the step end
    let i1 = floor((tb + (k+1)*ts)/dt) - 1
    let i0 = i1 - floor(twin/dt) + 1
    let j1 = i0 - 1
    let j0 = j1 - floor(twin/dt) + 1
    let a = 2*sqrt(mean(oc[i0,i1])^2 + mean(os[i0,i1])^2)
    let b = 2*sqrt(mean(oc[j0,j1])^2 + mean(os[j0,j1])^2)
    let pout[k] = 10*log10(a^2/(2*rl)/1e-3)
    let gain[k] = pout[k] - pin[k] - dp
    let ds = abs(20*log10(a/b))
    if ds > settle
      let settle = ds
    end
    let lo = vecmin(vcp[i0,i1])
    let lo2 = vecmin(vcn[i0,i1])
    if lo2 < lo
      let lo = lo2
    end
    let hi = vecmax(vcp[i0,i1])
    let hi2 = vecmax(vcn[i0,i1])
    if hi2 > hi
      let hi = hi2
    end
    let hid = vecmax(vdr[i0,i1])
    if lo < trough
      let trough = lo
    end
    if hi > peak
      let peak = hi
    end
    if hid > peak
      let peak = hid
    end
    let ctk = (mean(vct[i0,i1]) - ct0)*1e3
    let pk = pin[k] + dp
    let po = pout[k]
    let gk = gain[k]
    echo "* $fx $&pk $&po $&gk $&lo $&hi $&ctk $&ds"
    let k = k + 1
  end

  * Gain at the lowest level. The 1 dB point is taken against the highest gain of the sweep, because the
  * class-AB drivers expand first, and interpolated between steps; it stays at the top level if not reached.
  let g0 = gain[0]
  let gmax = vecmax(gain)
  let p1 = pout[nst-1]
  let found = 0
  let past = 0
  let k = 1
  while k < nst
    if gain[k-1] = gmax
      let past = 1
    end
    if found = 0
      if past = 1
        if gain[k] < gmax - 1
          let fr = (gain[k-1] - gmax + 1)/(gain[k-1] - gain[k])
          let p1 = pout[k-1] + fr*(pout[k] - pout[k-1])
          let found = 1
        end
      end
    end
    let k = k + 1
  end
  if $fx = 1
    echo "gain_main_db = $&g0"
    echo "op1db_main_dbm = $&p1"
    echo "op1db_main_reached = $&found"
    echo "trough_main_v = $&trough"
    echo "peak_main_v = $&peak"
    echo "ct_sag_mv = $&ctk"
    echo "settle_main_db = $&settle"
  end
  if $fx = 2
    echo "gain_aux1_db = $&g0"
    echo "op1db_aux1_dbm = $&p1"
    echo "op1db_aux1_reached = $&found"
    echo "trough_aux1_v = $&trough"
    echo "peak_aux1_v = $&peak"
    echo "ct_sag_aux1_mv = $&ctk"
    echo "settle_aux1_db = $&settle"
  end
  if $fx = 3
    echo "gain_aux2_db = $&g0"
    echo "op1db_aux2_dbm = $&p1"
    echo "op1db_aux2_reached = $&found"
    echo "trough_aux2_v = $&trough"
    echo "peak_aux2_v = $&peak"
    echo "ct_sag_aux2_mv = $&ctk"
    echo "settle_aux2_db = $&settle"
  end
end

* QUIESCENT CURRENTS: Aux at the floor before trs, all at Main density at the end of the bias time
let i1 = floor(tb/dt) - 1
let i0 = i1 - floor(twin/dt) + 1
let iccm = -mean(vccm#branch[i0,i1])*1e3
let icca = -mean(vcca#branch[i0,i1])*1e3
let iccb = -mean(vccb#branch[i0,i1])*1e3
let iddm = -mean(vddm#branch[i0,i1])*1e6
let idda = -mean(vdda#branch[i0,i1])*1e6
let iddb = -mean(vddb#branch[i0,i1])*1e6
let j1 = floor(trs/dt) - 1
let j0 = j1 - floor(twin/dt) + 1
let icca0 = -mean(vcca#branch[j0,j1])*1e3
let iccb0 = -mean(vccb#branch[j0,j1])*1e3
let idda0 = -mean(vdda#branch[j0,j1])*1e6
let iddb0 = -mean(vddb#branch[j0,j1])*1e6
echo "icc_aux1_off_ma = $&icca0"
echo "icc_aux2_off_ma = $&iccb0"
echo "idd_aux1_off_ua = $&idda0"
echo "idd_aux2_off_ua = $&iddb0"
echo "icc_main_ma = $&iccm"
echo "icc_aux1_ma = $&icca"
echo "icc_aux2_ma = $&iccb"
echo "idd_main_ua = $&iddm"
echo "idd_aux1_ua = $&idda"
echo "idd_aux2_ua = $&iddb"

* CENTRE-TAP STEP of Aux1 (1x) and Aux2 (2x): 10 to 90% of ct between its settled values before and after trs
let j1 = floor(trs/dt) - 1
let j0 = j1 - floor(twin/dt) + 1
let i1 = floor(tb/dt) - 1
let i0 = i1 - floor(twin/dt) + 1
foreach fx 1 2
  if $fx = 1
    let vs = cta
  end
  if $fx = 2
    let vs = ctb
  end
  let va = mean(vs[j0,j1])
  let vb = mean(vs[i0,i1])
  let v10 = va + 0.1*(vb - va)
  let v90 = va + 0.9*(vb - va)
  let t10 = 0
  let t90 = 0
  let over = va
  let k = j1
  while k < i1
    if t10 = 0
      if vs[k] > v10
        let t10 = time[k]
      end
    end
    if t90 = 0
      if vs[k] > v90
        let t90 = time[k]
      end
    end
    if vs[k] > over
      let over = vs[k]
    end
    let k = k + 1
  end
  let rise = (t90 - t10)*1e9
  let ovs = (over - vb)*1e3
  let step = (vb - va)*1e3
  if $fx = 1
    echo "ct_step_mv = $&step"
    echo "ct_rise_ns = $&rise"
    echo "ct_overshoot_mv = $&ovs"
  end
  if $fx = 2
    echo "ct_step_2x_mv = $&step"
    echo "ct_rise_2x_ns = $&rise"
    echo "ct_overshoot_2x_mv = $&ovs"
  end
end
.endc
.end
