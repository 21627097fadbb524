# harka

harka is a 28 GHz transmit power amplifier macro for one element of a 5G FR2 phased array, in IHP SG13G2 on
npn13G2. It gets Doherty-like efficiency at back-off without load modulation: three differential paths, Main, Aux1
and Aux2 sized 1:1:2, drive a parallel-series combiner that keeps the Main stage at a constant R_opt of 100 ohm
from back-off to peak (after Liu et al., "A Ka-Band Doherty-Like Non-Load Modulated Power Amplifier", Section II).
An adaptive bias senses the Main collector swing and holds the Aux output pairs off until Main nears compression.
A bias generator with an enable pin gives a defined wake-up for TDD switching.

```
              +--------+  0 deg   +-----------+ main_c +------+
 RFIN --50R-->|splitter|--------->| path Main |---+--->| TL1  |--+
              | k=0.66 |  -90 deg +-----------+   |    +------+  |  +----+
              | 1:1:2  |--------->| path Aux1 |---|--------------+->| B1 |--+
              |  Q=12  |  0 deg   +-----------+   |    +------+     +----+  |
              |        |--------->| path Aux2 |---|--->| TL2  |---->| B2 |--+--> RFOUT 50R
              +--------+          +-----------+   |    +------+     +----+
                                     ^   ^        | sense
              +-------------+        |   |        |
              |adaptive bias|--------+---+<-------+
              +-------------+  Aux replica currents
                     ^ ib_ref
              +-------------+  driver currents, Main replica current
      EN ---->|  bias gen   |-----------------------> all three paths
              +-------------+
```

Each path is a drawn core (`path_1x` for Main and Aux1, `path_2x` for Aux2: a common-emitter driver, a differential
output pair of 20 or 40 unit emitters a side and their replicas) inside a SPICE stage that adds the capacitors and
a base feed. The base feed (`base_feed`) sources the output-pair centre tap from a PMOS loop around the replica
voltage. Main's driver runs class A at 3 mA, the Aux drivers at a fixed 1.2 and 2.4 mA, all from the
temperature-flat reference. The adaptive bias moves only the Aux output-pair bias. Its threshold is a share of VCC
lowered by `ib_beta`, a current that the bias generator sinks from the threshold node and that rises with
temperature and with a low npn13G2 beta, because Main compresses at a smaller swing at 85 C and with slow devices.
`doc/blocks.md` describes the blocks.

## Ports

| Port | Direction | Level |
|---|---|---|
| RFIN | input | 50 ohm, single-ended, AC-coupled |
| RFOUT | output | 50 ohm, single-ended |
| VCC | supply | 0.85 V (0.81 to 0.89 V), every collector |
| VDD | supply | 1.2 V (1.14 to 1.26 V), bias generator, adaptive bias, base feeds, enable |
| EN | input | VDD CMOS, high is on |
| GND | ground | also the substrate |

## Results

Every figure below comes from `signoff run signoff/harka.toml` in the clean-clone `.ci/run` of commit a1df663,
read from its run folders. That run ended SIGNOFF OPEN, with every failing row on the pending list, both planted
faults caught and the back-off check passed. Its spec check took 1295 s of wall time. Figures in parentheses belong to rows judged at tt only. The drawn cores of path_1x
and path_2x are simulated as extracted (capacitance only, from `make layout`, with their floating conductors
eliminated by `layout/reduce.py`), the other leaf cells from their schematics, and the passives of `spice/` as
written. The sign-off table labels its rows "on the schematic", but the `cells.spice` of every amplifier run holds
path_1x and path_2x as extracted by the project (`harka.deck.netlist` reads it); the adaptive_block rows run the
adaptive_bias schematic alone. The drawn cores also pass their own sign-off (`signoff/path_1x.toml`,
`signoff/path_2x.toml`: zero DRC errors, LVS match, and a collector-current row on the extracted core; clean-clone
CI run of 19a4e18, and the cores have not changed since). Mismatch
rows use the kit's mismatch models with the fixed seeds that the sign-off tool draws. The model is not built, so
no figure comes from it. The crossed corners are in `doc/corners.md`, the four 85 C corners with typical and
slow devices in `doc/hot_corners.md` (`make hot`, on the tree of commit a1df663). The sweeps at each corner, -20 dBm to
+6 dBm in 2 dB steps, are in `doc/corner_sweeps.md` (`make corners`, run at commit 3edf3e4, before the threshold
correction, and not repeated after it).

