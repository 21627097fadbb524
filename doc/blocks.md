## Bias generator

The bias generator (`xschem/bias_gen.sch`, symbol `xschem/bias_gen.sym`) sets every standing current of the
amplifier from VDD. A self-biased delta-VBE core makes a PTAT current and a VBE/R branch makes a current that falls
with temperature. PMOS mirrors add the two in each driver output and in the threshold reference, so those stay
close to flat over temperature. The Main output pair takes a PTAT current alone.

### Normal operation

The core runs Q1 (one unit) from M1 and eight separate Q2 units with R1 under the diode M2, which carries twice the
core current. The M2 gate is the PTAT mirror gate, and every output has a PMOS on it. The core current is 20.9 uA
at tt.

In the VBE/R branch Ma, three units on the PTAT mirror gate, feeds Q3 and Md. The loop through Md, Mn, Mp and Mx
sets the Mx current so that Q3 holds its VBE, plus the drop across Re, across R2 (95 kohm). Mn is four units of Md
and Mp eight units of the size of Mx, so the mirror ratios give the same currents as one to one, while Mn pulls
the VBE/R mirror gate down from VDD four times faster after EN rises. Cx (3 by 3 um) is the dominant pole of the
loop. The Mp gate is the VBE/R mirror gate, and each flat output pairs a PTAT transistor with a VBE/R transistor on
it. Hand AC runs of the loop broken at the Mx gate, on the bias_block bench's loads, give 69, 90 and 57 degrees of
phase margin at 117, 78 and 140 MHz (tt, slow_cold, fast_hot, schematic); the bench itself prints no loop gain yet.

- ib_ref is Mrp plus Mrc, the reference for the adaptive bias threshold.
- ib_md, ib_a1d and ib_a2d repeat the ib_ref pair 10, 4 and 8 times (3 mA, 1.2 mA and 2.4 mA of driver current
  through the 1:30 replicas).
- ib_mo is Mmo alone, 25 units and so exactly 5 times M1.

Cw1 to Cw8 are wire-capacitance estimates. They stay in the schematic until the block is drawn.

### Driver base boost

Each driver's base node charges its 0.56 pF input coupling capacitor (two of them in Aux2) up to a VBE. From the
driver bias current alone that took about 20 ns for Aux1 at slow_cold (hand run of the wakeup deck at -4 dBm on the
circuit before the boost, doc/failures.md). For the first few ns after EN rises, Mbm,
Mb1 and Mb2 (1.5, 1.5 and 3 um PMOS) pull ib_md, ib_a1d and ib_a2d up from VDD, and each driver's replica diode
clamps its node a little above its operating point. Their gate bg is a NAND of EN and edb, the inverse of EN
delayed by Rbd (95 kohm) and Cbd (5 by 5 um), so it is low from EN rising until the delayed EN crosses the inverter
threshold, about 4.6 ns at slow_cold (hand run of the bias_block deck with bg saved), and high while EN is low.

The figures below come from `signoff sim signoff/harka.toml bias_block --corner C` on the schematic netlist with the
four-unit beta followers, at tt,
slow_cold and fast_hot. That bench loads ib_md, ib_mo, ib_a1d and ib_a2d each with a diode-connected npn13G2 and a
100 kohm pull-down, and ib_ref with 40 kohm of rppd. Every current had settled by 40 ns after the EN edge, and the
figures are averages from 80 to 100 ns.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Core current | 20.9 uA | 15.2 uA | 28.8 uA |
| ib_md | 97.1 uA | 82.2 uA | 114.2 uA |
| ib_mo | 104.7 uA | 75.8 uA | 144.2 uA |
| ib_ref | 10.19 uA | 8.88 uA | 11.75 uA |
| ib_a1d | 39.1 uA | 33.1 uA | 45.9 uA |
| ib_a2d | 78.1 uA | 66.2 uA | 91.7 uA |
| ib_ref voltage into 40 kohm | 400 mV | 380 mV | 420 mV |
| VDD current, outputs excluded | 501 uA | 386 uA | 645 uA |

### Beta reference

