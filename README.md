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
temperature-flat reference. The adaptive bias moves only the Aux output-pair bias. `doc/blocks.md` describes the
blocks.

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

Every figure below comes from `signoff run signoff/harka.toml` in `.ci/run` on a clean clone of commit c1e63a8,
read from its run folders (that run failed only on two stale pending rows, since removed). Figures in parentheses
belong to rows judged at tt only. The
drawn cores of path_1x and path_2x are simulated as extracted (capacitance only, from `make layout`, with their
floating conductors eliminated by `layout/reduce.py`), the other leaf cells from their schematics, and the
passives of `spice/` as written. The drawn cores also pass their own sign-off (`signoff/path_1x.toml`,
`signoff/path_2x.toml`: zero DRC errors, LVS match, and a collector-current row on the extracted core). Mismatch
rows use the kit's mismatch models with the fixed seeds that the sign-off tool draws. The model is not built, so
no figure comes from it. The crossed corners are in `doc/corners.md`. The sweeps at each corner, -20 dBm to
+6 dBm in 2 dB steps on the same netlists, are in `doc/corner_sweeps.md` (`make corners`).

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| S21, least over 26 to 30 GHz | at least 6 dB | 11.0 | 7.6 | 12.3 | met |
| OP1dB at 28 GHz | at least 7 dBm | 12.2 | 11.5 | 12.5 | met |
| PAE 6 dB below OP1dB | at least 8% | 15.5 | 13.9 | 15.8 | met |
| PAE 6 dB below OP1dB, 8 mismatch samples at tt | at least 8% | 8.9 to 20.5 | | | met |
| Main load, change of the real part up to OP1dB | at most 20% | 1.8 | | | met |
| Wake-up from EN | at most 20 ns | 15.2 | 15.2 | 11.7 | met |
| Shutdown current | at most 5 uA | | | 0.80 | met |
| Quiescent power | at most 14 mW | 10.56 | | | met |
| Quiescent power, 30 mismatch samples at tt | at most 14 mW | 8.87 to 12.60 | | | met |
| Collector-emitter peak over the sweep | at most 1.6 V | 1.603 | 1.445 | 1.845 | open |
| Gain at -20 dBm (function) | at least 6 dB | 12.5 | 9.8 | 14.4 | met |
| Rollett K, least from 1 to 60 GHz | at least 1 | 27.7 | 33.5 | 21.5 | met |
| Delta, largest from 1 to 60 GHz | at most 1 | 0.73 | 0.73 | 0.73 | met |
| PTAT core current after the EN edge | at least 5 uA | 20.9 | 15.1 | 28.8 | met |
| Model against transistors | at most 2 points | | | | open, model not built |
| Lower -3 dB edge of S21 (stretch) | at most 25 GHz | 24.3 | | | met |
| Upper -3 dB edge of S21 (stretch) | at least 32 GHz | 31.6 | | | missed |
| Combiner alone, Main load against R_opt (own) | at most 10% | 1.1 | | | met |
| Main reactance at back-off (own) | within 15 ohm | 9.6 | | | met |
| Aux2 over twice Aux1, worst step from turn-on (own, tt) | 0.85 to 1.15 | 0.87 | (0.79) | (1.09) | met |
| Aux2 phase against Aux1, worst step (own, tt) | 80 to 100 deg | 85.7 | (83.6) | (74.5) | met |
| Settling of every drive step (own) | at most 0.05 dB | 0.39 | 0.95 | 0.45 | open |
| Gain ripple from -20 dBm to OP1dB (own) | at most 1 dB | 1.84 | 1.73 | 1.70 | open |
| Wake-up at the back-off input (own) | at most 20 ns | 11.5 | 15.2 | 11.8 | met |
| Turn-on below Main's own 1 dB input (own) | 1 to 3 dB | 2.43 | 2.80 | 2.83 | met |
| Aux base lag behind a 200 MHz envelope (own) | at most 0.3 ns | 0.94 | 1.21 | 0.76 | open |
| Gain, rising against falling envelope (own) | at most 0.5 dB | 4.20 | 6.50 | 3.96 | open |
| Largest gain dip below OP1dB (own stretch) | at most 0.5 dB | 1.84 | 1.73 | 1.70 | missed |
| Largest non-harmonic output line (own) | at most -40 dBc | -66.7 | -65.9 | -63.3 | met |

Every binding row of the specification is met at every corner on the extracted cores except the collector peak
(1.603 V at tt, 1.845 V at fast_hot), where no swing limit is designed yet: the peak sits on the Aux1 collectors,
whose voltage is Zo times Main's current once the Aux pairs saturate at the top of the sweep. The turn-on now tracks
Main's own 1 dB point at the three corners, and the Aux phase and ratio are met at tt. The Aux turn-on step still
rings (settling 0.39 to 0.95 dB), the gain rises by up to 1.8 dB there, and the Aux bases follow a 200 MHz envelope
about 1 ns late. Each open row is on the pending list with its cause and best figure, and `doc/failures.md`
records the attempts.

Two cautions on these figures. The back-off step that gives PAE at back-off has not settled: its output still
changes by 0.38 dB (tt), 0.95 dB (slow_cold) and 0.10 dB (fast_hot) between its last two windows, because the Aux
turn-on rings (the open `settle` row). And under mismatch PAE at back-off spreads from 8.9 to 20.5% around 15.5%,
which puts the lowest sample within 0.9 points of the limit; the cause of that spread has not been traced.

## Set-up and use

On a fresh machine with the PDK under `$PDK_ROOT`, these two commands do all the set-up and run the work:

```
make typ     # draws and extracts the cores, sp and tran at tt through signoff sim, run/harka.s2p, the sweep table
make test    # pytest on the measurement code, then signoff run on each configuration in signoff/
```

| Target | What it does |
|---|---|
| `make typ` | sp and tran at tt on the extracted cores, `run/harka.s2p` and the sweep table, then the Main load of a tran on the schematic cores |
| `make sweep FREQ=28e9 PIN=-20:1:6` | the tran bench at any frequency and drive list, with Pout, gain, PAE and the Main load at each step |
| `make corners` | the tran sweep from -20 dBm in 2 dB steps at tt, slow_cold and fast_hot, recorded in `doc/corner_sweeps.md` |
| `make crossed` | the shortest bench of each block at the crossed corners of `benches/crossed.toml` (outside CI) |
| `make layout` | draws path_1x and path_2x, extracts them through `signoff extract`, eliminates their floating conductors (`layout/reduce.py`), and writes `doc/layout_path_*.png` |
| `make test` | pytest, then `signoff run` on `signoff/path_1x.toml`, `signoff/path_2x.toml` and `signoff/harka.toml` |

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
| `benches/` | ngspice decks of the amplifier, block benches in `benches/blocks/`, the crossed-corner configuration |
| `harka/` | measurement code: raw reader, fundamentals, sweep, envelope, turn-on, S-parameter and wake-up figures |
| `signoff/` | sign-off configurations, the locked limits, and the pending list |
| `tests/` | pytest, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | block notes, corner records, design review table, failure notes and layout pictures |
