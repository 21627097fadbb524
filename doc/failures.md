# Design failures

Each entry gives what was seen, its cause and the fix. Figures name the bench and corner that showed them.

## Output combiner

- **Main load moved 31% with the planned balun ratio.** The combiner bench at tt showed 83 - j24 ohm at back-off and
  57 - j39 ohm at peak, with 36% passive efficiency. Two causes. The magnetizing capacitor sat across the primary,
  outside the leakage inductance, so it never resonated k^2 Lp. And with Q = 12 windings, Ls/Lp = 0.5 k^2 reflects
  the load as R_opt only if the windings are lossless, while their resistance adds about 40 ohm in the string. Fix:
  the magnetizing inductance is resonated across each secondary, one series capacitor in the string cancels the
  leakage of both baluns, and the turns ratio includes the winding loss.
- **Passive efficiency 36% at back-off.** A magnetizing reactance equal to R_opt puts a large primary, and its
  resistance, in the current path. A sweep of the magnetizing reactance from 0.3 to 1.5 R_opt on the combiner bench
  gave the best efficiency at the low end. We use 0.4 R_opt: 52% at back-off and 62% at peak, Main load
  107 - j34 and 95 - j57 ohm (combiner bench at tt, with the primary halves still uncoupled). With coupled halves
  and the turns ratio set again, the same bench gives 55% and 66%, 106 - j35 and 94 - j59 ohm.

- **Aux1 collector at 1.98 V at tt (2.13 V at fast_hot).** Even harmonics at node A1 saw about 40 ohm of common-mode
  impedance, because the two halves of each balun primary were modelled as uncoupled windings to VCC. Fix: the
  halves are coupled (k = 0.8), as the halves of one centre-tapped winding are, so the tap presents only its small
  common-mode inductance. The turns ratio was set again on the combiner bench. The tran bench then gave 1.57 V at tt.

- **Still open: common-mode swing of 103.5 mV at the Main collectors and 90.9 mV at Aux2 at +6 dBm, against 50 mV**
  (cm_swing_mv, tran at tt, extracted cores). The second harmonic was not the cause. A harmonic split of the last
  window of the top step gave 7.8 and 7.4 mV at 2 f0, where the 2 f0 taps leave 3.6 and 4.4 ohm of common-mode
  impedance. The swing was made up of 4 f0 (43 and 49 mV), 6 f0 at Main (21 mV), and f0 and 3 f0 (27 and 15 mV at
  Main, 33 and 18 mV at Aux2). The pairs put about 6 mA (Main) and 9 mA (Aux2) of even-mode current into 4 f0, and the
  combiner side was 34 ohm and 150 ohm there, so that current flowed into the devices' own capacitance. The odd orders
  come from the imbalance of the pairs (0.5 to 1.1 mA). A tap tuned to 2 f0 leaves the common mode capacitive at f0,
  and at Aux2 that resonated with TL2's arms to B2's tap, 45 - j52 ohm at f0. An AC run of the combiner with the
  devices as their absorbed capacitance matched these impedances within a few ohm, and it was used to choose the
  values below. A1 (103.8 mV) shows the same orders, returned through B1's primary leakage. Attempts (tran, extracted
  cores, Main and Aux2 half peak-to-peak):
  1. A series trap at 4 f0 from each side of Main (20 fF) and Aux2 (40 fF): 61.9 and 94.7 mV at tt, because the
     fundamental at Aux2 rose to 47 mV. Dropped.
  2. Attempt 1, plus 60 fF a side more shunt capacitance at Main taken up by its choke, and Aux2 on a 0.2 nH choke
     fed from VCC with traps at 2 f0 and 4 f0 on each side: 45.0 and 61.2 mV at tt. The VCC feed lifted the Aux2
     collectors from 0.79 to 0.83 V DC, and the first cycle of the top step took them to 1.635 V (vce_peak at tt).
     Dropped.
  3. Attempt 2 with the Aux2 tap tuned to f0 (2.9 pF to ground, so the DC path stays through TL2 and B2) and a 10 fF
     trap at 3 f0 on each Aux2 side: 44.4 and 46.7 mV at tt, 54.7 and 84.7 mV at slow_cold, 65.6 and 90.5 mV at
     fast_hot, against 103.5 and 90.9, 95.1 and 73.4, and 106.5 and 95.0 mV before. The traps have a Q near 50 at
     their own harmonic, and the 10% more cap_cmim capacitance at slow_cold tunes them 5% low, so the 2 f0 and 4 f0
     parts come back there (38 mV of 4 f0 at Main, 32 and 46 mV of 2 f0 and 4 f0 at Aux2), and Aux2 is worse than
     before at slow_cold. Dropped, see below.
  With attempt 3 the combiner bench gives a Main load change of 6.4% (1.1% before) and 48.7% passive efficiency at
  back-off (51.0% before), and the tran and sp benches give, at tt, slow_cold and fast_hot: S21 10.6, 6.8 and 11.9 dB
  (11.0, 7.6 and 12.3), Rollett K at least 21.6 and delta at most 0.73, OP1dB 12.2, 11.0 and 12.4 dBm (12.2, 11.5 and
  12.5), PAE at back-off 15.4, 12.6 and 15.4% (15.5, 13.9 and 15.8), and vce_peak 1.558, 1.473 and 1.800 V (1.603,
  1.445 and 1.845). At tt the Main load change is 2.6%, the back-off reactance 7.5 ohm, the Aux ratio 0.89 and the Aux
  phase 80.4 degrees (85.7 before), the gain ripple 1.92 dB (1.84) and the settling 0.41 dB (0.39). The turn_on bench
  then gave 2.82, 5.00 and 3.20 dB of turn-on below Main's own 1 dB input at tt, slow_cold and fast_hot (2.43, 2.80
  and 2.83 before, limit 1 to 3 dB), with Main's own 1 dB input at -5.1, -3.9 and -6.1 dBm. That row was met at every
  corner, so attempt 3 was taken out again and the combiner is as before. The cause of the shift was not traced.

## Input splitter

- **First cut split 13/48/16% with equal coupling capacitors.** With one coupling capacitor for both coupled
  windings, the Aux1 through port took most of the power. Fix: separate coupling capacitors for the Main and Aux2
  windings, and values searched by `spice/tune_splitter.py`.
- **Path inputs are capacitive.** The path block bench gave 11.7 - j26 ohm at the 1x input, so a splitter tuned for
  50 ohm ports delivered only 38% of the input power. Fix: shunt port inductors in the splitter, searched with the
  other values against the path inputs.

- **Aux2 led Aux1 by 120 degrees at the collectors, against 90.** The splitter gave 90 degrees at its ports, and
  an AC run of the whole amplifier with the Aux inputs forced on gave 94.9 degrees, with the 1x and 2x paths
  within 5 degrees and `interstage_2x` under 1 degree off the 1x balun. A tran at tt with more nodes saved showed
  where the rest builds up at the top step: 95.6 degrees at the splitter ports (the drivers' input impedance moves
  with drive), 8.5 more in the drivers, 0.9 in the interstage and 15 in the output pairs. Fix: the splitter
  search aims the port phases at -78 degrees (Aux1) and -12 degrees (Aux2) against Main, which gives 84.4 to
  96.2 degrees at the collectors (tran at tt, schematic cores). Attempts on the split, at the same skew:
  1. 2:1: ratio 0.78 at the top, S11 -22.1 dB, turn-on margin 3.53 dB.
  2. 2.4:1: 1.04 at mid drive but still 0.78 at the top, and 1.42 at the fast_hot turn-on step. Rejected.
  3. A Main share of 0.21 with 2.4:1: ratio 0.77, PAE 14.3% and gain 11.8 dB, worse than 2:1. Rejected.
  4. 2.2:1: 0.78 at the top. 2:1 kept.
- **Still open: Aux2 delivers 0.78 of twice Aux1 at the top of the sweep** (tran at tt, schematic cores). Above
  +2 dBm both Aux pairs saturate, Aux2 sees 68 - j12 ohm instead of 50 ohm, and its centre tap sags about 34 mV
  more than Aux1's, because `stage_2x` had one base feed for twice the pair. A lab copy with two feeds on the 2x
  stage gave 0.873. Fix: `stage_2x` has two feeds on its tap. With the reworked feed, the adaptive bias's third
  cut and the extracted cores, the ratio is 0.87 at tt (0.85 with one feed) and the settling 0.66 dB (2.3), tran
  at tt.

## Path cells

- **Bias 7% low at 100 uA.** The feed-resistor base-current drops and the pull-down current starved the replicas
  (2.83 mA driver, 3.78 mA output). Fix: a resistor in series with each replica base, sized to cancel both.
- **Output pair oscillated.** A 48 fF cross-coupled neutralization capacitor overcompensated Cbc. Fix: 16 fF, below
  the 20 fF Cbc of one side, and the driver neutralization at most 20 fF.
- **Even-mode imbalance.** The driver neutralization capacitor loaded one output base only, so c_p ran 0.13 V above
  c_n at saturation. Fix: a matching 20 fF from b_p to ground. About 60 mV remains.
