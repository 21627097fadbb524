adaptive_bias block bench
* Xdut steps the sense amplitude into the Aux replica loads. Xhold has its outputs held (o at 0.75 V,
* d at 0.95 V) and reads the 5% point on a slow ramp, because the replica nodes settle slowly at low
* current. The ramp rises 0.5 mV/ns, slow enough for the ramp diode at slow_cold. Xstep gets one step
* from 0 to 140 mV. Xhold and Xstep are enabled from the operating point, so their replica nodes start
* at the floor, which would take about 100 ns to charge in the transient.

.param en_off=85.0n

* SUPPLIES AND ENABLE
Vdd vdd 0 {vdd}
Vddh vddh 0 {vdd}
Vdds vdds 0 {vdd}
Ven en 0 pwl(0 0 0.2n 0 0.3n {vdd} {en_off} {vdd} {en_off+0.1n} 0)
Iref 0 ib_ref pwl(0 0 0.2n 0 0.3n 10u {en_off} 10u {en_off+0.1n} 0)
Irefh 0 ib_refh 10u
Irefs 0 ib_refs 10u

* 28 GHZ SENSE DRIVE, AMPLITUDE AT THE NODE IN VOLTS PEAK
Vamp amp 0 pwl(0 0 30.0n 0 30.05n 0.02 35.00n 0.02 35.05n 0.04 40.00n 0.04 40.05n 0.06 45.00n 0.06 45.05n 0.08 50.00n 0.08 50.05n 0.1 55.00n 0.1 55.05n 0.14 60.00n 0.14 60.05n 0.2 65.00n 0.2 65.05n 0.3 70.00n 0.3 70.05n 0 75.00n 0 75.02n 0.2 80.00n 0.2 80.02n 0 85.00n 0)
Brf src 0 V=2*v(amp)*sin(2*pi*28e9*time)
Rs src rf_sense 50
Rt rf_sense 0 50
Vamph amph 0 pwl(0 0 20.0n 0 20.05n 0.04 30.0n 0.04 100.0n 0.075 100.05n 0.2 120n 0.2)
Brfh srch 0 V=2*v(amph)*sin(2*pi*28e9*time)
Rsh srch rf_senseh 50
Rth_term rf_senseh 0 50
Vamps amps 0 pwl(0 0 40.0n 0 40.02n 0.14 55.0n 0.14 55.02n 0)
Brfs srcs 0 V=2*v(amps)*sin(2*pi*28e9*time)
Rss srcs rf_senses 50
Rts rf_senses 0 50

Xdut rf_sense ib_ref en a1d a1o a2d a2o vdd 0 adaptive_bias
Xhold rf_senseh ib_refh vddh h1d h1o h2d h2o vddh 0 adaptive_bias
Xstep rf_senses ib_refs vdds s1d s1o s2d s2o vdds 0 adaptive_bias

* REPLICA LOADS
* Copies of the ib_drv and ib_out inputs of path_1x (nx=1) and path_2x (nx=2), with the Aux base
* network lumped into one capacitor behind its feed resistor.
.subckt rep_drv n nx=1
XQ n b 0 0 npn13G2 Nx={nx}
XRb n b 0 rppd w=0.5u l=82u b=0 m={nx}
XRp n 0 0 rppd w=0.5u l=325u b=0 m={nx}
XRf n x 0 rppd w=1u l=2.3u b=0 m={nx}
XC x 0 cap_cmim w=21.55u l=21.55u m={nx}
.ends
.subckt rep_out n nx=1
XQ n b 0 0 npn13G2 Nx={nx}
XRb n b 0 rppd w=0.5u l=74u b=0 m={nx}
XRp n 0 0 rppd w=0.5u l=325u b=0 m={nx}
XRf n x 0 rppd w=2u l=2.3u b=0 m={nx}
XC x 0 cap_cmim w=18.2u l=18.2u m={nx}
.ends

Vm1d a1d r1d 0
Xr1d r1d rep_drv nx=1
Vm1o a1o r1o 0
Xr1o r1o rep_out nx=1
Vm2d a2d r2d 0
Xr2d r2d rep_drv nx=2
Vm2o a2o r2o 0
Xr2o r2o rep_out nx=2

Xs1d s1d rep_drv nx=1
Vs1o s1o t1o 0
Xs1o t1o rep_out nx=1
Xs2d s2d rep_drv nx=2
Vs2o s2o t2o 0
Xs2o t2o rep_out nx=2

