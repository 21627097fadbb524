adaptive_bias block bench
* Xdut drives replica loads as in the Aux paths. Xhold has its outputs held at 0.75 V and reads the
* 5% point on a slow ramp up and down, because a 1 pF replica with its 100k pull-down takes about
* 100 ns to settle at 5 uA.

.param en_off=85.0n

* SUPPLIES AND ENABLE
Vdd vdd 0 {vdd}
Vddh vddh 0 {vdd}
Ven en 0 pwl(0 0 0.2n 0 0.3n {vdd} {en_off} {vdd} {en_off+0.1n} 0)
Iref 0 ib_ref pwl(0 0 0.2n 0 0.3n 10u {en_off} 10u {en_off+0.1n} 0)
Irefh 0 ib_refh pwl(0 0 0.2n 0 0.3n 10u)

* 28 GHZ SENSE DRIVE, AMPLITUDE AT THE NODE IN VOLTS PEAK
Vamp amp 0 pwl(0 0 30.0n 0 30.05n 0.02 35.00n 0.02 35.05n 0.04 40.00n 0.04 40.05n 0.06 45.00n 0.06 45.05n 0.08 50.00n 0.08 50.05n 0.1 55.00n 0.1 55.05n 0.14 60.00n 0.14 60.05n 0.2 65.00n 0.2 65.05n 0.3 70.00n 0.3 70.05n 0 75.00n 0 75.02n 0.2 80.00n 0.2 80.02n 0 85.00n 0)
Brf src 0 V=2*v(amp)*sin(2*pi*28e9*time)
Rs src rf_sense 50
Rt rf_sense 0 50
Vamph amph 0 pwl(0 0 30.0n 0.04 55.0n 0.1 80.0n 0.04)
Brfh srch 0 V=2*v(amph)*sin(2*pi*28e9*time)
Rsh srch rf_senseh 50
Rth rf_senseh 0 50

Xdut rf_sense ib_ref en a1d a1o a2d a2o vdd 0 adaptive_bias
Xhold rf_senseh ib_refh vddh h1d h1o h2d h2o vddh 0 adaptive_bias

* REPLICA LOADS
Vm1d a1d r1d 0
XQ1d r1d r1d 0 0 npn13G2 Nx=1
XC1d r1d 0 cap_cmim w=25.8u l=25.8u m=1
XR1d r1d 0 0 rppd w=0.5u l=190u b=0 m=1
Vm1o a1o r1o 0
XQ1o r1o r1o 0 0 npn13G2 Nx=1
XC1o r1o 0 cap_cmim w=25.8u l=25.8u m=1
XR1o r1o 0 0 rppd w=0.5u l=190u b=0 m=1
Vm2d a2d r2d 0
XQ2d r2d r2d 0 0 npn13G2 Nx=2
XC2d r2d 0 cap_cmim w=25.8u l=25.8u m=1
XR2d r2d 0 0 rppd w=0.5u l=190u b=0 m=1
Vm2o a2o r2o 0
XQ2o r2o r2o 0 0 npn13G2 Nx=2
XC2o r2o 0 cap_cmim w=25.8u l=25.8u m=1
XR2o r2o 0 0 rppd w=0.5u l=190u b=0 m=1

* HELD OUTPUTS
Vh1d h1d 0 0.75
Vh1o h1o 0 0.75
Vh2d h2d 0 0.75
Vh2o h2o 0 0.75

.control
save v(amp) i(vdd) i(ven) i(vm1d) i(vm1o) i(vm2d) i(vm2o) i(vh1o)
tran 3p 100.0n 0 3p