The beta reference makes `ib_beta`, the current that corrects the Aux turn-on threshold for temperature and
process. Main's own compression comes earlier at 85 C and with slow npn13G2 devices, and the Aux must come in
earlier with it, while the collector swing that the detector senses at Main's 1 dB point scales with VCC alone
only at the corners where Main compresses on its swing.

Two npn13G2 followers, Qba and Qbc, each of four separate units (Qba to Qba4, Qbc to Qbc4), run from VDD at the
same PTAT current (168 uA each, Msa and Msc, two units each, from the PTAT mirror through Mbd). The kit draws the
mismatch of an npn13G2 once a device whatever its size: with one unit a side `ib_beta` would spread by 20%
(sigma, 16 mismatch samples of the bias_block bench at tt), 12 mV of Aux threshold; with four it spreads by 9%. Qbc takes its base current through Rbb (125 kohm) and Qba through Rba (2 kohm),
so their emitters differ by about Rbb times the base current, which is the PTAT current over beta. Rbb is an rppd,
and its own capacitance sets how fast Qbc's base settles after EN, so the follower current is chosen high enough
to keep Rbb short. A PMOS pair (16 by 0.5 um,
no degeneration) on a 25 uA PTAT tail turns that difference into a current, and its NMOS mirror load (4 by 2 um)
leaves the difference at `ib_beta`, which sinks it straight from the adaptive bias's `vb`. The current rises with
temperature and with a low beta, so it rises at the hot and slow corners, where Main compresses earliest. The pair
and the mirror are small, so that the tail charges their gates within a few ns of EN and the mirror turns on with
the pair, before Mpc can source into `vb`. Rba keeps Qba's base off the rail, because a base tied to VDD put a forward junction of 1.14 V
into the first iteration of the operating-point search. Sbe opens both followers with EN low.

The figures below come from `signoff sim signoff/harka.toml bias_block --corner C` on the schematic netlist, which
loads `ib_beta` with a stand-in of the adaptive bias's `vb` (10 kohm from 0.79 VCC), and from operating points of
the tran decks of the whole amplifier on the extracted cores (threshold vb - vbr, no drive), run by hand on the
run folders of `signoff sim ... tran` at the locked corners and of `make hot` at the 85 C ones (with gmin at
3e-10 S there, as `make hot` runs them, `benches/hot.toml`).

| Figure | tt | slow_cold | fast_hot | 85 C, tt | 85 C, tt, rails low | 85 C, slow, rails low | 85 C, slow, rails high |
|---|---|---|---|---|---|---|---|
| ib_beta from the stand-in | 5.94 uA | 5.15 uA | 6.14 uA | | | | |
| Threshold vb - vbr | 232 mV | 222 mV | 249 mV | 205 mV | 196 mV | 148 mV | 160 mV |
| Threshold over VCC | 0.273 | 0.274 | 0.280 | 0.241 | 0.242 | 0.182 | 0.180 |

### Enable and start-up

With EN low, Men opens the emitter return of the core and of the kick, and Mpg and Mpp hold both mirror gates at
VDD, so no output conducts, and bg holds the driver base boost off. Mw precharges the kick gate to VDD at the same
time. The bench reads 0.15 uA from VDD and EN together at tt, 0.14 uA at slow_cold and 0.26 uA at fast_hot, 80 ns
after EN falls.

The core also has a zero-current state, and a supply ramp with EN low leaves it there. When EN rises, Men closes
and Mk, its gate still precharged, pulls the PTAT mirror gate down through the core's return. Once the core runs,
Ma's current reaches the VBE/R branch, and Mr discharges the kick gate to end the kick.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| EN edge to core current within 10% | 2.9 ns | 4.0 ns | 2.5 ns |
| EN edge to ib_ref within 10% | 6.3 ns | 9.8 ns | 7.0 ns |
| Peak core current during the kick | 63.0 uA | 36.7 uA | 78.7 uA |

The two planted faults in `tests/faults` break this sequence. pullup_gate_on_ground leaves Mpg on with EN high, and
kick_disconnected takes the Mk drain off the mirror gate. With either one a hand run of the startup bench at tt
reads under 0.001 uA, against 20.9 uA without it.

### Pins

