base_feed block bench: centre-tap load steps and replica steps with the output pairs as load
.include ../../spice/passives.spice
.include ../../spice/interstage.spice
.include ../../spice/stage.spice

* Fixture 0 is Main at its 100 uA replica current with 300 fF, Aux1 and Aux2 at the top-level 100 fF a half. The Aux
* replicas (fixtures 1 and 2) are driven from a voltage that steps from 250 mV under Main's replica (off) to Main's own,
* then 20 mV higher for the small-signal step. The load steps stand for the rise of the rectified base current at the
* top of the power sweep (about 150 uA for a 1x pair, twice that for 2x). Each vdd rail feeds one base_feed alone.
.param cct_main=300f cct_aux=100f
.param iload_1x=150u iload_2x=300u
.param t_rep_up=1n t_small=3n t_load=5n t_load_off=8n t_rep_down=11n t_stop=15n
.param t_edge=20p t_load_edge=100p
.param rep_drop=0.25 rep_small=0.02
.csparam t_rep_up={t_rep_up} t_small={t_small} t_load={t_load} t_load_off={t_load_off} t_rep_down={t_rep_down} t_stop={t_stop}

* SUPPLIES
Vcc vcc 0 {vcc}
Vddm vddm 0 {vdd}
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 100

* MAIN
Ibm 0 ibm 100u
Irm 0 repm 100u
Rsm rfm 0 50
Xm rfm dcm ctm bpm bnm vcc vcc ibm repm vddm en 0 stage_1x cct={cct_main}
Xim dcm vcc bpm bnm ctm interstage_1x
Ilm ctm 0 pwl(0 0 {t_load} 0 {t_load+t_load_edge} {iload_1x} {t_load_off} {iload_1x} {t_load_off+t_load_edge} 0)

* AUX1
Vstep step 0 pwl(0 0 {t_rep_up} 0 {t_rep_up+t_edge} 1 {t_rep_down} 1 {t_rep_down+t_edge} 0)
Vsmall small 0 pwl(0 0 {t_small} 0 {t_small+t_edge} 1)
Brep1 rep1s 0 v=v(repm) - rep_drop*(1 - v(step)) + rep_small*v(small)
Rrep1 rep1s rep1 100
Ib1 0 ib1 20u
Rs1 rf1 0 50
X1 rf1 dc1 ct1 bp1 bn1 vcc vcc ib1 rep1 vdd1 en 0 stage_1x cct={cct_aux}
Xi1 dc1 vcc bp1 bn1 ct1 interstage_1x
Il1 ct1 0 pwl(0 0 {t_load} 0 {t_load+t_load_edge} {iload_1x} {t_load_off} {iload_1x} {t_load_off+t_load_edge} 0)

* AUX2
Brep2 rep2s 0 v=v(repm) - rep_drop*(1 - v(step)) + rep_small*v(small)
Rrep2 rep2s rep2 50
Ib2 0 ib2 40u
Rs2 rf2 0 25
X2 rf2 dc2 ct2 bp2 bn2 vcc vcc ib2 rep2 vdd2 en 0 stage_2x cct={cct_aux}
Xi2 dc2 vcc bp2 bn2 ct2 interstage_2x
Il2 ct2 0 pwl(0 0 {t_load} 0 {t_load+t_load_edge} {iload_2x} {t_load_off} {iload_2x} {t_load_off+t_load_edge} 0)

.control
save repm rep1 rep2 ctm ct1 ct2 bpm bp1 bp2 vddm#branch vdd1#branch vdd2#branch
tran 1p $&t_stop 0 1p
linearize
let dt = time[1] - time[0]