- **Gain peaked at 14 GHz and the amplifier was unstable there.** The whole-amplifier sp bench at tt gave K = -3.4
  (quiescent) and |S22| = 2.49, K = -36 (Aux at class AB) near 14 GHz, with S21 +15.5 dB at 14 GHz against +5.4 dB
  at 28 GHz. The wakeup bench showed the same as a strong line at 14 GHz, half the carrier. Cause: the interstage
  balun was sized for about a quarter of the real output-pair input capacitance. Fix: primary 0.15 nH and secondary
  halves 0.058 nH, which puts the gain peak at 28 to 29 GHz.
- **Removing the cross-coupled neutralization made the class-AB state worse (K = -2400 at 13.5 GHz).** The loop runs
  from Main through TL1 to node A1 and back through the unneutralized Cbc of Aux1 and the splitter. Cause of the
  undersizing: the model's extrinsic base-collector capacitance (cjep) was left out of Cbc, and the driver
  neutralization was fed from a node with half the swing. Fix: 35 fF cross-coupled and 80 fF driver neutralization.
- **Negative input and output resistance of the path with inductive terminations.** Fix: 5 ohm in series with the
  driver bases and a 100 ohm, 1 pF damping load from the driver collector to ground.
- **Driver collector at 1.71 V at the top of the sweep.** The driver saturates in voltage, so a lower load only moved
  the input power at which it reached twice VCC and cost 2 dB of gain. Fix: a 40 ohm emitter resistor with a 3 pF
  bypass, whose rectified current raises the emitter and caps the swing, and a matching resistor in the replica
  emitter. The driver peak fell to 1.47 V at tt.
- **Device capacitance under-estimated.** The combiner first assumed 45 fF per side; the cells present 99 fF (on) and
  87 fF (off) for path_1x, 198 and 175 fF for path_2x, because Cbc and the neutralization capacitors count too. The
  first section capacitor had been detuned by about 55 fF a side. Fix: the measured values in the top level.
- **Second transient failed to start.** After an `alter`, the next transient of the block bench stopped with
  "timestep too small". Fix: `reset` between the two transients.

## Base feed

The centre taps of the output pairs are sourced by `base_feed`, a PMOS loop around the replica voltage. Figures
from the `path_block` bench on the schematic netlists.

- **Plain flipped-voltage follower left ct 21 mV over rep and overshot to 0.99 V on wake.** The follower sat near
  triode, and its gate, pulled to VDD while off, was released by only 2.5 uA. Fix: no pull-up on that gate.
- **The follower failed at fast_hot.** Its output device's gate sits at VDD - Vsg, about 0.88 V, above ct at
  0.69 V. Fix: the follower folds through an NMOS cascode whose gate is on rep.
- **A Miller-compensated two-stage feed needed 300 to 400 fF and a 40 uA bleed for 60 degrees of phase margin, and
  woke in 10 ns with 100 mV of overshoot.** The compensation capacitor slews at the tail current. Fix: a
  diode-loaded mirror, so that ct is the dominant pole.
- **Mirror output slew-limited at 0.2 V/ns.** It is class A, capped at four times its sink. Fix: an NMOS from the
  mirror node to ct, gated by rep, pulls the mirror down while ct lags.
- **Feed wake-up of tens of ns.** 2 um sink gates (about 1 pF) hung on a 5 uA diode. Fix: 0.5 um sinks and a
  10 uA reference.
- **Pair at 3.3 mA instead of 4.2 mA.** ct sat 6 mV under rep. Fix: the follower cut from 12 to 10 units of the
  level shift.
- **ct sagged 65 to 127 mV at the top of the drive** (1x and 2x, all three corners), against 10 mV. The bases
  draw hundreds of uA of rectified current once the collectors saturate, and the feed's output impedance was about
  300 ohm with its current capped at four times its 30 uA sink. Attempts, on the feed's own bench
  (`feed_block`, 150 uA load step for 1x, 300 uA for 2x, at tt unless named):
  1. An integrating load on the mirror node took the DC sag to about zero, but ct overshot 50 to 80 mV and rang
     for 3 to 5 ns, because the mirror node slews at 5 uA. Dropped.
  2. Mirror ratio 6:1 at a 40 uA fold gave 42 mV on Main; 8:1 at 60 uA 21 mV with 14% overshoot; 12:1 and 16:1
     15 and 13 mV but 21 and 40% overshoot. 8:1 kept.
  3. A 100 fF feed-forward capacitor from rep to the level-shift gate lifted the Main tap to 995 mV for 15 ns at
     enable, so the wake-up bench read a drifting output. Cut to 50 fF.
  4. A copy of the output device at a sixteenth of its size feeds extra current back into the fold through a
     20 kohm, 13 fF filter. At an eighth the sag fell to 5 mV, but the whole amplifier found no operating point
     at slow_cold.
  Fix kept: 8:1 mirror, 120 uA fold, the sixteenth boost and a 1 um pull-down from the fold node, first with
  the 50 fF feed-forward capacitor (see the wake-up note below). The feed bench gives 7.2, 6.4 and 13.3 mV
  (Main, Aux1, Aux2) at tt, 10.0, 8.9 and 20.5 mV at slow_cold,
  and a 10 to 90% rise of 0.19 and 0.28 ns (Aux1, Aux2) at tt. Each feed draws about 185 uA.
- **Still open: ct sags 18 to 19 mV in the whole amplifier** (tran at the three corners, schematic cores), against
  10 mV, because the Main base current at +6 dBm is larger than the bench step. Halving it needs twice the fold
  current or the eighth boost, which lost the slow_cold operating point.
- **Still open: large rep steps overshoot 11 to 19% at ct** (feed bench), and ct falls in 1.0 to 1.5 ns after a
  step down at tt (2.9 ns for Aux2 at slow_cold). The output device's gate couples into the level-shift gate,
  which only 5 uA pulls down.
- **The stiff feed removed a soft swing limit.** With the old feed the sag cut the drive of the pairs at the top
  of the sweep. With the new one the collector peak rose from 1.70 to 1.79 V at fast_hot and the gain ripple and
  settling grew at the Aux turn-on step (tran bench at the three corners on the extracted cores), because the
  adaptive bias's loop through the Main swing now rings with a period near 1.7 ns and is no longer damped by the
  feed.
- **Wake-up drifted past 25 ns at slow_cold with the 50 fF feed-forward capacitor.** On enable it lifted the
  level-shift gate, the Main tap rose to about 1.0 V, and the output overshot to 470 mV at 15 ns and sank to
  345 mV by 23 ns as the pairs cooled (wakeup at slow_cold, extracted cores). Fix: the capacitor is taken out.
  The same bench then gives 15.2 ns at slow_cold.
- **The Aux tap overshoot at the turn-on step is not the feed's.** A shortened tran (-20 dBm, then -8, -6 and
  -4 dBm in 3 ns steps, tt, extracted cores, run by hand with extra saves) showed ct_aux1 following rep_a1 within
  0.2 ns and 2 mV, while rep_a1 itself overshot by 16 mV at -6 dBm and 9 mV at -4 dBm (see the adaptive bias
  notes). cct_aux at 50 and 200 fF moved the step settling by under 0.03 dB in the same run.
- **Filtering the follower gate to cancel the replica's lag was dropped.** A 10 or 20 kohm resistor between the
  level-shift gate and the output device's gate, with 15 to 30 fF to ground there, was meant to make ct follow the
  replica base rather than rep. The gate then no longer followed the carrier ripple on ct, the output device
  rectified it, and ct sat 12 to 20 mV under rep with a creep of several ns, while the Main tap sagged 3 mV more
  (shortened tran at tt). The step settling read 0.19 to 0.31 dB only because the Aux output was 0.8 dB lower.
