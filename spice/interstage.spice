* INTERSTAGE BALUNS
* s_p is in phase with pri. The path cells take their driver neutralization from b_n,
* so s_p must go to b_p.

.subckt interstage_1x pri vcc s_p s_n ct
* 0.15 nH primary and 0.058 nH halves: tuned with the output-pair input (about 150 fF a side with Cnd and Cnb)
* and the driver collector to 28 GHz. The 0.43 nH and 0.167 nH of the first cut put this resonance at 14.5 GHz.
Lp pri np 0.15n
* Q = 12 at 28 GHz
Rp np vcc 2.20
Ls1 s_p ns1 0.058n
Rs1 ns1 ct 0.85
Ls2 ct ns2 0.058n
Rs2 ns2 s_n 0.85
* stacked windings, halves share the centre tap
K1 Lp Ls1 0.8
K2 Lp Ls2 0.8
K3 Ls1 Ls2 0.6
.ends

.subckt interstage_2x pri vcc s_p s_n ct
* half the impedance of interstage_1x
Lp pri np 0.075n
Rp np vcc 1.10
Ls1 s_p ns1 0.029n
Rs1 ns1 ct 0.425
Ls2 ct ns2 0.029n
Rs2 ns2 s_n 0.425
K1 Lp Ls1 0.8
K2 Lp Ls2 0.8
K3 Ls1 Ls2 0.6
.ends