foreach fx 0 1 2
  if $fx = 0
    let vrep = repm
    let vct = ctm
    let idd = -vddm#branch
  end
  if $fx = 1
    let vrep = rep1
    let vct = ct1
    let idd = -vdd1#branch
  end
  if $fx = 2
    let vrep = rep2
    let vct = ct2
    let idd = -vdd2#branch
  end

  * quiescent, replica off for Aux, and on before the load step
  let i_off = floor((t_rep_up - 0.05n)/dt)
  let i_small = floor((t_small - 0.05n)/dt)
  let i_on = floor((t_load - 0.05n)/dt)
  let i_loaded = floor((t_load_off - 0.05n)/dt)
  let i_end = floor((t_rep_down - 0.05n)/dt)
  let offset_mv = (vct[i_on] - vrep[i_on])*1e3
  let idd_ua = idd[i_on]*1e6
  let idd_loaded_ua = idd[i_loaded]*1e6

  * load step, settled and worst sag
  let sag_mv = (vct[i_on] - vct[i_loaded])*1e3
  let i0 = floor(t_load/dt)
  let worst_mv = (vct[i_on] - vecmin(vct[i0,i_loaded]))*1e3
  let i1 = floor(t_load_off/dt)
  let peak_mv = (vecmax(vct[i1,i_end]) - vct[i_end])*1e3

  * replica step up, 10 to 90% from the start of the edge, and overshoot
  let lo = vct[i_off]
  let hi = vct[i_small]
  let span = hi - lo
  let j0 = floor(t_rep_up/dt)
  let j1 = i_small
  let seg = vct[j0,j1]
  let tseg = time[j0,j1]
  let up = tseg*(seg lt lo + 0.9*span)
  let t90 = vecmax(up)
  let dn = tseg*(seg lt lo + 0.1*span)
  let t10 = vecmax(dn)
  let rise_ns = (t90 - t10)*1e9
  let delay_ns = (t90 - t_rep_up)*1e9
  let over_pct = (vecmax(seg) - hi)/span*100

  * small replica step, 10 to 90% and overshoot
  let s0 = floor(t_small/dt)
  let sseg = vct[s0,i_on]
  let stime = time[s0,i_on]
  let slo = vct[i_small]
  let sspan = vct[i_on] - slo
  let s90 = vecmax(stime*(sseg lt slo + 0.9*sspan))
  let s10 = vecmax(stime*(sseg lt slo + 0.1*sspan))
  let small_rise_ns = (s90 - s10)*1e9
  let small_over_pct = (vecmax(sseg) - vct[i_on])/sspan*100

  * replica step down
  let k0 = floor(t_rep_down/dt)
  let k1 = length(time) - 1
  let seg = vct[k0,k1]
  let tseg = time[k0,k1]
  let lo2 = vct[k1]
  let span2 = vct[i_end] - lo2
  let down = tseg*(seg gt lo2 + 0.1*span2)
  let t10d = vecmax(down)
  let down = tseg*(seg gt lo2 + 0.9*span2)
  let t90d = vecmax(down)
  let fall_ns = (t10d - t90d)*1e9
  let under_pct = (lo2 - vecmin(seg))/span2*100

  echo "ct_offset_mv_$fx = $&offset_mv"
  echo "idd_ua_$fx = $&idd_ua"
  echo "idd_loaded_ua_$fx = $&idd_loaded_ua"
  echo "sag_mv_$fx = $&sag_mv"
  echo "sag_worst_mv_$fx = $&worst_mv"
  echo "release_peak_mv_$fx = $&peak_mv"
  if $fx > 0
    echo "rise_ns_$fx = $&rise_ns"
    echo "delay90_ns_$fx = $&delay_ns"
    echo "overshoot_pct_$fx = $&over_pct"
    echo "small_rise_ns_$fx = $&small_rise_ns"
    echo "small_overshoot_pct_$fx = $&small_over_pct"
    echo "fall_ns_$fx = $&fall_ns"
    echo "undershoot_pct_$fx = $&under_pct"
    let span_mv = span*1e3
    echo "ct_span_mv_$fx = $&span_mv"
  end
end
.endc
.end
