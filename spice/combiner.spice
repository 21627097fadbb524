* Parallel-series output combiner after Liu et al., "A Ka-Band Doherty-Like Non-Load Modulated Power Amplifier",
* Section II. R_opt is 100 ohm differential for Main and Aux1, so TL2 is 50 ohm. Every quarter-wave line is a C-L-C
* section with L = Zo/w and C = 1/(Zo w) at 28 GHz. The device capacitances are taken out of the section capacitors
* that they sit on: cmain and caux1 per side for the 20-unit pairs, caux2 for the 40-unit pair.
.subckt combiner main_p main_n a1_p a1_n a2_p a2_n rfout vcc gnd
+ cmain=99f caux1=87f caux2=175f k1=0.8 k2=0.8 xmag=0.4 khalf=0.8 lchm=0.6n lcha1=3.0n lcha2=0.5n cabs=15f
+ csense=0
.param w0 = {2*3.14159265*28e9}
.param ropt = 100
.param ltl1 = {ropt/w0/2}               $ per side
.param ctl1 = {2/(ropt*w0)}             $ per side to ground
.param ltl2 = {ropt/2/w0/2}
.param ctl2 = {2/(ropt/2*w0)}

* Baluns. A lossless balun with Ls/Lp = 0.5 k^2 reflects the 50 ohm load as R_opt, but the Q = 12 windings add
* about 40 ohm in the string, which alone moves the Main load by 30% from back-off to peak. So the turns ratios
* squared, a2 for B1 and a2b for B2, are set on the combiner bench for a real part near R_opt at back-off and at
* peak, with the Main choke resonating the back-off reactance. The magnetizing reactance k^2 w Lp is 0.4 R_opt (xmag), resonated across the secondary: a larger primary loses more in
* its own resistance than it saves in magnetizing current.
.param a2 = 1.8                         $ B1
.param a2b = 1.4                        $ B2
.param lp1 = {xmag*ropt/(w0*k1*k1)}
.param ls1 = {k1*k1*lp1/a2}
.param lp2 = {xmag*ropt/(w0*k2*k2)}
.param ls2 = {k2*k2*lp2/a2b}
.param lhalf1 = {lp1/(2*(1 + khalf))}    $ halves in series aiding make Lp
.param lhalf2 = {lp2/(2*(1 + khalf))}
.param cm1 = {1/(w0*w0*ls1)}
.param cm2 = {1/(w0*w0*ls2)}
.param xleak = {w0*((1-k1*k1)*lp1/a2 + (1-k2*k2)*lp2/a2b)}
.param cseries = {1/(w0*xleak)}         $ leakage of both baluns, seen from the string

* SECOND-HARMONIC RETURNS
* A centre-tapped choke across the Main, the Aux1 and the Aux2 collectors. Its coupled halves leave the common
* mode only their leakage, which the tap capacitor resonates at 2 f0, so the even harmonics of each pair return
* right at its collectors and not through TL1's arms. Across the pair it is lchm (lcha1, lcha2) a side. At Main it
* also cancels the susceptance that the baluns leave at back-off, and there and at A1 it takes up the device and
* wiring capacitance that the extracted cores bring beyond the line capacitor (cabs at Main), and at Main also
* csense, a load on the collectors outside the path cells (the adaptive bias's sense divider).
.param lmain = {1/(1/lchm + w0*w0*(cabs + csense))}
XCHM main_p main_n gnd cm_return lside={lmain}
XCH1 a1_p a1_n gnd cm_return lside={lcha1}
XCHA a2_p a2_n gnd cm_return lside={lcha2}

* TL1, Main to node A1
XC1 main_p main_n gnd shunt_pair c={ctl1-cmain+cabs}
L1P main_p t1p {ltl1}
R1P t1p a1_p {rq(ltl1)}
L1N main_n t1n {ltl1}
R1N t1n a1_n {rq(ltl1)}
XC2 a1_p a1_n gnd shunt_pair c={ctl1-caux1+1/(w0*w0*lcha1)}

* TL2, Aux2 to node C
XC3 a2_p a2_n gnd shunt_pair c={ctl2-caux2+1/(w0*w0*lcha2)}
L2P a2_p t2p {ltl2}
R2P t2p c_p {rq(ltl2)}
L2N a2_n t2n {ltl2}
R2N t2n c_n {rq(ltl2)}
XC4 c_p c_n gnd shunt_pair c={ctl2}

* B1: primary across A1 with its centre tap on VCC. The two halves of the primary are coupled with khalf, so
* the even harmonics of the Main and Aux1 collectors see only the small common-mode inductance of the tap.
LB1P a1_p b1p {lhalf1}
RB1P b1p vcc {rq(lhalf1)}
LB1N vcc b1n {lhalf1}
RB1N b1n a1_n {rq(lhalf1)}
LB1S rfout b1s {ls1}
RB1S b1s mid {rq(ls1)}
KB1H LB1P LB1N {khalf}
KB1P LB1P LB1S {k1*sqrt((1 + khalf)/2)}
KB1N LB1N LB1S {k1*sqrt((1 + khalf)/2)}
XCM1 rfout mid cap_cmim w={cmim_side(cm1)} l={cmim_side(cm1)} m=1

* B2: primary across node C, secondary in series with B1's
LB2P c_p b2p {lhalf2}
RB2P b2p vcc {rq(lhalf2)}
LB2N vcc b2n {lhalf2}
RB2N b2n c_n {rq(lhalf2)}
LB2S mid b2s {ls2}
RB2S b2s string {rq(ls2)}
KB2H LB2P LB2N {khalf}
KB2P LB2P LB2S {k2*sqrt((1 + khalf)/2)}
KB2N LB2N LB2S {k2*sqrt((1 + khalf)/2)}
XCM2 mid string cap_cmim w={cmim_side(cm2)} l={cmim_side(cm2)} m=1

* Series capacitor that resonates the leakage of both baluns
XCS string gnd cap_cmim w={cmim_side(cseries)} l={cmim_side(cseries)} m=1

* VCC decoupling at the centre taps
XCV vcc gnd cap_cmim w=40u l=40u m=1
.ends combiner

* Centre-tapped choke: lside across each side in the differential mode, lside (1 - k)/(1 + k) in the common mode,
* tap to ground through a capacitor resonant with the common-mode inductance of both halves at 2 f0
.subckt cm_return p n gnd lside=1n k=0.8
.param w2 = {4*3.14159265*28e9}
.param lhalf = {lside/(1 + k)}
.param ctap = {1/(w2*w2*lhalf*(1 - k)/2)}
LP p xp {lhalf}
RP xp tap {rq(lhalf)}
LN tap xn {lhalf}
RN xn n {rq(lhalf)}
KH LP LN {k}
XCT tap gnd cap_cmim w={cmim_side(ctap)} l={cmim_side(ctap)} m=1
.ends cm_return
