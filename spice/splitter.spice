* Three-way input splitter, after the extended transformer quadrature coupler of Liu et al., "A Ka-Band
* Doherty-Like Non-Load Modulated Power Amplifier", Section III-B. The input winding runs from RFIN to the Aux1
* port (through, -90 deg). The Main and Aux2 windings are coupled to it and to each other with k = 0.66; their near
* ends are the coupled ports (0 deg), their far ends the isolated ports in rppd terminations. The Aux2 winding works
* at half the impedance, so its port takes twice the power. The default values come from spice/tune_splitter.py
* (bench splitter_search), which loads each port with the measured input of its stage and holds the split and the
* phases at the band centre and edges, with the Aux inputs both off and on. The Aux1 port leads its -90 deg by 12 deg
* and the Aux2 port lags by 12 deg, which takes out the phase that the Aux stages add at large signal, so that the
* collector currents meet I_a2 = 2j I_a1.
.subckt splitter rfin main aux1 aux2 gnd
+ lin=339p lmain=782.9p laux=205p lport=182.6p cmain=44.13f caux=14.02f cmutm=22.08f cmuta=131.2f k=0.66
+ wterm_main=0.5u wterm_aux=2.182u
.param w0 = {2*3.14159265*28e9}

* Windings
LIN rfin xin {lin}
RIN xin aux1 {rq(lin)}
LM main xm {lmain}
RM xm isom {rq(lmain)}
LA aux2 xa {laux}
RA xa isoa {rq(laux)}
K1 LIN LM {k}
K2 LIN LA {k}
K3 LM LA {k}

* Shunt inductors that tune out the capacitive path inputs, half the value at the Aux2 port
LP1 main xp1 {lport}
RP1 xp1 gnd {rq(lport)}
LP2 aux1 xp2 {lport}
RP2 xp2 gnd {rq(lport)}
LP3 aux2 xp3 {lport/2}
RP3 xp3 gnd {rq(lport/2)}

* Port capacitors
XC1 main gnd cap_cmim w={cmim_side(cmain)} l={cmim_side(cmain)} m=1
XC2 isom gnd cap_cmim w={cmim_side(cmain)} l={cmim_side(cmain)} m=1
XC3 aux2 gnd cap_cmim w={cmim_side(caux)} l={cmim_side(caux)} m=1
XC4 isoa gnd cap_cmim w={cmim_side(caux)} l={cmim_side(caux)} m=1

* Coupling capacitors between the near ends and between the far ends
XC5 rfin main cap_cmim w={cmim_side(cmutm)} l={cmim_side(cmutm)} m=1
XC6 aux1 isom cap_cmim w={cmim_side(cmutm)} l={cmim_side(cmutm)} m=1
XC7 rfin aux2 cap_cmim w={cmim_side(cmuta)} l={cmim_side(cmuta)} m=1
XC8 aux1 isoa cap_cmim w={cmim_side(cmuta)} l={cmim_side(cmuta)} m=1

* Isolated-port terminations
XRM isom gnd gnd rppd w={wterm_main} l=0.5u b=0 m=1
XRA isoa gnd gnd rppd w={wterm_aux} l=0.5u b=0 m=1
.ends splitter
