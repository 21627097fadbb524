path_1x and path_2x at 28 GHz with interstage balun and TL1 load
.include ../../spice/interstage.spice

.param f0=28e9
.param cout1=99f cout2=198f
.param ibias1=100u ibias2=200u

* SUPPLY
Vcc1 vcc1 0 {vcc}
Vcc2 vcc2 0 {vcc}

* BIAS, on at 0.1 ns
Ibd1 0 ibd1 PWL(0 0 100p 0 200p {ibias1})
Ibo1 0 ibo1 PWL(0 0 100p 0 200p {ibias1})
Ibd2 0 ibd2 PWL(0 0 100p 0 200p {ibias2})
Ibo2 0 ibo2 PWL(0 0 100p 0 200p {ibias2})

* DRIVE
* Available power steps in dBm, 0.05 ns ramps. The 25 ohm source of path_2x gets twice the power.
Vamp amp 0 PWL(0 0.0200 16n 0.0200
+ 16.05n 0.0399 17.20n 0.0399  17.25n 0.0632 18.40n 0.0632  18.45n 0.0893 19.60n 0.0893
+ 19.65n 0.1125 20.80n 0.1125  20.85n 0.1416 22.00n 0.1416  22.05n 0.1589 23.20n 0.1589
+ 23.25n 0.1783 24.40n 0.1783  24.45n 0.2000 25.60n 0.2000  25.65n 0.2244 26.80n 0.2244
+ 26.85n 0.2518 28.00n 0.2518  28.05n 0.2825 29.20n 0.2825  29.25n 0.3170 30.40n 0.3170
+ 30.45n 0.3557 31.60n 0.3557  31.65n 0.3991 32.80n 0.3991  32.85n 0.4477 34.00n 0.4477
+ 34.05n 0.5024 35.20n 0.5024)
Vrf rfon 0 1
Bsrc src 0 V=v(amp)*v(rfon)*sin(2*pi*f0*time)

* PATH_1X
Rs1 src s1 50
* splitter port winding stand-in, Q = 12
Lsp1 s1 sp1 0.166n
Rsp1 sp1 0 2.43
Vin1 s1 rf1 0
Xp1 rf1 dc1 ct1 bp1 bn1 cp1 cn1 ibd1 ibo1 0 path_1x
Xi1 dc1 vcc1 bp1 bn1 ct1 interstage_1x
C1p cp1 0 {113.7f-cout1}
C1n cn1 0 {113.7f-cout1}
L1p cp1 m1p 0.284n
L1n cn1 m1n 0.284n
R1p m1p a1p 4.164
R1n m1n a1n 4.164
C2p a1p 0 113.7f
C2n a1n 0 113.7f
Lk1p vcc1 a1p 100n
Lk1n vcc1 a1n 100n
Rl1p a1p g1p 50
Rl1n a1n g1n 50
Cg1p g1p 0 100p
Cg1n g1n 0 100p

* PATH_2X
Rs2 src s2 25
Lsp2 s2 sp2 0.083n
Rsp2 sp2 0 1.215
Vin2 s2 rf2 0
Xp2 rf2 dc2 ct2 bp2 bn2 cp2 cn2 ibd2 ibo2 0 path_2x
Xi2 dc2 vcc2 bp2 bn2 ct2 interstage_2x
C3p cp2 0 {227.4f-cout2}
C3n cn2 0 {227.4f-cout2}
L3p cp2 m2p 0.142n
L3n cn2 m2n 0.142n
R3p m2p a2p 2.082
R3n m2n a2n 2.082
C4p a2p 0 227.4f
C4n a2n 0 227.4f
Lk2p vcc2 a2p 100n
Lk2n vcc2 a2n 100n
Rl2p a2p g2p 25
Rl2n a2n g2n 25
Cg2p g2p 0 200p
Cg2n g2n 0 200p

* FUNDAMENTAL MIXERS
Boc1 oc1 0 V=(v(a1p)-v(a1n))*cos(2*pi*f0*time)
Bos1 os1 0 V=(v(a1p)-v(a1n))*sin(2*pi*f0*time)
Bvc1 vc1 0 V=v(rf1)*cos(2*pi*f0*time)
Bvs1 vs1 0 V=v(rf1)*sin(2*pi*f0*time)
Bic1 ic1 0 V=i(vin1)*cos(2*pi*f0*time)
Bis1 is1 0 V=i(vin1)*sin(2*pi*f0*time)
Boc2 oc2 0 V=(v(a2p)-v(a2n))*cos(2*pi*f0*time)
Bos2 os2 0 V=(v(a2p)-v(a2n))*sin(2*pi*f0*time)
Bvc2 vc2 0 V=v(rf2)*cos(2*pi*f0*time)
Bvs2 vs2 0 V=v(rf2)*sin(2*pi*f0*time)
Bic2 ic2 0 V=i(vin2)*cos(2*pi*f0*time)
Bis2 is2 0 V=i(vin2)*sin(2*pi*f0*time)

