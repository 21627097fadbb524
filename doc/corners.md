# Corners, crossed corners and the tran time step

## Time step of the tran bench

The tran bench runs at a 2 ps maximum step. We compared it with 1 ps at tt on the first-cut schematic netlists
(the cells of the landing before the settled benches, run with the settled 5 ns-step tran bench), both with the
sign-off options (`method=gear reltol=1e-4`):

| Figure | 1 ps | 2 ps |
|---|---|---|
| Gain at -20 dBm | 12.638 dB | 12.640 dB |
| OP1dB | 13.079 dBm | 13.079 dBm |
| PAE at back-off | 17.112% | 17.112% |
| Main load change | 34.83% | 34.83% |
| settle_db | 0.393 dB | 0.393 dB |
| CPU time | 717 s | 694 s |

The figures agree within 0.002 dB and 0.001 points, well inside the 0.05 dB and 0.2 points that we allow, so 2 ps
is taken. The step is set by the truncation-error control, not by the maximum step (the median step was 0.52 ps at
2 ps), which is why 2 ps saves little time. A run with `reltol=1e-3` was 2.4 times faster but moved the gain at
-20 dBm by 1.05 dB and the back-off PAE by 2 points, so the sign-off tolerance stays.

We repeated the comparison on the extracted cores with the circuit of commit 2328b42, one tran run at tt each
(`signoff sim signoff/harka.toml tran --corner tt`, the second with `--at t_step=1p`), on a machine shared with
other runs:

| Figure | 1 ps | 2 ps |
|---|---|---|
| Gain at -20 dBm | 12.457 dB | 12.457 dB |
| OP1dB | 12.241 dBm | 12.241 dBm |
| PAE at back-off | 15.480% | 15.485% |
| Main load change | 1.756% | 1.752% |
| settle_db | 0.3849 dB | 0.3851 dB |
| Collector peak | 1.6034 V | 1.6031 V |
| CPU time | 428 s | 424 s |

They agree within 0.001 dB and 0.005 points, so 2 ps stays.

Each drive step of the tran bench lasts 3 ns, after 2 ns with no drive, and its figures come from its last 1 ns;
settle_db compares that window with the one before it. The clean-clone CI run with 3.5 ns steps took 196
CPU-minutes, over the 180 that CI may take, so the steps were cut to 3 ns, the wake-up run at -10 dBm to 25 ns and the
turn_on steps to 2.5 ns. In the tt sweep of `make corners` (3.5 ns steps) every step settled to 0.03 dB or better
except the Aux turn-on step (1.19 dB) and the one after it (0.20 dB), which no step length that CI can afford would
settle (see the pending list). Sign-off runs with 4 ns and 3.5 ns steps missed the same rows, apart from the wake-up rows, whose runs were 24 ns
long in the first and too short to show the output settled at tt.

Phasors are read between the simulator's points, which loses 0.09 dB of amplitude at 2 ps a point and 28 GHz.
Every node loses the same, so `harka.sweep` scales the RF powers of each window by what the source lost there.

## Hot corners

The locked corners pair slow devices with -20 C and fast devices with 85 C, so their process and temperature
shifts of Main's compression partly cancel. `benches/hot.toml` holds the tran bench with the OP1dB and back-off
PAE rows of the specification at the four 85 C corners that the ranges allow with typical and slow devices: tt at
both rail ends (1.2 V and 0.85 V, 1.14 V and 0.81 V) and ss with res, cap and hbt wcs at both rail ends. Four
tran runs would take CI past its CPU budget, so `make hot` runs them and writes `doc/hot_corners.md`, failures
included. There the back-off step runs 12 ns instead of 6 ns: in 6 ns, with slow devices and high rails, the Aux
turn-on still rang and the last two windows differed by 0.43 dB, while in 12 ns every hot corner settles to
0.003 dB or better and PAE at back-off moves by at most 0.06 points (`make hot` on commit 4fca183, both step
lengths). The sweep steps around the OP1dB input still change by 0.04 to 0.19 dB between their last two windows,
as the sweep steps do at the locked corners (settle row on the pending list).

## Crossed corners

The ranges of the specification also allow corners that the three locked ones do not cover. We ran the shortest
bench of each block once at four of them, outside CI, with `make crossed` (`benches/crossed.toml`). These runs
predate the threshold correction (`ib_beta`) and were not repeated after it. The figures
below come from that run on the extracted cores with the circuit of commit 3edf3e4 (base feed without its
feed-forward capacitor, threshold at 0.28 VCC), run at commit 2013843 (the circuit had not changed), one run a
bench and corner. The earlier run on the schematic cores is kept in the second table for comparison.