Currents are at tt, with slow_cold and fast_hot in parentheses.

| Pin | Direction | Current or level |
|---|---|---|
| en | input | VDD CMOS, high turns the block on |
| ib_md | output | 97.1 uA (82.2, 114.2) to the Main driver |
| ib_mo | output | 104.7 uA (75.8, 144.2), PTAT, to the Main output-pair replica |
| ib_ref | output | 10.19 uA (8.88, 11.75) to the adaptive bias reference |
| ib_a1d | output | 39.1 uA (33.1, 45.9) to the Aux1 driver |
| ib_a2d | output | 78.1 uA (66.2, 91.7) to the Aux2 driver |
| ib_beta | output | 5.94 uA (5.06, 6.31) sunk from the adaptive bias's `vb` |
| vdd | supply | 1.2 V (1.14 to 1.26 V), 501 uA of its own at tt; the beta reference is designed for 382 uA of it (21 uA into Mbd, 168 uA in each follower, 25 uA of tail) |
| gnd | ground | |

## Path cores and stages

Each path is a drawn core inside a SPICE stage. The cores `path_1x` (Main and Aux1) and `path_2x` (Aux2) hold only
npn13G2 and rppd devices, because the layout script draws exactly what they hold:

- a common-emitter driver of 30 unit emitters (60 in path_2x) with a 40 ohm emitter resistor, fed at its base
  through a 1:30 replica that sets its current from `ib_drv`;
- a differential output pair of 20 unit emitters a side (40 in path_2x), whose bias comes from a one-unit replica
  on `rep` (1:40), with the replica between the two halves in the layout.

`stage_1x` and `stage_2x` in `spice/stage.spice` add the input, neutralization and bypass capacitors, the driver
damping load, a shunt inductor that tunes out the drawn driver collector's capacitance, the centre-tap bypass and
the base feed. The sign-off simulates the cores as extracted from `make layout`, with their floating conductors
eliminated by `layout/reduce.py`. A schematic run (`--schematic --at wires=1`) adds estimated wire loads instead,
and then needs the schematic's device capacitance at the combiner (the `SCHEMATIC` options in the Makefile). Main's driver
runs class A at 3 mA. The Aux drivers run at 1.2 and 2.4 mA, set by the bias generator and never moved by the
adaptive bias, and go class AB with the drive.

| Pin (core) | Direction | Level |
|---|---|---|
| b_drv | input | driver base, behind the input capacitor |
| drv_c | output | driver collector, to the interstage primary at VCC |
| e_drv | bidirectional | driver emitter, bypassed in the stage |
| b_p, b_n | input | output-pair bases, from the interstage secondary |
| c_p, c_n | output | output-pair collectors, to the combiner |
| ib_drv | input | driver replica current, 100 uA for class A |
| rep | input | output replica current, 105 uA for Main, from the adaptive bias for Aux |
| gnd | ground | emitters and substrate |

## Base feed

`base_feed` holds the output-pair centre tap `ct` at the replica voltage on `rep`. A PMOS follower from `ct` folds
through an NMOS cascode (gate on `rep`) at 120 uA into a PMOS diode, which an 8:1 PMOS mirror uses to source
`ct`. A matched PMOS level shift draws 5 uA from `rep`, which is part of the replica current. A copy of the output device at a sixteenth of its size feeds back into
the fold through a 20 kohm, 13 fF filter, which halves the sag under load, and a 1 um NMOS from the fold node
pulls `ct` down after a falling `rep`. With EN low the mirror node goes to VDD, the sinks turn off and `ct` is
pulled low. Each feed draws about 185 uA from VDD. The `feed_block` bench gives a sag of 7.2 mV (Main), 6.4 mV
(Aux1) and 13.3 mV (Aux2) for a 150 uA (1x) and 300 uA (2x) base-current step, and a 10 to 90% rise of 0.19 and
0.28 ns for the Aux taps, at tt on the schematic, with a 50 fF capacitor from `rep` to the level-shift gate that
was later taken out for the wake-up at slow_cold.