* CURRENT TABLE
meas tran a1d_0 avg i(vm1d) from=26.00n to=30.00n
meas tran a1o_0 avg i(vm1o) from=26.00n to=30.00n
meas tran a2d_0 avg i(vm2d) from=26.00n to=30.00n
meas tran a2o_0 avg i(vm2o) from=26.00n to=30.00n
meas tran a1d_20 avg i(vm1d) from=33.50n to=35.00n
meas tran a1o_20 avg i(vm1o) from=33.50n to=35.00n
meas tran a2d_20 avg i(vm2d) from=33.50n to=35.00n
meas tran a2o_20 avg i(vm2o) from=33.50n to=35.00n
meas tran a1d_40 avg i(vm1d) from=38.50n to=40.00n
meas tran a1o_40 avg i(vm1o) from=38.50n to=40.00n
meas tran a2d_40 avg i(vm2d) from=38.50n to=40.00n
meas tran a2o_40 avg i(vm2o) from=38.50n to=40.00n
meas tran a1d_60 avg i(vm1d) from=43.50n to=45.00n
meas tran a1o_60 avg i(vm1o) from=43.50n to=45.00n
meas tran a2d_60 avg i(vm2d) from=43.50n to=45.00n
meas tran a2o_60 avg i(vm2o) from=43.50n to=45.00n
meas tran a1d_80 avg i(vm1d) from=48.50n to=50.00n
meas tran a1o_80 avg i(vm1o) from=48.50n to=50.00n
meas tran a2d_80 avg i(vm2d) from=48.50n to=50.00n
meas tran a2o_80 avg i(vm2o) from=48.50n to=50.00n
meas tran a1d_100 avg i(vm1d) from=53.50n to=55.00n
meas tran a1o_100 avg i(vm1o) from=53.50n to=55.00n
meas tran a2d_100 avg i(vm2d) from=53.50n to=55.00n
meas tran a2o_100 avg i(vm2o) from=53.50n to=55.00n
meas tran a1d_140 avg i(vm1d) from=58.50n to=60.00n
meas tran a1o_140 avg i(vm1o) from=58.50n to=60.00n
meas tran a2d_140 avg i(vm2d) from=58.50n to=60.00n
meas tran a2o_140 avg i(vm2o) from=58.50n to=60.00n
meas tran a1d_200 avg i(vm1d) from=63.50n to=65.00n
meas tran a1o_200 avg i(vm1o) from=63.50n to=65.00n
meas tran a2d_200 avg i(vm2d) from=63.50n to=65.00n
meas tran a2o_200 avg i(vm2o) from=63.50n to=65.00n
meas tran a1d_300 avg i(vm1d) from=68.50n to=70.00n
meas tran a1o_300 avg i(vm1o) from=68.50n to=70.00n
meas tran a2d_300 avg i(vm2d) from=68.50n to=70.00n
meas tran a2o_300 avg i(vm2o) from=68.50n to=70.00n
let x = a1d_0*1e6
echo "i_a1d_ua_0mv = $&x"
let x = a1o_0*1e6
echo "i_a1o_ua_0mv = $&x"
let x = a2d_0*1e6
echo "i_a2d_ua_0mv = $&x"
let x = a2o_0*1e6
echo "i_a2o_ua_0mv = $&x"
let x = a1d_20*1e6
echo "i_a1d_ua_20mv = $&x"
let x = a1o_20*1e6
echo "i_a1o_ua_20mv = $&x"
let x = a2d_20*1e6
echo "i_a2d_ua_20mv = $&x"
let x = a2o_20*1e6
echo "i_a2o_ua_20mv = $&x"
let x = a1d_40*1e6
echo "i_a1d_ua_40mv = $&x"
let x = a1o_40*1e6
echo "i_a1o_ua_40mv = $&x"
let x = a2d_40*1e6
echo "i_a2d_ua_40mv = $&x"
let x = a2o_40*1e6
echo "i_a2o_ua_40mv = $&x"
let x = a1d_60*1e6
echo "i_a1d_ua_60mv = $&x"
let x = a1o_60*1e6
echo "i_a1o_ua_60mv = $&x"
let x = a2d_60*1e6
echo "i_a2d_ua_60mv = $&x"
let x = a2o_60*1e6
echo "i_a2o_ua_60mv = $&x"
let x = a1d_80*1e6
echo "i_a1d_ua_80mv = $&x"
let x = a1o_80*1e6
echo "i_a1o_ua_80mv = $&x"
let x = a2d_80*1e6
echo "i_a2d_ua_80mv = $&x"
let x = a2o_80*1e6
echo "i_a2o_ua_80mv = $&x"
let x = a1d_100*1e6
echo "i_a1d_ua_100mv = $&x"
let x = a1o_100*1e6
echo "i_a1o_ua_100mv = $&x"
let x = a2d_100*1e6
echo "i_a2d_ua_100mv = $&x"
let x = a2o_100*1e6
echo "i_a2o_ua_100mv = $&x"
let x = a1d_140*1e6
echo "i_a1d_ua_140mv = $&x"
let x = a1o_140*1e6
echo "i_a1o_ua_140mv = $&x"
let x = a2d_140*1e6
echo "i_a2d_ua_140mv = $&x"
let x = a2o_140*1e6
echo "i_a2o_ua_140mv = $&x"
let x = a1d_200*1e6
echo "i_a1d_ua_200mv = $&x"
let x = a1o_200*1e6
echo "i_a1o_ua_200mv = $&x"
let x = a2d_200*1e6
echo "i_a2d_ua_200mv = $&x"
let x = a2o_200*1e6
echo "i_a2o_ua_200mv = $&x"
let x = a1d_300*1e6
echo "i_a1d_ua_300mv = $&x"
let x = a1o_300*1e6
echo "i_a1o_ua_300mv = $&x"
let x = a2d_300*1e6
echo "i_a2d_ua_300mv = $&x"
let x = a2o_300*1e6
echo "i_a2o_ua_300mv = $&x"