- **Aux taps rested 39 mV above their replica nodes.** With the Aux off, rep_a1 sits at 0.494 V and ct_aux1 at 0.533 V
  (tran, extracted cores: tap_error_mv 38.9 at tt, 45.3 at slow_cold, 35.4 at fast_hot). The cause is the level shift,
  not the cascode. Mls with its bulk on vdd needs about 0.47 V of Vsg at 5 uA, so below rep of about 0.6 V the node g
  falls under 0.1 V, Mn3 leaves saturation and ct stops following rep. A DC sweep of the feed alone (tt, schematic,
  2 uA load) gives ct - rep of 40.5 mV at rep = 0.49 V, 18.9 mV at 0.55 V and 8.7 mV at 0.60 V. Attempts, with every
  tran on the extracted cores and the figures before the change in brackets (the first attempt is in the adaptive bias
  notes):
  2. Mls and M1 with their bulk on their source, and M1 cut from 50 to 46 fingers to set the offset to zero at Main's
     level again. The DC sweep then gives 6.0 mV at rep = 0.49 V and -1.2 mV at 0.85 V (-1.6). Tran, tap_error_mv /
     settle_db / vce_peak_v: 10.9 / 1.12 / 1.653 at tt (38.9 / 0.39 / 1.603), 17.5 / 0.46 / 1.458 at slow_cold and
     10.8 / 1.17 / 1.897 at fast_hot (settling 0.61 and 0.45 dB, 1.845 V at fast_hot). The feed bench (tt, schematic)
     showed why: a rep step overshot 41% at ct (21%) and fell in 2.8 ns (1.0). With the bulk on ct, both gate
     capacitances of M1 tie g to ct, and g hangs on the 5 uA of Mls. Dropped.
  3. Attempt 2 with 20 fF (cap_cmim, 3.6 by 3.6 um) from g to ground. Feed bench at tt (schematic): overshoot 18.8%,
     fall 1.02 ns, rise 0.24 ns (0.21), and a sag of 7.65 mV on Main and 7.64 mV on Aux1 (6.87 and 7.01). Tran at tt:
     ct - rep of 7.5 mV on the Aux taps at rest, 0.6 to 4.0 mV on them through the turn-on and -14.3 mV on Main at
     +6 dBm (-15.7), so tap_error_mv reads 14.3 and comes from the Main sag alone. settle_db 0.459 (0.385), vce_peak_v
     1.614 (1.603), cm_swing_mv 104.9 (103.5), OP1dB 12.28 dBm, PAE at back-off 15.4%, aux_ratio 0.870 and aux_phase
     85.7 deg. At slow_cold and fast_hot: tap_error_mv 11.6 and 17.7, the Aux taps at rest 11.6 and 3.5 mV, the Main
     tap at +6 dBm -11.3 and -17.8 mV (-18.3 at fast_hot), settle_db 0.63 and 0.53 (0.61 and 0.45), gain_ripple_db 1.78 and 2.11 (1.73 and
     1.70), vce_peak_v 1.445 and 1.848 (1.445 and 1.845), OP1dB 11.44 and 13.14 dBm, PAE at back-off 13.4 and 16.8%.
     At tt: turn_on 2.47 dB (2.43), wakeup 15.1 and 11.9 ns (15.2 and 11.5), quiescent 10.49 mW (10.56). turn_on at
     fast_hot 3.12 dB (2.83, limit 3), because the Aux taps no longer wait for rep to reach the feed's range and the
     Aux comes in earlier. Not kept.
  Attempt 3 is the best so far. The Aux offset at rest falls from 39 to 8 mV at tt, but the turn-on margin at fast_hot
  leaves its window, the row still fails on the Main sag and on the cold Aux rest level, and the settling and gain
  ripple get worse. Keeping it needs the threshold moved for fast_hot, with turn-on and wake-up rerun at slow_cold.

## Bias generator

- **Core did not start on EN rising.** The kick release sensed a node that floats up to vdd while EN is low, so the
  kick ended the moment EN rose. Fix: the release senses the VBE/R branch node, which is held at ground while EN is
  low.
- **Mirror gate settled too slowly (time constant 4.8 ns).** The 0.55 pF gate was driven by a 20 uA diode in
  moderate inversion. Fix: smaller PMOS units and the diode branch at twice the core current.
- **Wake-up 8.3 ns at slow_cold.** Miller feedthrough from the output drains lifted the mirror gate by about 10% as
  the replica capacitors charged. Fix: narrower output units and a stronger kick release. Now 2.2 ns.
- **ib_ref settled in over 100 ns.** A 0.6 pF compensation capacitor was slewed by 10 uA. Fix: 20 kohm of emitter
  degeneration in the VBE/R loop, which lets the capacitor shrink to about 25 fF.
- **Core current 14.7 uA at slow_cold.** Fix: the PTAT resistor set for 15.2 uA at slow_cold, which puts tt at
  20.9 uA.

## Adaptive bias

First cut (ramp driven into the Aux replicas, detector at the Main splitter port):

- **Outputs came on at 20 mV.** Threshold current sinks at the output pins kept the ramp diode alive below
  threshold, and with replica loads the pins sit near 0 V, where the short output PMOS leak through DIBL. Fix: the
  whole threshold is subtracted at the ramp node, so the ramp diode is off below threshold, and the pin sinks are
  gone.
- **Soft full-scale clamp.** An NMOS follower clamp conducted in weak inversion well below full scale and took
  current from the ramp. Fix: a current comparator against an 11 uA reference drives the clamp loop.
- **Emitter clamp softened the ramp and delayed start-up by about 30 ns.** Its gate capacitance hung on ib_ref.
  Fix: removed, the detector emitter is grounded.
- **Turn-on spread first read as 22% over the corners.** The bench ramped the amplitude at 2.4 mV/ns, and near
  threshold the ramp node slews at microamps and lags. Fix: a 0.5 mV/ns ramp on a second instance with its outputs
  held at 0.75 V. The spread is 2.3%.
- **Shutdown current 2.6 uA.** After EN falls the reference and detector bias nodes decay slowly, and the detector
  kept drawing from vdd. Emitter switches forced gmin stepping at the operating point. Fix: a PMOS pull-down on the
  reference node, gated by EN.

- **Aux paths came on about 10 ns after the envelope.** In the whole amplifier at a constant -2 dBm the Aux1 replica
  nodes read 0.15 V 4 ns after the drive started and 0.70 V after 12 ns, because about 100 uA must lift roughly
  1.2 pF of base network from ground. Fix: a keep-alive floor of 5 uA into each Aux1 input and 10 uA into each Aux2
  input, from ib_ref, which holds the Aux replicas at about 0.67 V. The block bench then gives 1.5 ns at tt and
  2.1 ns at slow_cold from an amplitude step to the replica node within 20 mV of final. The 0.3 ns of the detector is
  not reached at the Aux bases.
- **Floor gate too slow.** 8/1 um floor devices fed by a 5 uA diode left about 450 fF on the gate, which took over
  60 ns to settle. Fix: 2/0.5 um units with a four-unit diode at 20 uA, settling in 3.8 ns.

Second cut (detector on the Main collectors, threshold tied to VCC, fast steering ramp), all figures from the
`adaptive_block` bench on the schematic netlist:

- **VCC-to-current converter never conducted.** A resistor from vcc into the source of an NMOS sat at VCC with
  zero current, because both pushed current into the same node. Fix: the threshold is a tap ratio of an rppd
  divider on vcc, which follows the rail and is flat in temperature.
- **Stacked levels did not fit.** NMOS followers with body effect plus an NMOS steering pair and tail needed a
  replica bias near 1.15 V. Fix: PMOS followers with their bulk on their source, sensing the collector troughs.
- **Detector bias took about 6 ns to settle.** The 300 kohm divider and 40 kohm bias resistors let the bias drift
  through the staircase. Fix: a 75 kohm divider and 10 kohm bias resistors, about 0.6 ns.
- **Ramp far too shallow.** The steering pair alone spread 10 to 90% of full scale over about 0.25 VCC of collector
  amplitude. Fix: a degenerated NMOS gain stage ahead of the steering pair.
- **Cross-coupled PMOS-load gain stage latched at rest.** One output sat at VDD, which gave 1 ns of dead time and
  a 3.5 ns creeping settle. Fix: resistive loads, so the swing is bounded and the gain is a resistor ratio.
- **Reference mirror and PMOS bias nodes too slow.** L = 1 um sinks put about 450 fF on ib_ref, and the PMOS bias
  node carried 60 fF on 5 uA, so the tails came on about 5 ns after EN and the outputs gave 20 to 30 uA meanwhile.
  Fix: L = 0.5 um devices at higher current. A glitch of about 20 uA for 1 ns remains at slow_cold.
- **Hold capacitors slowed the detector.** 20 fF on the detector outputs added delay. Fix: removed; the gain stage
  filters the ripple.
- **Floor 1.6 to 2% of full scale at fast_hot.** Short-channel PMOS at uA currents mirror the floor 1.8 times.
  Fix, partial: a smaller floor current.
- **Off current read during the replica discharge.** Fix: the window moved to 21 to 25 ns after EN falls, past
  the 6 ns discharge of the replica node.

Third cut (fast release, replica-tracked rest level), figures from the `adaptive_block` and `turn_on` benches on
the schematic cores:

- **Release of 2.6 ns.** The outputs settled on the 170 kohm replica pull-down when the steering turned off.
  Attempts:
  1. A detector pull-up of 18 uA with 5 or 7.5 kohm loads moved the threshold to 0.70 to 0.80 VCC and made the step
     slower (1.3 to 1.4 ns to 90%, against 1.08), with full scale down from 75 to 34 uA. Back to 8 uA.
  2. 20 or 40 kohm rppd pull-downs on the outputs cut the release to 1.8 ns, but the rest level is then a fixed
     I R that does not follow VBE, so the floor at fast_hot would pass 1%. Dropped.
  3. Outputs returned through a resistor to a replica-VBE node with 200 fF on it released in 1.2 to 1.6 ns, but
     the node moved 35 mV between on and off. A single Nx=30 device at zero current stopped the run (timestep too
     small); three Nx=10 devices work.
  Fix kept: a rest node at the VBE of 30 replica units fed with 100 uA, each output unit returned to it through
  10 kohm, sinks that take the ramp floor back out, and a 10 uA floor in the ramp diode. The current falls to 1%
  of full scale in 0.69 ns at tt (was 2.0), 0.64 ns at slow_cold and 0.83 ns at fast_hot, and the floor is 0.005
  to 0.06% of full scale. VDD current rises from 185 to 408 uA at tt.