That `.ci/run` took 1330 s of wall time and 168.2 CPU-minutes. The reference run, the tran bench at tt timed
alone on the idle machine, took 406 s on this circuit (`signoff sim` into `build/ref23`). The circuit before it
took 375 s in the same way right after, against 556 s when it was timed for its own landing, so the machine ran
about 1.5 times faster than then. CI took 3.28 reference runs of wall time and 24.9 of CPU time, against 3 and 15:
both budgets are exceeded and not yet mended (the pending list carries them). The eleven tran runs take about
5650 s of it, the three wakeup runs about 2420 s (three transients each, 85 ns in all), turn_on and envelope
about 1410 s.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| S21, least over 26 to 30 GHz | at least 6 dB | 11.0 | 7.6 | 12.2 | met |
| OP1dB at 28 GHz | at least 7 dBm | 12.9 | 11.9 | 13.5 | met |
| PAE 6 dB below OP1dB | at least 8% | 15.6 | 13.5 | 16.8 | met |
| PAE 6 dB below OP1dB, 8 mismatch samples at tt | at least 8% | 13.7 to 17.3 | | | met |
| Main load, change of the real part up to OP1dB | at most 20% | 6.2 | | | met |
| Wake-up from EN, carrier at -10 dBm | at most 20 ns | 9.0 | 13.1 | 6.7 | met |
| Shutdown current | at most 5 uA | | | 0.99 | met |
| Quiescent power | at most 14 mW | 11.17 | | | met |
| Quiescent power, 30 mismatch samples at tt | at most 14 mW | 9.32 to 13.20 | | | met |
| Collector-emitter peak over the sweep | at most 1.6 V | 1.661 | 1.446 | 1.896 | open |
| Gain at -20 dBm (function) | at least 6 dB | 12.4 | 9.8 | 14.4 | met |
| Rollett K, least from 1 to 60 GHz | at least 1 | 28.1 | 33.9 | 21.7 | met |
| Delta, largest from 1 to 60 GHz | at most 1 | 0.73 | 0.73 | 0.73 | met |
| PTAT core current after a supply ramp | at least 5 uA | 20.9 | 15.1 | 28.8 | met |
| Model against transistors | at most 2 points | | | | open, model not built |
| Lower -3 dB edge of S21 (stretch) | at most 25 GHz | 24.2 | | | met |
| Upper -3 dB edge of S21 (stretch) | at least 32 GHz | 31.6 | | | missed |
| Combiner alone, Main load against R_opt (own) | at most 10% | 1.1 | | | met |
| Main reactance at back-off (own) | within 15 ohm | 9.1 | | | met |
| Aux2 over twice Aux1, worst step from turn-on (own, tt) | 0.85 to 1.15 | 0.86 | | | met |
| Aux2 phase against Aux1, worst step (own, tt) | 80 to 100 deg | 85.7 | | | met |
| Settling of every drive step (own) | at most 0.05 dB | 0.66 | 0.79 | 0.71 | open |
| Gain ripple from -20 dBm to OP1dB (own) | at most 1 dB | 1.41 | 1.75 | 1.93 | open |
| Wake-up, carrier at the back-off input and 1 dB above it, worse of the two (own) | at most 20 ns | 14.0 | 16.6 | 11.4 | met |
| Turn-on below Main's own 1 dB input (own) | 1 to 3 dB | 2.32 | 1.84 | 2.35 | met |
| Aux base lag behind a 200 MHz envelope (own) | at most 0.3 ns | 0.99 | 1.27 | 0.84 | open |
| Gain, rising against falling envelope (own) | at most 0.5 dB | 5.45 | 6.72 | 5.14 | open |
| Common-mode swing of the Main and Aux2 pairs at the top step (own) | at most 50 mV | 96.5 | 87.9 | 100.0 | open |
| Centre tap against its replica over the sweep (own) | at most 10 mV | 37.5 | 41.7 | 34.8 | open |
| Aux1 replica rise, 10 to 90% (own, adaptive_bias schematic) | at most 0.3 ns | 0.58 | 0.52 | 0.57 | open |
| Aux1 and Aux2 replica current below the threshold (own, adaptive_bias schematic) | at most 1% | 0.007, 0.007 | 0.024, 0.022 | 0.041, 0.040 | met |
| Largest gain dip below OP1dB (own stretch) | at most 0.5 dB | 1.41 | 1.75 | 1.93 | missed |
| Largest non-harmonic output line (own) | at most -40 dBc | -63.5 | -62.7 | -65.9 | met |

The floors are the replica currents less the sinks that take the ramp's standing current back out, so they
can read slightly below zero.

At the three locked corners every binding row that the benches run is met on the extracted cores except the
collector peak (1.661 V at tt, 1.896 V at fast_hot), where no swing limit is designed: the peak sits on the Aux1
collectors, whose voltage is Zo times Main's current once the Aux pairs saturate at the top of the sweep. Five
attempts at it are recorded, and the combiner alone cannot bring it under 1.6 V. At the four 85 C corners with
typical and slow devices, OP1dB and PAE at back-off are met: 12.42 dBm and 13.7% at tt with both rails nominal,
11.53 dBm and 13.2% with both rails low, 10.68 dBm and 9.9% with slow devices and low rails, and 11.96 dBm and
11.3% with slow devices and high rails (`make hot` on the tree of commit a1df663 with its 12 ns back-off step,
`doc/hot_corners.md`; it runs with gmin at 3e-10 S, because with the default the operating point failed with
slow devices and low rails, `doc/failures.md`). The wake-up row of the specification runs with the carrier at
-10 dBm, and the own row at each corner's back-off input from its tran sweep (-6.63, -4.88 and -7.26 dBm at tt,
slow_cold and fast_hot) and 1 dB above it, the worse of the two: 13.2 and 14.0 ns at tt, 16.6 and 16.4 ns at
slow_cold, 11.2 and 11.4 ns at fast_hot.

