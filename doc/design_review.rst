Design review
=============

The plan was reviewed before any design work. Each fault below was shown on a concrete case, and the plan was
fixed before the first circuit. The last column names the test, bench or run in this project that now covers the
fault, or says plainly that nothing does yet and which part of the work will. Rows are the project's own (in
``signoff/harka.toml``) unless they are rows of the specification.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - An equal three-way split gives Aux2 only 1/sqrt(2) of the drive it needs, so I_a2 = 1.41 I_a1 and the Main
       load falls 21 to 29% at OP1dB.
     - Input power split 1:1:2, the Aux2 port at half the impedance.
     - ``main_load`` row and the own row ``aux_ratio`` (tran bench, tt); splitter values searched with the path
       inputs as loads by ``spice/tune_splitter.py``.
   * - R2
     - high
     - Baluns with Ls/Lp = 0.5 whatever the coupling reflect 64 ohm, so the Main load moves 26 to 36%.
     - Ls/Lp = 0.5 k^2, magnetizing inductance resonated, leakage absorbed.
     - Own row ``combiner_main_load`` (combiner bench, tt). The bench showed that the rule still leaves a 31%
       move once the Q = 12 winding loss is in, so the ratio now includes that loss (see the failure notes).
   * - R3
     - high
     - An Aux threshold at Main voltage saturation reads OP1dB 3 dB low and back-off PAE near 7.5%.
     - Aux turn-on about 2 dB below Main saturation.
     - ``op1db`` and ``pae_backoff`` rows; stretch row ``gain_dip`` on the tran figure ``gain_dip_db``.
   * - R4
     - high
     - A PTAT-only threshold moves the Aux turn-on by 1.5 dB each way over temperature.
     - Threshold from a temperature-flat reference against a replica detector.
     - ``op1db`` and ``pae_backoff`` at slow_cold and fast_hot; own row ``turn_on_tracking`` (turn_on bench) at
       every corner.
   * - R5
     - high
     - Summing time constants under-estimates wake-up, 19 to 22 ns against 20 ns.
     - Budget settling: feed RC at most 0.8 ns, PTAT start within 5 ns at slow_cold.
     - ``wakeup`` row at every corner.
   * - R6
     - high
     - Section capacitors across the pair leave even harmonics an inductive path, collector peak 1.82 V at
       fast_hot.
     - Every section capacitor as 2C from each side to ground.
     - ``vce_peak`` row at every corner over the whole sweep; ``shunt_pair`` in ``spice/passives.spice`` is the only
       way the combiner places a section capacitor.
   * - R7
     - high
     - Ten unit emitters a side run at IKF, and OP1dB at slow_cold falls near 7.8 dBm.
     - 20 units a side (40 for Aux2), 3 mA driver.
     - ``op1db`` row at slow_cold.
   * - R8
     - medium
     - With EN low, floating mirror gates multiply any leakage by about 330.
     - EN-gated PMOS pull-ups on the mirror gates, rppd pull-downs on every replica input.
     - ``shutdown`` row at fast_hot.
   * - R9
     - medium
     - Interpolating PAE between 2 dB steps reads it about 2 points low.
     - One more drive step at the interpolated back-off input.
     - The tran bench runs that step and takes ``pae_bo_pct`` from it. The model bench is not built yet.
   * - R10
     - medium
     - The sp bench at quiescent bias leaves three quarters of the output periphery without gain.
     - sp in two bias states, worse K and Delta taken; spurs checked in tran.
     - ``stability_k`` and ``stability_delta`` over both states; own row ``spur`` on ``spur_dbc``.
   * - R11
     - medium
     - After layout the Main load would come from extraction under a schematic label.
     - Label every figure by its netlist.
     - The models configuration simulates the extracted cores. ``make typ`` prints the netlist above each table
       and runs the Main load on the schematic cores beside it, ``make corners`` names the netlist in its record,
       and the README names the netlist of each figure. The datasheet is not built yet.
   * - R12
     - medium
     - The CPU budget left out the planted faults and the model's own transistor sweep.
     - Faults on short rows, tran at most 4 CPU-minutes, a ``minutes`` value on every bench.
     - ``.ci/run`` prints its wall time; every bench in ``signoff/harka.toml`` sets ``minutes``.