- **Turn-on 3.4 to 3.6 dB below Main's own 1 dB input at tt and fast_hot.** A threshold at 0.72 VCC with a gentle
  ramp gave no figure at tt and slow_cold, because full scale fell to 41 and 25 uA and a tenth of it sat in the
  floor. A 0.24 VCC threshold with a 16u steering pair gave 2.73, 4.13 and 2.54 dB. Fix kept: 0.25 VCC, 40 uA a
  side into 7.5 kohm in the gain stage, a 120 uA steering tail: 2.73 dB at tt, 2.19 at slow_cold and 2.56 at
  fast_hot (turn_on bench, schematic cores, earlier base feed). On the extracted cores with the reworked base feed
  the same threshold gave 3.67, 3.28 and 3.25 dB, because Main with a stiff tap compresses later. Rth at 43 um
  gave 2.11, 2.94 and 1.74 dB but only 36 uA of full scale at slow_cold. Rth at 38.9 um (0.27 VCC) gave 2.30,
  2.55 and 2.83 dB with 67, 51 and 89 uA of full scale, and 2.59, 3.06 and 3.05 dB once the base feed's
  feed-forward capacitor came out. Fix kept: Rth at 41 um (0.28 VCC), 2.43, 2.80 and 2.83 dB with 59, 44 and
  82 uA of full scale (turn_on bench, extracted cores).
- **Still open: turn-on at the crossed corners.** 8.69 dB at fast_cold_low, where Main expands by 1.6 dB at
  -12 dBm, and -1.65 dB at slow_hot_high, where Main compresses gradually from -20 dBm and its swing reaches the
  threshold only at 0 dBm. In both, Main's compression is not set by its collector swing, so a threshold that
  follows VCC cannot track it.
- **Still open: the detector reads about 40 mV lower on a falling envelope than on a rising one**, the pull-up
  current against the capacitance on its output. Less capacitance costs sensitivity and ramp slope, which the
  tracking needs.

Fourth cut (settling of the Aux turn-on), on the extracted cores. "Shortened tran" is the tran deck run by hand
with extra saves at tt: -20 dBm, then -8, -6 and -4 dBm in 3 ns steps, and separately the back-off step alone.
The design of the last attempt is commit ce31a57 on the `settle` branch; it was reverted, see the end.

- **rep_a1 overshoots the envelope step, not ct.** In the shortened tran rep_a1 rose 0.5 ns after the step,
  peaked 2 ns after it and fell back by 16 mV (-6 dBm) and 9 mV (-4 dBm), while the ramp node and the output
  current rose without overshoot and ct followed rep within 2 mV. The replica base in the path core lagged rep
  by about 0.45 ns. Its 38 kohm base resistor with the base capacitance makes the replica input inductive, so
  rep runs ahead of the replica's own VBE and falls back once the base catches up. Near -4 dBm the output moves
  by up to 0.09 dB per mV of ct. Attempts:
  1. A series RC from each output to ground (2.7 kohm with 150 fF, 5 kohm with 80 fF, 2.7 kohm with 80 fF) to
     damp the node. The capacitor has to follow the DC step and slowed the rise, 0.40 to 0.59 dB at -6 dBm
     against 0.30. Dropped.
  2. A gain stage twice as fast (loads and degeneration halved at twice the current): 0.38 and 0.33 dB at -6
     and -4 dBm against 0.30 and 0.40. A steering pair of 8 um moved the threshold. Dropped.
  3. A plain diode-connected unit beside each Aux replica unit in the adaptive bias, with every output PMOS, output
     sink and Rv doubled and the rest-node feed and diodes doubled too, so that the ratio and the rest level hold.
     The rep overshoot at -4 dBm fell from 9 to 2 mV. Tran at tt: the sweep steps settle to 0.006, 0.124, 0.055 and
     0.055 dB from -6 to 0 dBm (0.384, 0.385, 0.196 and 0.143 before), but settle_db reads 0.817 from the back-off
     step (below). OP1dB 12.50 dBm, PAE at back-off 16.5%, turn-on 2.49 dB (turn_on), envelope lag 0.96 ns and gain
     difference 4.75 dB (envelope, against 0.94 and 4.20).
- **The detector bias drifts through every step.** The sense capacitors pump dp down by 10 to 20 mV when the
  carrier steps up, and the 10 kohm bias resistors with the 75 kohm divider take about 2 ns to bring it back, so
  e and the Aux current creep through each 3 ns step (e rose 1.4 to 3.5 mV in the last 2 ns of the -6 and -4 dBm
  steps). Attempts, on top of attempt 3:
  1. Bias resistors at 2.5 kohm and the divider at a quarter of its resistance, made 2 um wide (45 uA from vcc).
     vb recovered within 0.5 ns, but the wide resistors added about 2.5 fF to the 13 fF shunt, the dp swing fell
     3.5% and the threshold rose with it: at a constant -4 dBm for 12 ns e settled 10 mV higher and Pout at
     7.47 against 8.36 dBm. Tran at tt: settle_db 0.209, but OP1dB 10.60 dBm and PAE at back-off 13.4%.
     Dropped.
  2. The same with bias resistors 0.5 um wide and 4.75 um long, which add no capacitance at dp (commit ce31a57).
     Tran, sweep steps at most / back-off step / OP1dB / PAE at back-off: 0.134 dB / 0.936 dB / 12.73 dBm / 16.7%
     at tt, 0.150 / 1.735 / 11.80 / 15.3 at slow_cold, 0.148 / 0.299 / 13.47 / 17.2 at fast_hot, against 0.385 /
     0.38, 0.607 / 0.95 and 0.451 / 0.09 before (tran at tt on b292208, and corner sweeps from -18 dBm with the
     same adaptive bias and base feed). turn_on 2.53 dB, wakeup 15.3 and 13.7 ns, envelope 0.94 ns and 4.75 dB,
     aux_ratio 0.865 and aux_phase 85.6 deg, all at tt. The collector peak rose to 1.639 V at tt and 1.894 V at
     fast_hot.
  Reverted, because settle_db itself got worse at tt and slow_cold and the envelope gain difference did not
  improve. Attempt 3 with the bias fix cut the worst sweep step by three to four times at every corner, and
  what sets settle_db is now the back-off step.
- **Still open: the back-off step cannot settle in 3 ns.** It starts from no carrier, so it holds the whole Aux
  turn-on from rest. e slews from its idle level of 1.11 V to about 0.92 V in 0.75 ns and the gain stage leaves
  saturation (x1 from 0.63 V), so ct starts to move 1.0 ns after the carrier and arrives 2.25 ns after it. Its
  figure grows with the drive at which it runs: the design of b292208 gives 0.38 dB at -6.91 dBm and 0.86 dB at
  -6.51 dBm (shortened tran at tt), so any change that raises OP1dB or the Aux current there reads as a worse
  settle_db.
- **A resistor across the gain stage outputs shortens the turn-on from rest but softens the ramp.** With 20 kohm
  (an ideal resistor, decks run by hand on the netlists of ce31a57) from x1 to x2, the gain stage no longer
  saturates at rest and ct starts 0.25 ns earlier. Tran at tt: settle_db 0.403 (worst sweep step 0.156 dB, the
  back-off step at -7.20 dBm 0.40 dB), OP1dB 12.31 dBm, PAE at back-off 16.0%. Envelope at tt: lag 0.84 ns, gain
  difference 3.56 dB. The turn-on margin grew to 4.33 dB (turn_on at tt, limit 3), so the threshold would have
  to rise by about 1.5 dB with it. Not kept, and not run at the other corners.

- **Aux rest level below the base feed's range** (attempt 1 on the Aux tap offset, see the base feed notes). A
  resistor in series with the rest diodes lifts vr and both Aux replica nodes. Decks run by hand on the schematic
  adaptive_block bench at fast_hot, with an ideal resistor: rep_a1 at rest 460, 492 and 519 mV for 0, 1 and 2 kohm,
  floor_q1_pct 0.038, 0.095 and 0.21%, rise_ns 0.57, 0.45 and 0.39, and turn_on_db -2.34, -2.63 and -2.85 dB. The
  floor holds, but the Aux turns on 0.29 to 0.51 dB earlier, which would take the turn-on margin at fast_hot (2.83 dB,
  limit 3) out of its window unless the threshold moved too. In the whole amplifier rep_a1 rests about 50 mV lower
  than on this bench, because the feed's level shift draws 5 uA through the 10 kohm. The feed needs rep near 0.6 V at
  tt to hold 10 mV, about 100 mV more, which extrapolates to a floor near 0.7% and a turn-on about 0.9 dB earlier at
  fast_hot. Dropped without a tran.

Fifth cut (threshold over temperature and process), from the hot corners of `benches/hot.toml` (`make hot`):

