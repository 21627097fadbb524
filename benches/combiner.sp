harka output combiner driven by currents
.include ../spice/passives.spice
.include ../spice/combiner.spice

* Two copies: back-off with Main alone, and peak with Aux1 at -90 deg and Aux2 at twice the Main current
.param drive = 1m
Vcc vcc 0 {vcc}

XBO bm_p bm_n ba1_p ba1_n ba2_p ba2_n bout vcc 0 combiner cmain=0 caux1=0 caux2=0
RBO bout 0 50
IBMP 0 bm_p dc 0 ac {drive} 0
IBMN bm_n 0 dc 0 ac {drive} 0

XPK pm_p pm_n pa1_p pa1_n pa2_p pa2_n pout vcc 0 combiner cmain=0 caux1=0 caux2=0
RPK pout 0 50
IPMP 0 pm_p dc 0 ac {drive} 0
IPMN pm_n 0 dc 0 ac {drive} 0
IPA1P 0 pa1_p dc 0 ac {drive} -90
IPA1N pa1_n 0 dc 0 ac {drive} -90
IPA2P 0 pa2_p dc 0 ac {2*drive} 0
IPA2N pa2_n 0 dc 0 ac {2*drive} 0

.control
ac lin 1 28e9 28e9
let z_bo = (v(bm_p) - v(bm_n))/1m
let z_pk = (v(pm_p) - v(pm_n))/1m
let p_bo = real(v(bm_p) - v(bm_n))*1m/2
let p_pk = (real(v(pm_p) - v(pm_n))*1m - imag(v(pa1_p) - v(pa1_n))*1m + real(v(pa2_p) - v(pa2_n))*2m)/2
let eff_bo_pct = 100*mag(v(bout))^2/100/p_bo
let eff_pk_pct = 100*mag(v(pout))^2/100/p_pk
let z_bo_re = real(z_bo)
let z_bo_im = imag(z_bo)
let z_pk_re = real(z_pk)
let z_pk_im = imag(z_pk)
let dev_bo = abs(z_bo_re - 100)
let dev_pk = abs(z_pk_re - 100)
let z_main_dev_pct = dev_bo
if dev_pk > dev_bo
  let z_main_dev_pct = dev_pk
end
echo "z_bo_re = $&z_bo_re"
echo "z_bo_im = $&z_bo_im"
echo "z_pk_re = $&z_pk_re"
echo "z_pk_im = $&z_pk_im"
echo "z_main_dev_pct = $&z_main_dev_pct"
echo "eff_bo_pct = $&eff_bo_pct"
echo "eff_pk_pct = $&eff_pk_pct"
.endc
.end
