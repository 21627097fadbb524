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
     - ``op1db`` and ``pae_backoff`` at slow_cold and fast_hot; the block bench ``adaptive_block`` prints the
       turn-on amplitude at each corner. The comparison with the Main 1 dB point at each corner is not built yet
       (listed as pending).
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
     - The README names the netlist of each figure. The datasheet and the extracted configuration are not built
       yet.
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
     - Partly built. A keep-alive floor from the adaptive bias now holds the Aux replicas just below conduction, and
       the ``adaptive_block`` bench, loaded by the real replica networks, prints ``t_aux_on_ns``: 1.5 ns at tt and
       2.1 ns at slow_cold, not yet 0.3 ns. The pulsed-envelope transient is not built. Both are listed as pending
       under ``ofdm_envelope``.
   * - S2
     - medium
     - The Main load probes sit outside the device capacitance that TL1 absorbs, so they read Y = 1/R - jwC. With
       40 fF differential the reading moves 6% while the load doubles.
     - Add the absorbed capacitance back to the admittance before the real part is taken.
     - ``harka.fund`` and the tran post script add ``cout_main`` back; ``tests/test_fund.py`` checks a known
       resistor behind -C at 100 and 200 ohm.
