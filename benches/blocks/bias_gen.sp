* bias_gen block bench

.param wload=0.5u lpull=192u lref=77u

* CASE 1: VDD HELD, EN PULSE
Vdd1 vdd1s 0 {vdd}
Rdd1 vdd1s vdd1 0.5
Ven1 en1s 0 pwl(0 0 1n 0 1.1n {vdd} 100n {vdd} 100.1n 0)
Ren1 en1s en1 200
X1 en1 md1 mo1 ref1 a1d1 a2d1 beta1 vdd1 0 bias_gen

* replica loads, 100 kohm pull-down and 0.5 pF each
Vmd1 md1 md1l 0
XQmd1 md1l md1l 0 0 npn13G2 Nx=1
XRmd1 md1l 0 0 rppd w={wload} l={lpull} b=0 m=1
XCmd1 md1l 0 cap_cmim w=18.3u l=18.3u m=1
Vmo1 mo1 mo1l 0
XQmo1 mo1l mo1l 0 0 npn13G2 Nx=1
XRmo1 mo1l 0 0 rppd w={wload} l={lpull} b=0 m=1
XCmo1 mo1l 0 cap_cmim w=18.3u l=18.3u m=1

Va1d1 a1d1 a1d1l 0
XQa1d1 a1d1l a1d1l 0 0 npn13G2 Nx=1
XRa1d1 a1d1l 0 0 rppd w={wload} l={lpull} b=0 m=1
Va2d1 a2d1 a2d1l 0
XQa2d1 a2d1l a2d1l 0 0 npn13G2 Nx=2
XRa2d1 a2d1l 0 0 rppd w={wload} l={lpull} b=0 m=1

* adaptive bias input stand-in, 40 kohm
Vref1 ref1 ref1l 0
XRref1 ref1l 0 0 rppd w={wload} l={lref} b=0 m=1

* threshold node of the adaptive bias stand-in: its two dividers, 10 kohm from 0.79 vcc; ib_beta sinks from it
Vbeta1 beta1 beta1l 0
Rbeta1 beta1l vth1 10k
Vth1 vth1 0 {0.79*vcc}

* CASE 2: VDD RAMP FROM ZERO, EN TIED TO VDD
Vdd2 vdd2s 0 pwl(0 0 10u {vdd})
Rdd2 vdd2s vdd2 0.5
Ren2 vdd2 en2 200
X2 en2 md2 mo2 ref2 a1d2 a2d2 beta2 vdd2 0 bias_gen
XRa1d2 a1d2 0 0 rppd w={wload} l={lpull} b=0 m=1
XRa2d2 a2d2 0 0 rppd w={wload} l={lpull} b=0 m=1
XQmd2 md2 md2 0 0 npn13G2 Nx=1
XRmd2 md2 0 0 rppd w={wload} l={lpull} b=0 m=1
XCmd2 md2 0 cap_cmim w=18.3u l=18.3u m=1
Vmo2 mo2 mo2l 0
XQmo2 mo2l mo2l 0 0 npn13G2 Nx=1
XRmo2 mo2l 0 0 rppd w={wload} l={lpull} b=0 m=1
XCmo2 mo2l 0 cap_cmim w=18.3u l=18.3u m=1
XRref2 ref2 0 0 rppd w={wload} l={lref} b=0 m=1
Rbeta2 beta2 vth2 10k
Vth2 vth2 0 {0.79*vcc}

* FIGURES IN MICROAMPS AND MILLIVOLTS
Bcore1 core1 0 v=i(Vmo1)*0.2e6
Bmd1 imd1 0 v=i(Vmd1)*1e6
Bmo1 imo1 0 v=i(Vmo1)*1e6
Bref1 iref1 0 v=i(Vref1)*1e6
Bvref1 vref1 0 v=v(ref1l)*1e3
Ba1d1 ia1d1 0 v=i(Va1d1)*1e6
Ba2d1 ia2d1 0 v=i(Va2d1)*1e6
Bbeta1 ibeta1 0 v=-i(Vbeta1)*1e6
Bdd1 idd1 0 v=-(i(Vdd1)+i(Vmd1)+i(Vmo1)+i(Vref1)+i(Va1d1)+i(Va2d1))*1e6
Boff1 ioff1 0 v=-(i(Vdd1)+i(Ven1))*1e6
Bcore2 core2 0 v=i(Vmo2)*0.2e6

.control
save v(core1) v(imd1) v(imo1) v(iref1) v(vref1) v(idd1) v(ioff1) v(ia1d1) v(ia2d1) v(ibeta1)
tran 20p 200n
meas tran icore_ua avg v(core1) from=80n to=100n
meas tran i_md_ua avg v(imd1) from=80n to=100n
meas tran i_mo_ua avg v(imo1) from=80n to=100n
meas tran i_ref_ua avg v(iref1) from=80n to=100n
meas tran i_a1d_ua avg v(ia1d1) from=80n to=100n
meas tran i_a2d_ua avg v(ia2d1) from=80n to=100n
meas tran i_beta_ua avg v(ibeta1) from=80n to=100n
meas tran v_ref_mv avg v(vref1) from=80n to=100n
meas tran idd_ua avg v(idd1) from=80n to=100n
meas tran ioff_ua avg v(ioff1) from=180n to=200n

* last time outside 10% of final, counted from the middle of the EN edge
let outside = abs(v(core1) - icore_ua) gt 0.1*icore_ua
let late = outside * (time lt 80n) * time
let t_start_ns = (vecmax(late) - 1.05n) * 1e9
echo "t_start_ns = $&t_start_ns"
let peak = vecmax(v(core1))
echo "icore_peak_ua = $&peak"
let ref_outside = abs(v(iref1) - i_ref_ua) gt 0.1*i_ref_ua
let ref_late = ref_outside * (time lt 80n) * time
let t_ref_ns = (vecmax(ref_late) - 1.05n) * 1e9
echo "t_ref_ns = $&t_ref_ns"

reset
save v(core2)
tran 1n 10.5u uic
meas tran icore_ramp_ua avg v(core2) from=10.3u to=10.5u
.endc

.end
