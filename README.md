# harka

harka is a 28 GHz transmit power amplifier macro for one element of a 5G FR2 phased array, in IHP SG13G2 on
npn13G2. It gets Doherty-like efficiency at back-off without load modulation: three differential paths, Main, Aux1
and Aux2 sized 1:1:2, drive a parallel-series combiner that keeps the Main stage at a constant R_opt of 100 ohm
from back-off to peak (after Liu et al., "A Ka-Band Doherty-Like Non-Load Modulated Power Amplifier", Section II).
An adaptive bias holds Aux1 and Aux2 off until the input nears the back-off point. A bias generator with an enable
pin gives a defined wake-up for TDD switching.

```
              +--------+  0 deg   +-----------+   +------+
 RFIN --50R-->|splitter|--------->| path Main |-->| TL1  |--+
              | k=0.66 |  -90 deg +-----------+   +------+  |  +----+
              | 1:1:2  |--------->| path Aux1 |------------+->| B1 |--+
              |  Q=12  |  0 deg   +-----------+   +------+     +----+  |
              |        |--------->| path Aux2 |-->| TL2  |---->| B2 |--+--> RFOUT 50R
              +--------+          +-----------+   +------+     +----+
                  | sense              ^  ^ Aux bias currents
              +-------------+          |  |
              |adaptive bias|----------+--+        +--------+  Main bias currents
              +-------------+<--- reference -------|bias gen|---------> path Main
                                                   +--------+<--- EN
```

RESULTS_TABLE

## Set-up and use

On a fresh machine with the PDK under `$PDK_ROOT`, these two commands do all the set-up and run the work:

```
make typ     # sp and tran benches at tt into run/, run/harka.s2p, and a table of figures
make test    # pytest on the measurement code, then signoff run signoff/harka.toml
```

`make sweep FREQ=28e9 PIN=-20:1:6` prints Pout, gain, PAE and the Main load at each input power, and
`python -m harka.fund run/tran/tran.raw --f0 28e9 --node main_c` prints the fundamental voltage, current and impedance
at the Main collectors.

The project needs the `signoff` command, the project's sign-off tool, on the PATH, with ngspice, xschem and the
IHP SG13G2 PDK. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list, `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Level |
|---|---|---|
| RFIN | input | 50 ohm, single-ended, AC-coupled |
| RFOUT | output | 50 ohm, single-ended |
| VCC | supply | 0.85 V (0.81 to 0.89 V), every collector |
| VDD | supply | 1.2 V (1.14 to 1.26 V), bias generator, adaptive bias, enable |
| EN | input | VDD CMOS, high is on |
| GND | ground | also the substrate |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `path_1x` (Main, Aux1), `path_2x` (Aux2), `adaptive_bias`, `bias_gen` |
| `spice/` | the top level `harka`, splitter, interstage baluns, combiner, and the splitter search |
| `benches/` | ngspice decks of the amplifier, and block benches in `benches/blocks/` |
| `harka/` | measurement code: raw reader, fundamentals, sweep, S-parameter and wake-up figures |
| `signoff/` | sign-off configuration, the locked limits, and the pending list |
| `tests/` | pytest, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design review table and failure notes |
