harka shutdown current
.include ../spice/harka.spice

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Ven en_drive 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Ren en_drive en 100
Rsrc rfin 0 50
Xdut rfin rfout vcc vdd en 0 harka
Rload rfout 0 50

.control
save i(vcc) i(vdd) i(ven)
tran 50p 200n 0 1n
meas tran icc avg i(vcc) from=150n to=200n
meas tran idd avg i(vdd) from=150n to=200n
meas tran ien avg i(ven) from=150n to=200n
let i_off_ua = (abs(icc) + abs(idd) + abs(ien))*1e6
echo "i_off_ua = $&i_off_ua"
.endc
.end