- **OP1dB and PAE at back-off missed at 85 C with typical and slow devices.** The tran bench on the extracted
  cores, nothing changed but the corner, gave 6.50 dBm and 6.37% at tt with both rails nominal, 5.61 dBm and 5.73%
  with both rails low, and 3.41 dBm and 3.59% (rails low) and 4.12 dBm and 3.70% (rails high) with the slow
  devices, against 7 dBm and 8% (run at commit 38ccc8d). The Aux came in after Main's own 1 dB point. The
  turn_on bench missed it, because its turn-on is a tenth of whatever current the top of its sweep reaches. Read
  at Main's own 1 dB input, the Aux1 replica current was 30 uA at fast_hot, 20 at tt, 14 at slow_cold, 9 at tt and
  85 C, 7 with the rails low and 4 with slow devices and high rails (turn_on bench).
- **Cause.** The adaptive_block bench turns on at 0.756 to 0.782 of VCC at all seven corners, so the detector
  holds its threshold. Main moves. At slow_hot_high its pair stays linear up to its 1 dB point while its driver
  compresses by 1.9 dB from -12 to -4 dBm, and it has no class-AB expansion to spend, so Main is 1 dB down at 1.17 V
  of differential swing against 1.33 V at tt (turn_on bench with Main's nodes saved). Run with one process
  setting at a time moved to typical, the current at Main's 1 dB input rose from 4 to about 13 uA for the HBT
  models, to about 8 uA for 27 C, and did not move for the MOS, resistor and capacitor corners. With bcs HBT models
  at tt and 85 C it was 26 uA. A threshold that is a fixed share of VCC cannot follow that.
- Attempts, decks run by hand on the run folders of the hot corners:
  1. The Main driver at 1.3 and 1.6 times its current (its bias-generator mirror scaled): OP1dB and PAE at tt and
     85 C 7.02 dBm and 6.87%, and 7.30 dBm and 7.04%; 3.94 dBm and 3.99% with slow devices and low rails. Dropped.
  2. The Aux drivers from the PTAT core: 7.23 dBm and 7.00% at tt and 85 C, and 6.36 dBm and 5.96% with ib_ref
     from the PTAT core as well. Dropped.
  3. A lower threshold at the hot corners alone (Rth at 35 and 29 um, 0.25 and 0.22 VCC): 10.93 dBm and 12.7%, and
     12.55 dBm and 14.9% at tt and 85 C; 3.70 dBm and 3.79%, and 7.86 dBm and 7.61% with slow devices and low
     rails. The threshold is the lever, but a shift with temperature alone would move the fast_hot turn-on, 2.83 dB
     of its 3 dB window, out of its row.
  4. An ideal current into `vbr` scaled as a PTAT current over npn13G2 beta (3.5 uA at tt), Rth at 50.4 um: every
     hot corner met and tt unchanged, but the slow_cold turn-on rose to 3.27 dB, because `vb` and `vbr` rose by
     46 mV and squeezed the follower bias at VDD 1.14 V.
  5. The same as an ideal current from `vb` to `vbr` (2.0 uA at tt, Rth at 49.9 um), which leaves both levels in
     place: 10.7 dBm and 12.4% at tt and 85 C, 9.56 dBm and 11.1% with low rails, 11.2 dBm and 10.8% with slow
     devices and high rails, turn-on 2.43, 2.82 and 2.72 dB at tt, slow_cold and fast_hot.
  6. The beta reference on transistors with an NMOS-input transconductor: its output moved by 2.9 uA between VDD at
     1.14 and 1.20 V. With emitter followers from VDD and a PMOS-input transconductor it held, and a floating
     output through a PMOS mirror into `vbr` met the hot rows where it ran (11.14 dBm and 12.7% at tt and 85 C,
     11.51 dBm and 11.2% with slow devices and high rails), but the operating point then failed at every corner
     with VDD at 1.14 V, transient fallback included. A follower base tied to VDD put a 1.14 V junction into the
     first iteration, and the current into `vbr` from VDD made gmin stepping meet a singular matrix at an rppd
     node of the extracted cores.
  7. Long mirror devices in the adaptive bias (1 by 6 um) put about 1 pF on `ib_beta`, which 1.5 uA charged in
     about 300 ns, so the adaptive_block bench, which starts from EN, read its threshold without the correction.
  8. The beta reference with a degenerated transconductor (2 kohm a side on a 68 uA tail, an 8 by 1 um NMOS
     mirror load) sourcing into a 2:3 NMOS mirror of 1 by 3 um devices in the adaptive bias: every hot corner met
     (`make hot` at commit 19a4e18), but PAE at back-off under mismatch fell to 6.09% at tt in one of the 8
     samples (clean-clone CI run of 19a4e18). That sample's correction current was 4.23 uA against 5.76 uA: the
     output was the difference of two 34 uA halves, so each percent of mirror mismatch moved it by 0.34 uA, and
     the small adaptive-bias mirror added its own draw.
  9. No degeneration on a 25 uA tail, the output sinking straight from `vb` (no mirror in the adaptive bias), with
     a 32 by 1 um pair and an 8 by 4 um mirror: PAE at back-off under mismatch 9.44 to 17.6%, but with gates four
     times as large on the tail and mirror nodes the mirror gate stayed under 80% of its final voltage until
     13 ns after EN at slow_cold, Mpc sourced into `vb` before the mirror turned on and held `vb` up to 140 mV
     above its final level for about 8 ns (wake-up deck at slow_cold with `vb`, the tail and the mirror gate
     saved), and the wake-up run at slow_cold still drifted at 25 ns, so `wake_time` refused it; turn-on
     tracking at slow_cold 3.10 dB (sign-off run on the working tree, not committed). A 4 by 2 um mirror alone left the turn-on at 3.16 dB and the wake-up refused.
  While trying these, the operating point of the tran deck at 85 C with slow devices and low rails failed (gmin
  stepping, source stepping and the transient fallback) for most small changes of the correction, the design of
  attempt 8 with one tail unit fewer included. Five failing decks all converged with npn13G2 self-heating off on
  every HBT; gminfactor, gmin, rshunt, vntol, noopiter and KLU did not make them converge reliably. The kit's
  self-heating stays on. With the kept design the tran deck converges without the transient fallback at tt,
  fast_hot and the four hot corners, and at slow_cold only through it, as the tran and envelope benches did there
  before this change (pending list).
  Fix kept: the beta reference in the bias generator (Qbc with 250 kohm, Qba with 2 kohm, a 16 by 0.5 um PMOS pair
  without degeneration on a 25 uA PTAT tail, a 4 by 2 um NMOS mirror), whose output sinks from the adaptive bias's
  `vb` through a pin of that block; `vb` comes from two dividers on VCC. The wake-up at slow_cold reads 15.24 ns
  and the turn-on 2.85 dB there (`signoff sim` at slow_cold). The tran and turn_on benches carry
  `.option rshunt=1e12` for the operating point. The figures are in the README and `doc/hot_corners.md`.

## Whole amplifier

- **First cut: OP1dB read 4.7 dBm at tt from unsettled steps.** The tran bench stepped the drive every 1.5 ns
  while the Aux bias took over 6 ns, so every large-signal figure came from a half-finished turn-on. The settled
  5 ns-step bench gives 13.08 dBm, 17.1% and a Main load change of 34.8% on the same netlists (tran bench at tt,
  first-cut cells). Fix: the settled bench with its own settle_db row, and the second cut below.
- **Second cut: Aux gain 14 dB under Main's.** With the Aux drivers at 0.47 and 0.96 mA the path_block bench gave
  8.8 dB of Aux gain against 22.5 dB for Main at the lowest drive, and in the amplifier Aux1 delivered 74% of
  Main's current at +6 dBm. Fix: Aux drivers at 1.2 and 2.4 mA. The tran bench at tt then shows equal Aux1 and
  Aux2 drive at the driver collectors at every level.
- **Second cut: Aux2 drive 1.6 times Aux1's.** The splitter had been tuned against class-A path inputs. Fix: the
  splitter search reruns against the measured inputs of the new stages, Aux off and on (`splitter_search`).
- **Second cut: Main back-off reactance -33 ohm.** The baluns leave a capacitive Main port. Fix: a centre-tapped
  choke across the Main collectors, which also returns the second harmonic, and the balun ratios set again on the
  combiner bench (1.8 for B1, 1.4 for B2). The tran bench at tt reads -10.5 ohm.
- **Wake-up slowed from 8.9 to 15.4 ns at tt.** The driver currents now follow the temperature-flat reference,
  whose VBE/R loop settles to 10% in 11 ns (17 ns at slow_cold, bias_block bench), where the PTAT core took 2 ns.
  A 24 ns wake-up run then ended before the tt output had settled, and the post script refused it. Smaller loop
  capacitors (Cx of 13 fF and 7 fF against 24 fF) gained only 1 to 3 ns. Fix for now: 28 ns runs, which show
  15.4 ns at tt and 17.3 ns at the back-off input (sign-off run of this landing), inside the 20 ns limit but with
  little margin.
- **Still open: the Aux turn-on step does not settle in 4 ns.** At tt the Aux bases take about 1 ns to start and
  2 ns more to rise once the Main swing crosses the threshold, and the Main swing dips as the Aux come in, so the
  bias rings for another step (settle_db 1.04 dB at -8 dBm, tran bench at tt, schematic). The two-tone bench shows
  the same as a lag of about 1.75 ns and 3.2 dB between rising and falling envelope. The adaptive bias itself rises
  in 0.2 ns in its block bench; the slow parts are its start near the threshold, its 2.6 ns release and the base
  feed's 1 to 3 ns rise.
- **Still open: turn-on 3.1 to 4.1 dB below Main's own 1 dB input at tt.** Raising the threshold from 0.25 to
  0.27 VCC moved the turn-on input by 0.2 dB, and a larger shunt in the sense divider (13 fF, then 17 fF) by 0.4
  and 0.3 dB more, because the Main swing compresses there. With 17 fF the Aux bias reached only 40% of its full
  scale at the top of the sweep, so 13 fF is kept (turn_on bench at tt, schematic).
- **Still open: collector peak over 1.6 V.** The peak sits on the Aux1 collectors (node A1), at the top step and
  at the edges of the steps. A1 is the far end of TL1, whose voltage is Zo times Main's fundamental current, so
  it passes Main's own swing once Main's load falls under Zo at the top of the sweep, where the Aux pairs
  saturate and cannot carry their share. The stiff base feeds removed the sag that used to cap the drive, and the
  designed limit of the plan (the driver current capping the drive of each pair) is not built. Attempts (tran,
  extracted cores):
  1. A centre-tapped choke at A1, returning its second harmonic: 1.76 to 1.61 V at fast_hot before the driver
     collector tuning, which then gave back 1.5 dB of gain and 1.70 V.
  2. The B1 ratio at 1.6 and 2.0 against 1.8 (reworked feed and adaptive bias, before the splitter skew):
     1.75 and 1.81 V against 1.78 V at fast_hot.
  3. A stronger common-mode return at A1 (1.5 nH a side against 3 nH): 1.88 against 1.89 V at fast_hot.
  4. Traps at 3 f0 and 4 f0 on each A1 side (20 fF each, the A1 choke at 0.6 nH to take them up), on top of
     common-mode attempt 2 under Output combiner: 1.629 V at tt and 1.728 V at fast_hot, with the Aux phase at
     79.8 degrees at tt. At the fast_hot top step the A1 peak of 1.845 V is made of 0.853 V DC, 0.637 V of
     fundamental, 0.241 V of differential 3 f0 and 0.060 V of 4 f0 common mode. B1's primary and the Aux1 device
     capacitance resonate differentially near 3 f0 (about 100 ohm in an AC run of the combiner). The traps took
     the third harmonic out, but the fundamental rose to 0.795 V, because the saturated Aux1 pair still pulls A1
     down to about 0.05 V and the peak stays near twice the DC minus that trough. Dropped.
  5. A clamp of two diode-connected npn13G2 (Nx = 20) from each A1 side to ground, which passes 0.5 mA at 1.5 V at tt
     and 4.3 mA at fast_hot (DC sweep of the stack), on top of common-mode attempt 3: every tran run stopped with
     "timestep too small" at a step edge (5.1, 8.1 or 17.1 ns), in a Main or Aux1 output device at tt and fast_hot and
     in a clamp device at slow_cold. That held with the clamp's self-heating on or off (six runs with the A1 choke at
     1.5 nH, two at 3 nH). No figure. Dropped.
  The common-mode attempts under Output combiner moved the peak too: attempt 1 gave 1.579 V at tt, attempt 2
  1.635 V at tt, and attempt 3 (dropped) 1.558, 1.473 and 1.800 V at tt, slow_cold and fast_hot. With attempt 3 the
  peak at fast_hot is on A1 alone (Main 1.58 V, Aux2 1.60 V), again mostly DC, fundamental and 0.21 to 0.26 V of
  differential 3 f0. Note that the collectors sit 30 to 85 mV below VCC at the top step (A1 0.818 V, Aux2 0.787 V,
  Main 0.765 V at tt), because the Q = 12 series resistance of the windings also acts at DC. A winding has less
  resistance at DC than at 28 GHz, so these peaks may be low by up to that much.