* HELD OUTPUTS
Vh1d h1d 0 0.95
Vh1o h1o 0 0.75
Vh2d h2d 0 0.95
Vh2o h2o 0 0.75

.control
save v(amp) i(vdd) i(ven) i(vm1d) i(vm1o) i(vm2d) i(vm2o) i(vh1d) i(vh1o) i(vh2o) i(vs1o) i(vs2o) v(s1o) v(s2o)
tran 3p 120.0n 0 3p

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

* FLOOR
meas tran s1o_floor avg i(vs1o) from=30.0n to=40.0n
meas tran s2o_floor avg i(vs2o) from=30.0n to=40.0n
let i_floor_a1_ua = s1o_floor*1e6
let i_floor_a2_ua = s2o_floor*1e6
let floor_ratio = s2o_floor/s1o_floor
let floor_90 = 0.9*a1o_0
meas tran t_fl when i(vm1o)=$&floor_90 rise=1 from=0.3n to=30n
let t_floor_ns = (t_fl-0.3e-9)*1e9
echo "i_floor_a1_ua = $&i_floor_a1_ua"
echo "i_floor_a2_ua = $&i_floor_a2_ua"
echo "floor_ratio = $&floor_ratio"
echo "t_floor_ns = $&t_floor_ns"

* TURN-ON AMPLITUDE
* The 5% point is taken above the floor that the held output carries before the drive starts.
meas tran h1o_floor avg i(vh1o) from=15.0n to=20.0n
let h1o_on = h1o_floor+5u
meas tran t_up5 when i(vh1o)=$&h1o_on rise=1 from=30.0n to=100.0n
let von_mv = 40+(t_up5-30.0e-9)*0.5e9
echo "von_mv = $&von_mv"
meas tran h1o_end avg i(vh1o) from=98.0n to=100.0n
meas tran h2o_end avg i(vh2o) from=98.0n to=100.0n
let ratio_held = h2o_end/h1o_end
echo "ratio_held = $&ratio_held"

* FULL SCALE INTO 0.75 AND 0.95 V
meas tran h1o_fs avg i(vh1o) from=115.0n to=120.0n
meas tran h1d_fs avg i(vh1d) from=115.0n to=120.0n
let i_fs075_ua = h1o_fs*1e6
let i_fs095_ua = h1d_fs*1e6
echo "i_fs075_ua = $&i_fs075_ua"
echo "i_fs095_ua = $&i_fs095_ua"

* ENVELOPE RESPONSE
meas tran a_bot avg i(vm1o) from=74.00n to=75.00n
meas tran a_top avg i(vm1o) from=79.00n to=80.00n
let lo = a_bot+0.1*(a_top-a_bot)
let hi = a_bot+0.9*(a_top-a_bot)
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

* AUX TURN-ON
meas tran s1o_early avg v(s1o) from=30.0n to=32.0n
meas tran s1o_idle avg v(s1o) from=38.0n to=40.0n
meas tran s2o_idle avg v(s2o) from=38.0n to=40.0n
meas tran s1o_final avg v(s1o) from=52.0n to=55.0n
let v_idle_mv = s1o_idle*1e3
let v_idle_drift_mv = (s1o_idle-s1o_early)*1e3
let v_idle_a2_mv = s2o_idle*1e3
let v_on_mv = s1o_final*1e3
echo "v_idle_mv = $&v_idle_mv"
echo "v_idle_drift_mv = $&v_idle_drift_mv"
echo "v_idle_a2_mv = $&v_idle_a2_mv"
echo "v_on_mv = $&v_on_mv"
let s1o_err = abs(v(s1o)-s1o_final)
meas tran t_settle when s1o_err=0.02 cross=last from=40.0n to=55.0n
let t_aux_on_ns = (t_settle-40.0e-9)*1e9
echo "t_aux_on_ns = $&t_aux_on_ns"

* SUPPLY CURRENTS
meas tran i_vdd_idle avg i(vdd) from=26n to=30n
let idd_ua = -(i_vdd_idle+a1d_0+a1o_0+a2d_0+a2o_0)*1e6
echo "idd_ua = $&idd_ua"
meas tran i_vdd_off avg i(vdd) from=115.0n to=120.0n
meas tran i_en_off avg i(ven) from=115.0n to=120.0n
let ioff_ua = (abs(i_vdd_off)+abs(i_en_off))*1e6
echo "ioff_ua = $&ioff_ua"
.endc