| Corner | Process | Passives and HBT | VDD | VCC | Temperature |
|---|---|---|---|---|---|
| fast_cold_low | ff | res, cap bcs, hbt bcs | 1.14 V | 0.81 V | -20 C |
| slow_hot_high | ss | res, cap wcs, hbt wcs | 1.26 V | 0.89 V | 85 C |
| fast_devices_slow_passives | ff | res, cap wcs, hbt bcs | 1.2 V | 0.85 V | 27 C |
| slow_devices_fast_passives | ss | res, cap bcs, hbt wcs | 1.2 V | 0.85 V | 27 C |

| Bench and figure (extracted cores) | fast_cold_low | slow_hot_high | fast_dev slow_pass | slow_dev fast_pass |
|---|---|---|---|---|
| bias_block: core current | 18.8 uA | 23.3 uA | 19.4 uA | 22.8 uA |
| bias_block: ib_ref | 11.5 uA | 9.2 uA | 9.6 uA | 11.1 uA |
| bias_block: reference settled (t_ref) | 11.0 ns | 11.1 ns | 11.0 ns | 11.0 ns |
| bias_block: off current | 0.043 uA | 0.046 uA | 0.054 uA | 0.041 uA |
| startup: core current after the EN edge | 18.8 uA | 23.2 uA | 19.4 uA | 22.8 uA |
| quiescent: power | 9.38 mW | 12.48 mW | 9.73 mW | 11.71 mW |
| path_block: Main gain at the lowest drive | 25.5 dB | 18.5 dB | 24.5 dB | 19.0 dB |
| path_block: Main collector peak | **1.718 V** | **1.633 V** | **1.743 V** | 1.547 V |
| path_block: Main centre-tap sag at the top | -12 mV | -19 mV | -14 mV | -16 mV |
| adaptive_block: Aux replica 10 to 90% rise | 0.57 ns | 0.63 ns | 0.54 ns | 0.62 ns |
| adaptive_block: full scale into rep_a1 | 87.2 uA | 97.8 uA | 100.9 uA | 88.3 uA |
| adaptive_block: Aux1 replica floor against full scale | 0.005% | 0.010% | 0.007% | 0.005% |
| turn_on: Main 1 dB input less turn-on input | **3.81 dB** | **0.93 dB** | **5.20 dB** | **no figure** |

At slow devices with fast passives the turn_on bench gave no figure: Main alone reaches its 1 dB point at
-4.5 dBm, but by the top of the sweep (+4 dBm) the Aux1 replica current has risen only from its floor of 3.4 uA to
31 uA, so a tenth of the top lies under the floor. Read against a tenth of the 88 uA full scale, or a tenth of the
rise above the floor, the Aux come in 1.3 to 2.6 dB after Main's own 1 dB point (from the run's waveform, by hand).

| Bench and figure (schematic cores, earlier landing) | fast_cold_low | slow_hot_high | fast_dev slow_pass | slow_dev fast_pass |
|---|---|---|---|---|
| quiescent: power | 8.41 mW | 11.31 mW | 8.89 mW | 10.79 mW |
| path_block: Main collector peak | 1.564 V | 1.524 V | **1.645 V** | 1.438 V |
| path_block: centre-tap sag at the top | -96 mV | -113 mV | -110 mV | -110 mV |
| turn_on: Main 1 dB input less turn-on input | timed out | **-2.45 dB** | **8.87 dB** | **0.00 dB** |

What failed there:

- **Turn-on tracking fails at all four crossed corners** (3.81, 0.93 and 5.20 dB against 1 to 3 dB, and the Aux
  1.3 to 2.6 dB late at slow devices with fast passives). With fast devices Main expands before it compresses, so
  the Aux come in early against its 1 dB point. With slow devices Main compresses gradually from -20 dBm and its
  collector swing reaches the threshold only after its 1 dB point. In these cases Main's compression is not set by
  its collector swing, so a threshold that follows VCC cannot track it. The slow-device case gave 1.41 dB (met)
  in the earlier run, before the base feed lost its feed-forward capacitor and the threshold moved to 0.28 VCC
  for the locked corners. The own row
  `turn_on_tracking` is met at the three locked corners, and the crossed cases stand on the pending list
  (`crossed_corners`).
- **Main collector peak over 1.6 V in the path block bench at three crossed corners** (1.63 to 1.74 V), where the
  stiff base feed holds the bases at the top of the drive. This is the same mechanism as the open `vce_peak` row at
  fast_hot: no designed swing limit.
- The bias generator, start-up, quiescent power and the adaptive bias's full scale and floor hold at every crossed
  corner. The Aux replica rise (0.54 to 0.63 ns) misses the plan's 0.3 ns here as at the locked corners.

No crossed corner is a configured corner of `signoff/harka.toml`: each one would rerun every row without a corners
list, about 45 CPU-minutes a corner, which CI cannot carry.