| Pin | Direction | Level |
|---|---|---|
| rep | input | replica voltage, 0.5 to 0.95 V |
| ct | output | centre-tap voltage, sources the pair's base current |
| en | input | VDD CMOS, high is on |
| vdd, gnd | supply | |

## Adaptive bias

The adaptive bias senses both Main collectors through a divider of cap_cmim (62 fF over 34 fF a side, each arm two
separate unit capacitors, 24 fF of load on each collector in an AC run of the block alone at idle, tt, 28 GHz,
whose increase over the earlier divider the combiner's Main choke absorbs through `csense` in `spice/harka.spice`). Two PMOS followers (3 by 0.13 um) with their bulk on their source pick up the troughs of both
sides, and a matched replica pair sits on `vbr`. The sense followers take their bias from `vb` through 4.2 kohm. Two
rppd dividers on VCC set the two nodes, `vbr` at 0.44 VCC and `vb` at 0.78 VCC, less 10 kohm times the correction
current `ib_beta` that the bias generator sinks from `vb`, which is a pin of the block for it. The threshold
vb - vbr therefore follows the rail and falls where Main compresses early (table under Beta reference). A
degenerated NMOS gain stage (16 by 0.35 um, 40 uA a side into 7.5 kohm, the degeneration split in two halves around
a common tail) amplifies the difference, and a 120 uA tail is steered into a PMOS ramp diode that always carries a
10 uA floor. Separate unit PMOS outputs feed `rep_a1` (one unit) and `rep_a2` (two units), so Aux2 gets exactly
twice Aux1's current, with full scale about 100 uA into `rep_a1`. Sinks take the floor back out of each output, and
each output unit returns through 10 kohm to a rest node at the VBE of 30 replica units, so below the threshold the
Aux replicas sit about 0.15 V under conduction and follow it over temperature and process.

The sizes of the detector are set by mismatch. The Aux turn-on sits about 2 dB of input below Main's own 1 dB
point, where Main's swing grows by only 0.3 to 0.8 dB per dB of drive, so each percent of threshold error moves the
turn-on by several tenths of a dB. The followers give 3.5 mV of offset and the gain pair 1.6 mV (sigma, by the
kit's mismatch coefficients), the follower current (48 uA from Pt1 and Pt2) lets `e` recover within the envelope
with the gain pair's 57 fF of gate on it (hand AC run at tt), and the sense divider is sized so that the follower gate stays near a
tenth of its shunt. At equal gate
capacitance an npn13G2 follower would match about as well (2.5 mV at 4.6 fF against 3.5 mV at 3.9 fF, hand AC
runs at tt), but its emitter would sit about 0.75 V below `vb`, under the gain stage's input range at VDD 1.14 V,
so the detector stays PMOS. The threshold dividers are 1 um wide.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Turn-on swing over VCC | 0.765 | 0.740 | 0.773 |
| Turn-on swing over VCC, 16 mismatch samples (sigma) | 0.736 to 0.810 (0.018) | | |
| Full scale into `rep_a1` | 100 uA | 84 uA | 110 uA |
| Aux1 replica rise, 10 to 90% | 0.58 ns | 0.52 ns | 0.57 ns |
| Aux1 replica current below the threshold | 0.007% | 0.024% | 0.041% |

The figures come from `signoff sim signoff/harka.toml adaptive_block --corner C` on the schematic (16 samples at
tt with `--samples 16`), with an ideal 10 uA `ib_ref` and 5.9 uA sunk from `vb`. The mismatch of `ib_ref` and
`ib_beta` comes from the bias generator and is not in this bench.

| Pin | Direction | Level |
|---|---|---|
| sense_p, sense_n | input | Main collectors, 0.85 V DC, up to about 0.7 V peak |
| vcc | input | collector rail, sets the threshold |
| ib_ref | input | 10 uA reference from the bias generator |
| vb | bidirectional | threshold node, 0.78 VCC less 10 kohm times the 5.9 uA that the bias generator sinks from it at tt |
| en | input | VDD CMOS, high is on |
| rep_a1, rep_a2 | output | Aux replica currents, floor to full scale, rep_a2 = 2 rep_a1 |
| vdd, gnd | supply | 493 uA from VDD at tt with EN high (adaptive_block bench, schematic) |
