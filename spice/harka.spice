.include passives.spice
.include splitter.spice
.include combiner.spice
.include interstage.spice
.include stage.spice

* Device capacitance per side that the combiner sections absorb, off-state for the Aux pairs, from the path
* block bench at tt on the extracted cores (imaginary part of the collector admittance at 28 GHz, Cbc and
* neutralization included), run with the base feed and adaptive bias before their rework; not rerun since. The
* schematic cores with their wire loads give 88.1, 79.2 and 158.8 fF in the same bench.
.param cout_main = 125.0f
.param cout_aux1 = 117.4f
.param cout_aux2 = 226.7f

* Load of the adaptive bias's sense divider on each Main collector beyond the load that the combiner was tuned
* with; the Main choke absorbs it. 14.7 fF comes from the divider's values; an AC run of the adaptive bias alone at
* idle (tt, 28 GHz) gives 24.4 fF against 9.9 fF for the divider the combiner was tuned with, 14.5 fF more.
.param csense = 14.7f

* Estimated wire loads of the stages, for schematic runs only (--schematic --at wires=1); the extracted cores
* bring their own
.param wires = 0

* The Aux centre-tap bypass is a third of Main's, so that the Aux bases follow the adaptive bias within the
* envelope of the signal
.param cct_aux = 100f

.subckt harka rfin rfout vcc vdd en gnd
Xamp rfin rfout vcc vdd en gnd main_c_p main_c_n ib_ref ib_beta rep_a1 rep_a2 amplifier

* ADAPTIVE BIAS, sensing the Main collectors on the load side of the probes; ib_beta is its threshold node vb,
* from which the bias generator sinks the threshold correction
Xadapt main_c_p main_c_n vcc ib_ref ib_beta en rep_a1 rep_a2 vdd gnd adaptive_bias
.ends harka

* Everything but the adaptive bias, so that a bench can hold the Aux paths off
.subckt amplifier rfin rfout vcc vdd en gnd main_c_p main_c_n ib_ref ib_beta rep_a1 rep_a2

* INPUT SPLITTER
Xsplit rfin in_main in_aux1 in_aux2 gnd splitter

* PATHS
Xmain in_main drv_main ct_main bm_p bm_n mc_p mc_n ib_md rep_main vdd en gnd stage_1x wires={wires}
Xaux1 in_aux1 drv_aux1 ct_aux1 b1_p b1_n a1_dev_p a1_dev_n ib_a1d rep_a1 vdd en gnd stage_1x wires={wires} cct={cct_aux}
Xaux2 in_aux2 drv_aux2 ct_aux2 b2_p b2_n a2_dev_p a2_dev_n ib_a2d rep_a2 vdd en gnd stage_2x wires={wires} cct={cct_aux}

* INTERSTAGE BALUNS
Xism drv_main vcc bm_p bm_n ct_main interstage_1x
Xis1 drv_aux1 vcc b1_p b1_n ct_aux1 interstage_1x
Xis2 drv_aux2 vcc b2_p b2_n ct_aux2 interstage_2x

* COLLECTOR CURRENT PROBES
V_main_c_p main_c_p mc_p 0
V_main_c_n main_c_n mc_n 0
V_aux1_c_p a1_p a1_dev_p 0
V_aux1_c_n a1_n a1_dev_n 0
V_aux2_c_p a2_p a2_dev_p 0
V_aux2_c_n a2_n a2_dev_n 0

* OUTPUT COMBINER
Xcomb main_c_p main_c_n a1_p a1_n a2_p a2_n rfout vcc gnd combiner cmain={cout_main} caux1={cout_aux1}
+ caux2={cout_aux2} csense={csense}

* BIAS, with a probe on the Main output replica feed (five times the PTAT core current)
Xbias en ib_md ib_mo_src ib_ref ib_a1d ib_a2d ib_beta vdd gnd bias_gen
V_ib_mo ib_mo_src rep_main 0
.ends amplifier