- **Main back-off reactance -31.7 ohm at tt after the splitter skew.** With the Aux currents at the right phase,
  the Main port at back-off turned capacitive (tran at tt, extracted cores). Fix: the Main choke at 0.6 nH
  against 1.0 nH, which gives 9.6 ohm at tt in the sign-off run of this landing.
- **The back-off step did not settle in 3 ns.** Its output changed by 0.38 dB (tt), 0.95 dB (slow_cold) and
  0.10 dB (fast_hot) between its last two windows in the sign-off run of c1e63a8, so PAE at back-off was read
  from a ringing Aux turn-on. The step starts from no drive, so it holds the whole Aux turn-on from rest (see the
  adaptive bias notes). Fix: the back-off run lasts 6 ns (`t_dwell_bo`). At tt its output then reads 6.155,
  6.088, 5.952 and 5.917 dBm at 5, 6, 7 and 8 ns, its last two windows differ by 0.036 dB, and PAE at back-off is
  15.44% against 15.49% from the 3 ns step (tran at tt, extracted cores, commit 8b782fe). In the sign-off run of
  1c8e9fd the 6 ns step settles to 0.012 dB at fast_hot but only to 0.107 dB at slow_cold, which stays open
  under the settle row.
- **PAE at back-off spreads from 8.9 to 20.5% over the 8 mismatch samples at tt** (sign-off run of c1e63a8). The
  back-off input (-6.91 dBm at tt) sits 1 dB above the Aux turn-on (-7.86 dBm, turn_on bench), where the Aux
  current rises fastest with the drive, so any shift of the threshold moves the Aux current there. The
  adaptive_block bench with 8 mismatch samples at tt (schematic, run at commit f3947e9) gives a turn-on swing of 0.727 to 0.829 VCC
  (sigma 0.039), which is -2.76 to -1.63 dB in drive (sigma 0.43 dB), and a full scale of 77 to 103 uA into the
  Aux1 replica. Samples whose Aux come in early spend their DC current at a low efficiency at back-off. Not
  mended: larger detector and gain-stage devices would cut the offset at the cost of the capacitance on the sense
  divider and the ramp, which the tracking and the envelope rows need.
