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

## Results

Every figure below comes from `signoff run signoff/harka.toml` on the schematic netlists of the four leaf cells
(nothing is drawn yet), with the passives of `spice/`. Mismatch rows use the kit's mismatch models with the fixed
seeds that the sign-off tool draws. The figures of the model are not there yet, because the model is not built.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| S21, least over 26 to 30 GHz | at least 6 dB | 10.8 | 8.6 | 11.6 | met |
| OP1dB at 28 GHz | at least 7 dBm | 4.7 | 3.4 | 5.6 | open |
| PAE 6 dB below OP1dB | at least 8% | 6.9 | 6.5 | 6.6 | open |
| PAE 6 dB below OP1dB, 8 mismatch samples at tt | at least 8% | 6.5 to 7.4 | | | open |
| Main load, change of the real part up to OP1dB | at most 20% | 0.55 | | | met, but see below |
| Wake-up from EN | at most 20 ns | 8.9 | 14.0 | 5.8 | met |
| Shutdown current | at most 5 uA | | | 1.19 | met |
| Quiescent power | at most 14 mW | 6.89 | | | met |
| Quiescent power, 30 mismatch samples at tt | at most 14 mW | 5.7 to 8.9 | | | met |
| Collector-emitter peak over the sweep | at most 1.6 V | 1.57 | 1.48 | 1.80 | open |
| Gain at -20 dBm (function) | at least 6 dB | 12.6 | 9.4 | 15.0 | met |
| Rollett K, least from 1 to 60 GHz | at least 1 | 20.8 | 25.5 | 15.6 | met |
| Delta, largest from 1 to 60 GHz | at most 1 | 0.76 | 0.75 | 0.77 | met |
| PTAT core current after a 10 us supply ramp | at least 5 uA | 20.9 | 15.1 | 28.8 | met |
| Lower -3 dB edge of S21 (stretch) | at most 25 GHz | 25.3 | | | missed |
| Upper -3 dB edge of S21 (stretch) | at least 32 GHz | 33.8 | | | met |
| Combiner alone, Main load against R_opt (own row) | at most 10% | 6.3 | | | met |
| Aux2 over twice Aux1 at OP1dB (own row) | 0.85 to 1.15 | 0.46 | | | open |
| Largest gain dip below OP1dB (own stretch row) | at most 0.5 dB | 0.72 | 0.88 | 0.34 | missed |
| Largest non-harmonic output line (own row) | at most -40 dBc | -54.6 | -56.6 | -53.3 | met |

The first circuit amplifies, is unconditionally stable in both bias states, and meets the bias, wake-up, shutdown
and quiescent rows at every corner. Its large-signal behaviour is not right yet. The Main path compresses from about
-8 dBm input, and the Aux paths switch in a step later and all at once, so the first 1 dB drop of gain, and with it
OP1dB and the back-off point, comes before the Aux paths help. The tran bench reaches 13.6 dBm of output at 0 dBm
input at tt. The Main load row is met only because OP1dB is read before the Aux paths turn on, so it says little
yet. Every open row is on the pending list with its cause, and `doc/failures.md` records what was tried.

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
