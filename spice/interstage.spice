* INTERSTAGE BALUNS
* s_p is in phase with pri. The path cells take their driver neutralization from b_n,
* so s_p must go to b_p.

.subckt interstage_1x pri vcc s_p s_n ct
* 0.43 nH primary: with the driver Cout it loads drv_c with about 80 ohm, enough swing for the output drive
Lp pri np 0.43n
* Q = 12 at 28 GHz
Rp np vcc 6.30
* 0.167 nH halves, 0.53 nH in all: resonates the neutralized output-pair input near 28 GHz
Ls1 s_p ns1 0.167n
Rs1 ns1 ct 2.45
Ls2 ct ns2 0.167n
Rs2 ns2 s_n 2.45
* stacked windings, halves share the centre tap
K1 Lp Ls1 0.8
K2 Lp Ls2 0.8
K3 Ls1 Ls2 0.6
.ends

.subckt interstage_2x pri vcc s_p s_n ct
* half the impedance of interstage_1x
Lp pri np 0.215n
Rp np vcc 3.15
Ls1 s_p ns1 0.0835n
Rs1 ns1 ct 1.22
Ls2 ct ns2 0.0835n
Rs2 ns2 s_n 1.22
K1 Lp Ls1 0.8
K2 Lp Ls2 0.8
K3 Ls1 Ls2 0.6
.ends