- **Still open: gain ripple 1.84 dB at tt (1.73 slow_cold, 1.71 fast_hot), mostly Main's own expansion.** The
  tran bench at tt on the extracted cores gave 12.46 dB at -20 dBm and 13.65 dB at -10 dBm, with the Aux pairs
  still off. A hand copy of that deck with the Main bases and the tap current saved split the path up from -20 to
  -10 dBm:
  the driver's collector voltage over the input fell by 1.15 dB, the interstage (driver collector to the bases)
  stayed within 0.1 dB, and the pair's fundamental collector current over its base voltage rose by 2.3 dB. The
  pair already sees 36 mV a side of base drive at -20 dBm, about 1.4 VT, and the feed holds its base voltage,
  so it rectifies like a class-AB stage: its collector current rises from 4.4 mA at rest to 5.7 mA at -20 dBm and
  13.5 mA at -10 dBm, with the tap moving by under 1 mV. The driver compresses because its 40 ohm emitter holds
  its DC current. Self-heating plays no part within the 3 ns steps: the same hand run with `selft=0` on the four
  pair devices gave 2.25 dB against 2.27 dB. Attempts (tran at tt, extracted cores):
  1. An rppd between the Main feed and the tap, with the feed's 300 fF on its side and another 300 fF at the tap.
     300, 600 and 1000 ohm gave 1.94, 1.60 and 0.84 dB. 1000 ohm sags the tap 9 mV from -20 to -10 dBm, which
     takes only 0.6 dB off the expansion, and 90 mV by +6 dBm. Main then compresses on its base current before
     its swing reaches the threshold, and the Aux come in 2 to 4 dB later: OP1dB 11.1, 7.4 and 5.6 dBm, PAE at
     back-off 14.0, 8.1 and 5.9%. Dropped.
  2. The Main pair current 25% and 50% higher, from an ideal source beside ib_mo (with 100 ohm left in the tap
     from attempt 1). The gain at -20 dBm rose by 1.4 and 2.7 dB and the expansion fell to 0.4 and 0.0 dB, but
     the amplifier reached its 1 dB point at -5.2 and -8.5 dBm, before the Aux could hold Main's compression:
     1.16 and 0.33 dB, OP1dB 7.7 and 5.6 dBm, PAE at back-off 8.3 and 5.6%. Dropped, and 50% is past the
     quiescent budget.
  3. The pair current 25% higher and the driver at 80% (same set-up), which holds the gain at -20 dBm: expansion
     0.24 dB, but Main is 1 dB compressed at -6 dBm before the Aux turn on, so 1.23 dB and OP1dB 5.9 dBm.
     Without its expansion Main compresses at a smaller swing than the threshold expects. A hand run with the
     threshold moved from 0.28 to 0.25 VCC (Rth at 35 um, in a copy of the netlist) gave 0.80 dB and 12.7 dBm,
     and 31.5 um brought the Aux in too early (1.22 dB).
  The same in `bias_gen`: Mmo at 31 units (Main pair 5.7 mA at rest, was 4.4) and the Main driver at eight ib_ref
  pairs (2.4 mA, was 3 mA). Alone it leaves the threshold late: 1.32 dB, OP1dB 7.8 dBm and PAE at back-off 8.5%
  at tt (tran, extracted cores), so it needs Rth at 35 um in `adaptive_bias`. The startup and bias_block benches
  take the core current as a fifth of ib_mo, so with it they read 1.24 times the core current (25.9 uA at tt,
  bias_block). Together with Rth at 35 um (signoff sim on the extracted cores, Rth patched into the schematic
  netlist of the run):

  | Figure | tt | slow_cold | fast_hot |
  |---|---|---|---|
  | gain_ripple_db | 0.79 | 1.07 | 1.43 |
  | Gain at -20 dBm | 12.76 | 10.19 | 14.56 |
  | op1db_dbm | 12.73 | 11.83 | 13.56 |
  | pae_bo_pct | 19.4 | 19.6 | 17.7 |
  | turn_on_margin_db | 1.69 | 1.74 | 2.37 |
  | settle_db | 1.51 | 3.71 | 1.04 |
  | vce_peak_v | 1.686 | 1.462 | 1.936 |
  | aux_ratio | 0.849 | (0.78) | (0.94) |
  | aux_phase_deg | 95.5 | (84.1) | (101.2) |
  | S21, least from 26 to 30 GHz (sp) | 11.65 | 8.24 | 12.36 |
  | k_min (sp) | 27.2 | 32.8 | 21.3 |
  | delta_max (sp) | 0.73 | 0.73 | 0.73 |
  | Wake-up, and at the back-off input (wakeup) | 14.4, 13.8 ns | 17.2, 17.2 ns | 11.3, 12.1 ns |

  Quiescent power (quiescent bench at tt) is 11.18 mW, and at most 13.64 mW over 30 mismatch samples (was
  12.60). Main's own expansion is now 0.33 dB at tt, 0.28 dB at slow_cold and 0.31 dB at fast_hot. What remains
  at slow_cold and fast_hot comes from the Aux turn-on, which lifts the gain 0.5 and 0.4 dB over the gain at
  -20 dBm, and from the 2 dB grid: at fast_hot the last step below the 1 dB point sits 1.0 dB under the gain at
  -20 dBm. The earlier threshold also makes the turn-on ring harder (settling 1.51, 3.71 and 1.04 dB against
  0.39, 0.95 and 0.45), raises the collector peak (1.686 V at tt, 1.936 V at fast_hot, against 1.603 and 1.845),
  and takes aux_ratio at tt to 0.849, just under its 0.85. Those belong to the adaptive bias and are left to it.
  Rth at 37 um with the same bias_gen gave 0.98 dB at tt and 0.89 dB at fast_hot (OP1dB 12.4 and 13.0 dBm, PAE at
  back-off 16.8% at both, aux_ratio 0.855 at tt), but at slow_cold the whole amplifier found no operating point:
  gmin stepping, source stepping and the transient fallback all failed, with the PTAT core resistor of the bias
  generator past its vmax during the search. The bias_gen change with Rth at 41 um fails the same way at
  slow_cold (tran), while Rth at 35 um passes through the transient fallback, as the present design does. The
  quiescent bench at slow_cold still finds its operating point with it (7.95 mW).
  Dropped from the branch for that reason (commit 02e9e39, reverted): it would take the slow_cold tran rows with
  it, and it only helps together with a threshold move that belongs to the adaptive bias. To land it, the
  slow_cold operating point must be found without the fallback first, and the two benches' divisor of 5 must
  follow Mmo. Not run: PAE at back-off under mismatch, and any bench at the crossed corners.

## Extracted cores

- **Collector capacitance beyond the line capacitor.** The path block bench on the extracted cores gave 125.0 fF a
  side at the Main collectors (on), 117.4 fF at Aux1 (off) and 226.7 fF at Aux2 (off), against 88.1, 79.2 and
  158.8 fF for the schematic cores with their wire loads (path_block at tt). Main and Aux1 then carry more than the
  113.7 fF of TL1's first capacitor, which would have to go negative. Fix: the Main choke also takes up 15 fF
  (cabs), and a third centre-tapped choke (3 nH a side) at A1 takes up 10.8 fF there, so both line capacitors stay
  positive. The combiner bench at tt gave a Main load change of 4.7% with them and the Main choke at 1.0 nH (5.1%
  before), and 1.1% with the choke at 0.6 nH (sign-off run of this landing).
- **The whole-amplifier tran did not finish in 20 minutes on the extracted cores.** Magic's extraction holds 29
  nets in path_1x and 58 in path_2x that connect to no device and no port, beside the ends of the rppd segments,
  and signoff ties each to ground through 1e15 ohm. With those near-singular nodes ngspice's default Sparse solver
  spent 59 of 86 s refactoring in the first 5 ns of the tran deck (fast_hot), against 1.5 of 14 s on the
  schematic, with the same time points. KLU ran the same 5 ns in 12.6 s and gave the schematic tran figures within
  0.01 dB and 0.01 points of Sparse at tt, but its operating point failed at slow_cold (sp and tran benches), so it
  was not kept. Fix: `layout/reduce.py` eliminates the floating nets exactly (Kron reduction of the capacitance
  matrix), which keeps their coupling between the other nets, and the models configuration simulates that netlist
  (`extracted` key). The same 5 ns then took 58.5 s with Sparse, against 51.6 s for the schematic run beside it
  on the loaded machine.
- **S21 1.5 dB lower on the extracted cores.** S21 fell from 11.0 to 9.3 dB (least over 26 to 30 GHz, sp bench
  at tt) and to 6.1 dB at slow_cold. An AC run of the path block fixtures showed the gain peak moved from 26 to
  24 GHz, and the driver collector with it. The drawn core puts 33 fF on drv_c, half of it to the bypassed
  emitter, against the 5 fF estimate. Scaling the interstage windings did not move the peak. Fix: a shunt
  inductor through a 2 pF block at each driver collector (0.55 nH for 1x, 0.275 nH for 2x), chosen by an AC run
  of the path block fixtures over 0.4 to 1.6 nH and then by the sp bench at tt over 0.45 to 0.55 nH. The sp bench
  then gave 11.0 dB at tt and a lower -3 dB edge of 24.8 GHz (before the base feed rework; the sign-off run of
  this landing gives 11.0 dB and 24.3 GHz).
- **Operating point failed at slow_cold on the extracted cores.** With the Aux pairs at the bottom of their
  bias, ngspice's gmin and source stepping both failed and the transient fallback failed in the sp bench's
  class-AB state. The schematic had passed, and capacitance plays no part in the operating point, so the
  matrix order alone decided it. `rshunt=1e12` in the sign-off options passed it, but it delayed the wake-up at
  slow_cold past the 25 ns run: 1 pA per volt at every node is not small against the start-up currents of the
  bias generator at -20 C (wakeup at slow_cold, 4d8ae3d: 15.6 ns without it, drifting with it, and drifting on
  the schematic with it). Fix: no rshunt in the sign-off options, and the sp deck alone carries it, where the
  operating point is not a start-up and 1e12 ohm is nothing against the small-signal impedances. Starting from
  gmin stepping (`noopiter`) instead passed with the earlier base feed but failed with the reworked one.