.control
* quiescent current with the drive off, after the thermal settling
alter vrf dc=0
save i(vcc1) i(vcc2)
tran 4p 30n 0 4p
linearize vcc1#branch vcc2#branch
let icc1 = -mean(vcc1#branch[6250,7499])*1e3
let icc2 = -mean(vcc2#branch[6250,7499])*1e3
set icc1 = $&icc1
set icc2 = $&icc2
reset
save oc1 os1 vc1 vs1 ic1 is1 oc2 os2 vc2 vs2 ic2 is2 cp1 cn1 dc1 cp2 cn2 dc2
tran 1p 35.2n 0 1p
linearize oc1 os1 vc1 vs1 ic1 is1 oc2 os2 vc2 vs2 ic2 is2 cp1 cn1 dc1 cp2 cn2 dc2
let dt = 1e-12
let tper = 1/28e9
compose pin values 24 20 17 15 13 12 11 10 9 8 7 6 5 4 3 2
let pin = -pin
let n = length(pin)
foreach c 1 2
  if $c = 1
    let rload = 100
    let dpin = 0
    let cout = 99
    let oc = oc1
    let os = os1
    let vcv = vc1
    let vsv = vs1
    let icv = ic1
    let isv = is1
    let vcp = cp1
    let vcn = cn1
    let vdr = dc1
  else
    let rload = 50
    let dpin = 3.0103
    let cout = 198
    let oc = oc2
    let os = os2
    let vcv = vc2
    let vsv = vs2
    let icv = ic2
    let isv = is2
    let vcp = cp2
    let vcn = cn2
    let vdr = dc2
  end

  * quiescent current and small-signal gain at the end of the bias window
  let i0 = 15500
  let i1 = 15999
  let aref = 2*sqrt(mean(oc[i0,i1])^2 + mean(os[i0,i1])^2)
  let pref = 10*log10(aref^2/(2*rload)/1e-3)
  let gref = pref + 30 - dpin

  * input impedance from the same window
  let vre = mean(vcv[i0,i1])
  let vim = -mean(vsv[i0,i1])
  let ire = mean(icv[i0,i1])
  let iim = -mean(isv[i0,i1])
  let den = ire^2 + iim^2
  let zre = (vre*ire + vim*iim)/den
  let zim = (vim*ire - vre*iim)/den

  * bias settling in two-period windows
  let tb = 0.1e-9
  let tlast = 0.1e-9
  while tb < 15.4e-9
    let te = tb + 2*tper
    let i0 = floor(tb/dt + 0.5)
    let i1 = floor(te/dt + 0.5) - 1
    let aw = 2*sqrt(mean(oc[i0,i1])^2 + mean(os[i0,i1])^2) + 1e-9
    if abs(20*log10(aw/aref)) > 0.5
      let tlast = te
    end
    let tb = te
  end
  let settle = (tlast - 0.1e-9)*1e9

  * compression sweep, last 0.5 ns of each step
  let pout = pin*0
  let gain = pin*0
  let k = 0
  while k < n
    let i1 = 17199 + 1200*k
    let i0 = i1 - 499
    let a = 2*sqrt(mean(oc[i0,i1])^2 + mean(os[i0,i1])^2)
    let pout[k] = 10*log10(a^2/(2*rload)/1e-3)
    let gain[k] = pout[k] - pin[k] - dpin
    let k = k + 1
  end
  let p1db = pout[n-1]
  let kf = n - 1
  let found = 0
  let k = 1
  while k < n
    if found = 0
      if gain[k] < gref - 1
        let frac = (gain[k-1] - gref + 1)/(gain[k-1] - gain[k])
        let p1db = pout[k-1] + frac*(pout[k] - pout[k-1])
        let kf = k
        let found = 1
      end
    end
    let k = k + 1
  end
  let vpk = vecmax(vcp)
  let vpk = (vpk + vecmax(vcn) + abs(vpk - vecmax(vcn)))/2
  let vpk = (vpk + vecmax(vdr) + abs(vpk - vecmax(vdr)))/2

  * collector peak in the step that passes the 1 dB point
  let i1 = 17199 + 1200*kf
  let i0 = i1 - 1100
  let m1 = vecmax(vcp[i0,i1])
  let m2 = vecmax(vcn[i0,i1])
  let m3 = vecmax(vdr[i0,i1])
  let vp1 = (m1 + m2 + abs(m1 - m2))/2
  let vp1 = (vp1 + m3 + abs(vp1 - m3))/2
  if $c = 1
    echo "cout_ff = $&cout"
    echo "gain_db = $&gref"
    echo "p1db_dbm = $&p1db"
    echo "icc_ma = $icc1"
    echo "vce_peak_v = $&vpk"
    echo "vce_p1db_v = $&vp1"
    echo "zin_re = $&zre"
    echo "zin_im = $&zim"
    echo "settle_ns = $&settle"
  else
    echo "cout_2x_ff = $&cout"
    echo "gain_2x_db = $&gref"
    echo "p1db_2x_dbm = $&p1db"
    echo "icc_2x_ma = $icc2"
    echo "vce_peak_2x_v = $&vpk"
    echo "vce_p1db_2x_v = $&vp1"
    echo "zin_2x_re = $&zre"
    echo "zin_2x_im = $&zim"
    echo "settle_2x_ns = $&settle"
  end
end
.endc
.end
