path_1x drawn core at its standing bias
* Fixed currents into both replicas. The output-pair bases sit at the replica voltage, as the centre-tap feed holds them.

.param iref=100u

Vcc vcc 0 {vcc}
Idrv 0 ib_drv {iref}
Irep 0 rep {iref}
Ebp b_p 0 rep 0 1
Ebn b_n 0 rep 0 1
Vcp vcc c_p 0
Vcn vcc c_n 0
Vcd vcc drv_c 0
Xdut b_drv drv_c e_drv b_p b_n c_p c_n ib_drv rep 0 path_1x

.control
op
let ic_p = i(vcp)*1e3
let ic_n = i(vcn)*1e3
let ic_pair = ic_p + ic_n
let ic_drv = i(vcd)*1e3
print v(rep) v(b_drv) v(e_drv)
echo "ic_pair_ma = $&ic_pair"
echo "ic_drv_ma = $&ic_drv"
echo "ic_p_ma = $&ic_p"
echo "ic_n_ma = $&ic_n"
let pair_ratio = ic_pair/(2*@irep[dc]*1e3)
let driver_ratio = ic_drv/(@idrv[dc]*1e3)
echo "pair_ratio = $&pair_ratio"
echo "driver_ratio = $&driver_ratio"
.endc
.end