Second review
-------------

Two more cases were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - high
     - On an OFDM peak from -12 to 0 dBm the Aux bases must rise about 0.85 V. With the Main feed RC of 0.8 ns
       (1 ns at slow_cold) they settle within 26 mV only after 2.8 to 3.5 ns, past the middle of a 5 ns peak, so
       Main clips alone. Every bench steps CW slowly enough to hide this.
     - The 0.3 ns limit of the detector carried through to the Aux bases, and a transient with a pulsed envelope.
     - Own rows ``envelope_lag`` and ``envelope_memory`` (envelope bench, two tones 200 MHz apart at the OP1dB
       input) at every corner, which replace the pulsed-envelope item; see T2.
   * - S2
     - medium
     - The Main load probes sit outside the device capacitance that TL1 absorbs, so they read Y = 1/R - jwC. With
       40 fF differential the reading moves 6% while the load doubles.
     - Add the absorbed capacitance back to the admittance before the real part is taken.
     - ``harka.fund`` and the tran post script add ``cout_main`` back; ``tests/test_fund.py`` checks a known
       resistor behind -C at 100 and 200 ohm.

Review of the first transistor cut
----------------------------------

The first whole-amplifier cut was rerun with settled steps, at a crossed corner and with a longer start-up ramp.
The figures in the failing cases come from those runs on the schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - high
     - 1.5 ns tran steps against an Aux bias that settles in over 6 ns read OP1dB 4.7 dBm at tt, where settled
       steps give 13.1 dBm.
     - Settled steps, a fast Aux bias, the back-off step driven at its level from its start.
     - Own row ``settle`` on ``tran.settle_db`` at every corner. The tran bench with 5 ns steps reproduced the
       settled first cut (13.07 dBm, 17.1%, Main load 35%) and showed 0.39 dB of drift at -6 dBm.
   * - T2
     - high
     - The ramp node carries 0.3 pF of gates driven by a few uA, so the Aux current still rises after 6 ns.
     - Aux base driven from a low impedance with a standing current in the ramp.
     - Own rows ``envelope_lag`` and ``envelope_memory`` at every corner, and ``aux_base_rise`` on the 10 to 90%
       rise of the Aux1 replica node (``adaptive_block`` bench). Own rows ``aux_floor`` and ``aux2_floor`` hold
       the Aux replica currents below the threshold at 1% of full scale.
   * - T3
     - high
     - Aux drivers and pairs fed from one ramp give a square-law gain step of 3 dB.
     - Drivers at fixed current, the adaptive bias moving only the Aux pair bases, detector on the Main
       collectors.
     - Own row ``gain_ripple`` on ``tran.gain_ripple_db`` at every corner.
   * - T4
     - high
     - Aux2 delivers 0.57 of twice Aux1 at 80 degrees, and the Main load falls 37%.
     - Aux1 at Main's current at peak, I_a2 = 2j I_a1 through the turn-on.
     - ``main_load`` row; own rows ``aux_ratio`` and ``aux_phase`` over every step from the turn-on up.
   * - T5
     - high
     - The Aux ratio read the probes' off-state capacitive current.
     - Subtract it and take the complex ratio.
     - ``harka.sweep.device_current``; ``tests/test_sweep.py::test_off_pair_capacitance_is_taken_out``.
   * - T6
     - high
     - Main compresses early into an unresonated load with 0.14 V of second harmonic in common mode, and the Aux
       threshold does not follow Main's gain over the corners.
     - Main reactance under 15 ohm, a second-harmonic return at the Main and Aux2 collectors, turn-on sensed on
       the Main collector swing.
     - ``op1db`` at every corner; own rows ``main_reactance`` (tt), ``turn_on_tracking`` and ``cm_swing``
       (common-mode swing of the Main and Aux2 pairs at the top step, every corner); the centre-tapped
       ``cm_return`` in ``spice/combiner.spice``; crossed-corner runs in ``doc/corners.md``.
   * - T7
     - high
     - Aux1 collector peaks at 1.80 V at fast_hot.
     - T4 and T6.
     - ``vce_peak`` at every corner; tran prints ``trough_min_v``.
   * - T8
     - medium
     - The start-up bench started the core without the kick.
     - VDD ramped with EN low, then a real EN edge.
     - ``startup`` row; planted fault ``kick_disconnected``.
   * - T9
     - medium
     - The path bench printed a constant as a figure and read fixed sample indices.
     - Measure the collector admittance on and off, windows from time parameters.
     - ``path_block`` bench.
   * - T10
     - medium
     - ``make sweep`` overran the run where the window is not a whole number of periods.
     - Whole periods that fit, ending at the step's end.
     - ``tests/test_sweep.py::test_window_holds_whole_periods_at_an_odd_frequency``.
   * - T11
     - medium
     - ``make typ`` built its own decks and model headers.
     - ``make typ`` and ``make sweep`` call ``signoff sim``.
     - ``make typ`` on a clean clone.
   * - T12
     - low
     - The leaf schematics had no wires or symbols and no block notes.
     - Wires, symbols and a note per block.
     - Read at the next review.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - high
     - Settled 8 ns steps make CI near 390 CPU-minutes.
     - -20 dBm, then -12 to +6 dBm in 2 dB steps of 3 ns; the whole sweep in ``make corners``.
     - ``.ci/run`` prints wall and CPU time; ``settle`` row; the step comparison in ``doc/corners.md``.
   * - P2
     - high
     - Class-A Aux drivers take the quiescent power over 14 mW under mismatch.
     - Class-AB Aux drivers at a fixed current from the flat reference, centre taps fed by a PMOS loop.
     - ``quiescent`` and ``quiescent_mismatch`` rows; own row ``tap_hold`` on the largest difference between
       each centre tap and its replica over the sweep.
   * - P3
     - high
     - A start-up bench with EN tied to VDD needs no kick.
     - VDD ramped with EN low, then an EN edge.
     - ``startup`` row at every corner; planted fault ``kick_disconnected``.
   * - P4
     - high
     - With the even harmonics shorted, a 0.15 V trough puts the collector peak at 1.63 V at fast_hot.
     - A designed limit on the swing ahead of saturation, the lowest trough printed.
     - ``vce_peak`` at every corner; ``tran.trough_min_v``.
   * - P5
     - medium
     - A sense capacitor against the detector junction moves the turn-on by about 1.2 dB over the passive and
       transistor spreads.
     - A divider of two cap_cmim with the junction under a tenth of the shunt.
     - Own row ``turn_on_tracking`` at every corner; crossed passive and transistor corners in
       ``doc/corners.md``.

Hot corners
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - H1
     - high
     - At 85 C with typical or slow devices Main compresses before its swing reaches a VCC-only threshold.
     - Threshold lowered by a PTAT-over-beta current.
     - ``make hot`` (``benches/hot.toml``).

Wake-up at the back-off input
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - high
     - At slow_cold the wake-up took 26 ns with the carrier 1 dB above the back-off input.
     - Driver base boost; faster VBE/R loop and beta reference.
     - Own row ``wake_backoff``: each corner's back-off input and 1 dB above.

PAE at back-off under mismatch
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - high
     - Two of eight mismatch samples gave 7.7 and 6.3%: detector offset and lone-unit beta followers moved the Aux
       threshold about 7% (sigma).
     - Detector six and sixteen times larger; four-unit beta followers.
     - ``pae_backoff_mismatch`` row.
