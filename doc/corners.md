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

Phasors are read between the simulator's points, which loses 0.09 dB of amplitude at 2 ps a point and 28 GHz.
Every node loses the same, so `harka.sweep` scales the RF powers of each window by what the source lost there.