The turn-on tracks Main's own 1 dB point at the three corners, and the Aux phase and ratio are met at tt. The Aux
turn-on steps still ring (settling 0.66 to 0.79 dB), Main expands before it compresses (gain ripple 1.41 to
1.93 dB), the Aux bases follow a 200 MHz envelope about 1 ns late, the collector pairs carry about 90 to 100 mV
of common-mode swing (mostly 4 f0), and the Aux taps rest about 40 mV above their replica nodes. At slow_cold the
operating points of the sp bench (both analyses) and of the envelope bench come from ngspice's transient
fallback; those of tran and turn_on no longer do. Each open row is on the pending list with its cause and best
figure, and `doc/failures.md` records the attempts.

The back-off step runs 6 ns, because it starts from no drive and holds the whole Aux turn-on from rest. Its last
two windows differ by 0.004 dB at tt, 0.001 dB at slow_cold and 0.006 dB at fast_hot, and by at most 0.011 dB in
the 8 mismatch samples (read from the tran run folders of the same run). Its level, 6 dB under OP1dB, comes from
the sweep steps on either side of the OP1dB input, which settle to 0.01 to 0.13 dB at the three corners, while
the turn-on steps below them ring by up to 0.79 dB (the settle row). Under mismatch PAE at back-off spreads from 13.7 to 17.3% over the 8 samples, and
OP1dB from 11.1 to 13.7 dBm. Before this circuit two of the same eight samples read 7.7 and 6.3%: the detector's
offset and the beta reference's single-unit followers moved the Aux threshold by about 7% (sigma), so the Aux
came in after Main had compressed. The detector and the beta followers are now sized for it (`doc/blocks.md`,
adaptive bias and beta reference), and `doc/failures.md` records the three attempts.

## Set-up and use

On a fresh machine with the PDK under `$PDK_ROOT`, these two commands do all the set-up and run the work:

```
make typ     # draws and extracts the cores, sp and tran at tt through signoff sim, run/harka.s2p, the sweep table
make test    # pytest on the measurement code, signoff run on each configuration in signoff/, the back-off check
```

| Target | What it does |
|---|---|
| `make typ` | sp and tran at tt on the extracted cores, `run/harka.s2p` and the sweep table, then the Main load of a tran on the schematic cores |
| `make sweep FREQ=28e9 PIN=-20:1:6` | the tran bench at any frequency and drive list, with Pout, gain, PAE and the Main load at each step |
| `make corners` | the tran sweep from -20 dBm in 2 dB steps at tt, slow_cold and fast_hot, recorded in `doc/corner_sweeps.md` |
| `make hot` | the tran bench with the OP1dB and back-off PAE rows at the 85 C corners of `benches/hot.toml` (outside CI), recorded in `doc/hot_corners.md` |
| `make crossed` | the shortest bench of each block at the crossed corners of `benches/crossed.toml` (outside CI) |
| `make layout` | draws path_1x and path_2x, extracts them through `signoff extract`, eliminates their floating conductors (`layout/reduce.py`), and writes `doc/layout_path_*.png` |
| `make test` | pytest, then `signoff run` on `signoff/path_1x.toml`, `signoff/path_2x.toml` and `signoff/harka.toml`, then `python3 -m harka.backoff check`, which fails when the wake-up bench ran more than 0.3 dB away from the back-off inputs of the sign-off's tran sweeps |

`python -m harka.fund build/typ/spec/tran/tt/tran.raw --f0 28e9 --node main_c --shunt-ff 62.5` prints the
fundamental voltage, current and impedance at the Main collectors by hand (the shunt is half of `cout_main`).

The project needs the `signoff` command, the project's sign-off tool, on the PATH, with ngspice, xschem, Magic,
netgen, KLayout and the IHP SG13G2 PDK. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints. `make
model` and `make datasheet` are not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells with symbols: `path_1x`, `path_2x` (the drawn cores), `base_feed`, `adaptive_bias`, `bias_gen` |
| `spice/` | the top level `harka`, the stages, splitter, interstage baluns, combiner, and the splitter search |
| `layout/` | the Magic script that draws the cores, its finishing and picture script, and the reduction of the extracted netlists |
| `benches/` | ngspice decks of the amplifier, block benches in `benches/blocks/`, the hot and crossed-corner configurations |
| `harka/` | measurement code: raw reader, fundamentals, sweep, envelope, turn-on, S-parameter and wake-up figures, and the back-off input table of the wake-up bench (`harka.backoff`, which writes `benches/backoff_inputs.spice` from tran runs) |
| `signoff/` | sign-off configurations, the locked limits, and the pending list |
| `tests/` | pytest, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | block notes, corner records, design review table, failure notes and layout pictures |
