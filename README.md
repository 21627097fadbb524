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

RESULTS_TABLE

## Set-up and use

On a fresh machine with the PDK under `$PDK_ROOT`, these two commands do all the set-up and run the work:

```
make typ     # sp and tran benches at tt through signoff sim, run/harka.s2p, and a table of the sweep
make test    # pytest on the measurement code, then signoff run on each configuration in signoff/
```

| Target | What it does |
|---|---|
| `make typ` | sp and tran at tt on the schematic netlists, `run/harka.s2p`, and the sweep table |
| `make sweep FREQ=28e9 PIN=-20:1:6` | the tran bench at any frequency and drive list, with Pout, gain, PAE and the Main load at each step |
| `make corners` | the tran sweep from -20 dBm in 2 dB steps at tt, slow_cold and fast_hot, recorded in `doc/corner_sweeps.md` |
| `make crossed` | the shortest bench of each block at the crossed corners of `benches/crossed.toml` (outside CI) |
| `make layout` | draws, checks and extracts path_1x and path_2x, and writes `doc/layout_path_*.png` |
| `make test` | pytest, then `signoff run` on `signoff/path_1x.toml`, `signoff/path_2x.toml` and `signoff/harka.toml` |

`python -m harka.fund build/typ/spec/tran/tt/tran.raw --f0 28e9 --node main_c --shunt-ff 48.9` prints the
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
| `layout/` | the Magic script that draws the cores, and its finishing and picture script |
| `benches/` | ngspice decks of the amplifier, block benches in `benches/blocks/`, the crossed-corner configuration |
| `harka/` | measurement code: raw reader, fundamentals, sweep, envelope, turn-on, S-parameter and wake-up figures |
| `signoff/` | sign-off configurations, the locked limits, and the pending list |
| `tests/` | pytest, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | block notes, corner records, design review table, failure notes and layout pictures |