- **Wake-up of 26 ns at slow_cold with the carrier just above the back-off input.** The wake-up rows ran at -10
  and -8 dBm, and -8 dBm lies 3 dB under the slow_cold back-off input and below the Aux turn-on. Hand runs of the
  wakeup deck on the whole top level at slow_cold (extracted cores, commit 074ecdd, runs of 36 to 40 ns) gave
  18.1 ns at the back-off input of the tran sweep (-4.89 dBm), 25.8 ns at -4 dBm and 26.6 ns at -3 dBm. With
  `selft=0` on every npn13G2 the -4.89 dBm case read 18.3 ns, so self-heating plays no part. The waveforms of the
  -4 dBm run show three slow nodes, one after another:
  1. The driver base nodes. Each charges its 0.56 pF input capacitor (two in Aux2) from its bias current alone,
     33 uA for Aux1 at slow_cold: ib_a1d rose at about 32 mV/ns and reached 0.84 V at 28 ns, while the Main
     driver's node (82 uA) settled at about 16 ns.
  2. The VBE/R branch, which carries most of ib_ref and half of each driver current. Its mirror gate slewed down
     from VDD on Ma's 9 uA for about 5 ns, and Cx then charged towards Ma's current times R2, only 1.25 times
     the final VBE/R current at slow_cold: ib_ref within 3% at 18 ns (bias_block bench, schematic).
  3. The beta reference. Qbc takes its base current through 250 kohm of rppd, whose own capacitance sets a time
     constant of about 8 ns at slow_cold (ib_beta within 3% at 26 ns in the block bench, and at 8 ns with that
     resistor made ideal), so `vb` rose about 7 mV from 14 to 32 ns and the output fell 0.8 dB meanwhile.
  Attempts (hand runs of the wakeup deck at slow_cold, -4 dBm, the bias_gen netlist edited):
  1. A boost of the driver base nodes alone: 19.5 ns. The Aux then came on only once ib_ref arrived, 10 to
     16 ns after EN, with an overshoot.
  2. With it, the VBE/R loop sped up by a four-unit Mn (4 um wide, one device) and no Cx: 19.1 ns, now set by
     the beta reference's drift, and the wide Mn mirrored 1.2 to 5.3% more current than Md.
  3. With both, the beta followers at twice the current on half of Rbb and Rba, Mn as four units of Md and Cx
     at 3 um: 13.2 ns at -4 and at -3 dBm, 9.4 ns at tt and 7.1 ns at fast_hot at their back-off inputs. Rba
     went back to 2 kohm, because at 1 kohm the bias_block bench's operating point failed at slow_cold.
  Dropped on the way (bias_block bench at the three corners): one unit of Mp against two of Mx (ib_ref peaked 1.6
  to 2.0 times its final value and settled in over 20 ns); R2 halved with the branch currents doubled, and Ma at
  5 or 6 units, whose operating points failed at slow_cold (a NaN in the self-heating limiter); Ma at 4 units with
  Re cut to 16 um, which rang longer; a kick NMOS on the VBE/R gate from the start-up kick, which held the kick
  on (67 ns at slow_cold); capacitive kicks of that gate and of Cx from EN, worth about 1 ns.
  Fix: the driver base boost in the bias generator (PMOS from VDD into ib_md, ib_a1d and
  ib_a2d while a NAND of EN and an RC-delayed EN is low, clamped by each driver's replica), Mn as four units of Md
  and Mp as eight units so that the VBE/R gate slews four times faster with the same currents, Cx at 3 um, and
  the beta followers at 168 uA each on 125 kohm. The wakeup bench now runs the corner's own back-off input from
  the tran sweep (`benches/backoff_inputs.spice`) and 1 dB above it, and `make test` fails when that table is
  more than 0.3 dB away from the sweeps of the sign-off run.
- **PAE at back-off under 8% in two of the eight mismatch samples** (7.67 and 6.25% in samples 4 and 6 at tt,
  OP1dB 7.1 and 6.2 dBm, clean-clone CI runs of 462ca5c and 286ce96; the sign-off run of 4fca183 gave 12.6 to
  17.5% with the same seeds). The circuit before the wake-up repair with that repair's eleven bias generator devices
  added unconnected gave 7.79 and 6.33% in hand runs of the sample decks: new devices only shift the random draws of
  the blocks instantiated after them, so the sensitivity is the circuit's own.
  Cause, from the turn_on bench under the same 8 samples at tt (Aux held off, commit 39e9b52, `signoff sim ...
  turn_on --samples 8`): Main alone saturates at 6.96 to 7.20 dBm of output in every sample and is 1 dB down at
  5.8 to 6.4 dBm of output, while its gain at -20 dBm spreads from 10.0 to 14.2 dB (its centre tap sits up to
  5 mV off its replica node); but at the same Main output of about 6.5 dBm the Aux1 replica current ranged from
  12.8 to 82 uA, and in sample 4 it reached no tenth of its top inside the sweep. The threshold moves, not Main's
  compression. In the adaptive_block bench (12 samples at tt, the kit's mismatch switched off by `mm_ok=0` on
  device groups) the turn-on swing spread 0.039 VCC (sigma); 0.027 with the gain pair's mismatch off, 0.039 with
  the followers' off and 0.011 with both off, so the 3 by 0.13 um gain pair gave about 0.037 and the 0.5 by
  0.13 um followers about 0.026. In the whole amplifier the bias generator adds the spread of `ib_beta`: 4.5 to
  8.9 uA over 16 samples of the bias_block bench (sigma 20%), which moves `vb` by 12 mV (sigma) against a
  threshold of 237 mV. The kit draws an npn13G2's mismatch once a device whatever its size, and each beta follower
  was a lone unit.
  Attempts (`signoff sim` on the working tree, tran bench with 8 samples at tt on the extracted cores):
  1. The detector scaled: followers 3 by 0.13 um at 48 uA, gain pair 16 by 0.35 um with its degeneration split
     around a common tail, the sense divider at 62 over 34 fF in pairs of unit capacitors, the threshold
     dividers 1 um wide. Turn-on spread 0.014 VCC in the block bench (16 samples). In the turn_on bench the Aux1
     current at 6.5 dBm of Main output then ran from 25 to 66 uA and followed each sample's `vb`, which sat -15 to
     +14 mV from its nominal (operating points of the sample decks): `ib_beta` now set the spread. Not run in tran
     on its own. The plan names an npn13G2 detector here; at equal gate capacitance it matches about as well as
     these followers (2.5 mV at 4.6 fF against 3.5 mV at 3.9 fF, hand AC runs at tt), and its emitter would sit
     about 0.75 V under `vb`, below the NMOS gain stage's input range at VDD 1.14 V, so it was not built.
  2. With each beta follower as four units (`ib_beta` spread 9%, bias_block bench, 16 samples): 12.0 to 16.3% and
     9.9 to 13.6 dBm in seven samples, but 6.59% and 6.42 dBm in sample 7, whose gain dipped 1.1 dB below its
     -20 dBm gain at -4 dBm before the Aux came in at -2 dBm; its replica node `er` sat 20 mV low (one replica follower with
     its threshold 2.7 sigma low, the other 2 sigma short, and the follower current 14% low through the `ib_ref`
     mirror; operating point of the sample deck). The
     divider's 14.5 fF more a side (AC run of the block alone at idle) had also moved the Main reactance at back-off from 10.6 to -4.4 ohm and the
     Main load change to 9.5% at tt, and the turn-on tracking to 1.97, 1.58 and 1.47 dB at tt, slow_cold and
     fast_hot (from 2.43, 2.88 and 2.68).
  3. With the Main choke absorbing that load (`csense`, 14.7 fF from the divider's values, in
     `spice/harka.spice`) and the threshold 2% lower (`vbr` from 0.43 to 0.44 VCC): 13.7 to 17.3% and OP1dB
     11.1 to 13.7 dBm over the 8 samples; at the nominal tt 12.9 dBm and 15.6%, turn-on tracking 2.32, 1.84 and
     2.35 dB (turn_on bench at tt, slow_cold and fast_hot).
  Fix kept: attempt 3. It costs 84 uA more from VDD in the adaptive bias. At tt the collector peak rose from 1.605
  to 1.661 V, the worst step's settling from 0.42 to 0.66 dB and the Main load change from 1.7 to 6.2%, while
  the gain ripple fell from 1.83 to 1.41 dB (tran at tt, working tree).
- **Operating point at 85 C with slow devices and low rails.** With the circuit of the mismatch repair, `make hot`
  failed its operating point there with the default gmin of 1e-12 S (gmin stepping, source stepping and the
  transient fallback; a NaN in the npn13G2 self-heating limiter), while the three other 85 C corners converged.
  Hand runs of that deck's operating point with `gminsteps=100`, `srcsteps=100`, `itl1=1000`, `noopiter`,
  `vntol=1e-5` or `abstol=1e-11` failed too; `gmin=1e-10` found it, but `make hot` with that gmin then failed at
  typical devices with low rails and at slow devices with high rails. Of gmin at 1e-12, 1e-11, 3e-11, 1e-10, 3e-10
  and 1e-9 S, only 3e-10 found the operating point at all four corners without the transient fallback (operating
  points of the four tran decks, run by hand). Fix: `benches/hot.toml` runs with gmin at 3e-10 S; the locked
  corners keep the default. The operating point of the whole amplifier at 85 C stays this fragile.

## Planted faults

- **A start-up kick left unconnected is not caught by the start-up row.** With the kick transistor's drain on a net
  of its own, the core still started after the 10 us supply ramp at every corner (20.9 uA at tt), because the mirror
  gate starts at ground and the PMOS conduct as the supply rises. The kick matters on EN rising with the supply up,
  which the start-up row does not exercise. The planted fault is therefore the EN-gated pull-up with its gate on
  ground, which holds the core off after power-up (0.00002 uA at tt).
  Fix: the start-up bench now ramps the supplies with EN held low, which parks the core in its zero-current state
  with the mirror gates at VDD, and raises EN with a 0.1 ns edge afterwards. The kick left unconnected
  (`kick_disconnected`) is now caught: a hand run of the startup bench at tt read 8.5e-5 uA with it, against
  20.9 uA without.
- **kick_disconnected stopped applying after the bias generator grew.** Its second hunk added the kick drain's
  own label after three label lines that had to be the last of the schematic, and the driver base boost was
  drawn after them (clean-clone CI run of 462ca5c: patch exited with 1). Fix: one hunk that puts the label in
  place of the wire it removes; the patched netlist has the kick drain on `kick_drain`, as before.