* RATIO
let ratio_full = (a2d_200+a2o_200)/(a1d_200+a1o_200)
let ratio_mid = (a2d_100+a2o_100)/(a1d_100+a1o_100)
echo "ratio_full = $&ratio_full"
echo "ratio_mid = $&ratio_mid"

* TURN-ON AMPLITUDE
meas tran t_up5 when i(vh1o)=5u rise=1 from=30.0n to=55.0n
meas tran t_dn5 when i(vh1o)=5u fall=1 from=55.0n to=80.0n
let von_up = 40+(t_up5-30.0e-9)*2.4e9
let von_dn = 40+(80.0e-9-t_dn5)*2.4e9
let von_mv = (von_up+von_dn)/2
echo "von_mv = $&von_mv"
echo "von_up_mv = $&von_up"
echo "von_dn_mv = $&von_dn"

* ENVELOPE RESPONSE
meas tran a_top avg i(vm1o) from=79.00n to=80.00n
let lo = 0.1*a_top
let hi = 0.9*a_top
meas tran t_r10 when i(vm1o)=$&lo rise=1 from=75.00n to=80.00n
meas tran t_r90 when i(vm1o)=$&hi rise=1 from=75.00n to=80.00n
meas tran t_f90 when i(vm1o)=$&hi fall=1 from=80.00n to=85.00n
meas tran t_f10 when i(vm1o)=$&lo fall=1 from=80.00n to=85.00n
let t_rise_ns = (t_r90-t_r10)*1e9
let t_fall_ns = (t_f10-t_f90)*1e9
let t_on_ns = (t_r90-75.00e-9)*1e9
let t_off_ns = (t_f10-80.00e-9)*1e9
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "t_on_ns = $&t_on_ns"
echo "t_off_ns = $&t_off_ns"

* SUPPLY CURRENTS
meas tran i_vdd_idle avg i(vdd) from=26n to=30n
let idd_ua = -(i_vdd_idle+a1d_0+a1o_0+a2d_0+a2o_0)*1e6
echo "idd_ua = $&idd_ua"
meas tran i_vdd_off avg i(vdd) from=96.0n to=100.0n
meas tran i_en_off avg i(ven) from=96.0n to=100.0n
let ioff_ua = (abs(i_vdd_off)+abs(i_en_off))*1e6
echo "ioff_ua = $&ioff_ua"
.endc
