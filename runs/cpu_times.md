# CPU time of each bench

Each figure is the CPU time of one ngspice run of one bench at one corner, one thread, from `signoff sim` or plain ngspice on an 8-core machine that was shared with other runs, so a figure can be up to 40% high. Sign-off multiplies them by the corners and samples in the last column.

| Bench | Run | CPU time of one run | Runs in a sign-off |
|---|---|---|---|
| stability | tt, slow_cold, fast_cold | 25 to 32 s | 4 |
| comparator | tt, 100 mismatch samples; slow_cold and fast_cold, 3 samples each | 7 to 12 s | 300 |
| phases | tt, slow_cold, slow_hot, fast_cold, and slow_cold at 3.6 V | 81 to 110 s | 4 |
| converter, 400 ns of start-up only | tt, before the lean DAC shifters, sparse solver and reltol 1e-4 | 354 s | |
| converter, 400 ns of start-up only | tt, before the lean DAC shifters, KLU and reltol 1e-3 | 193 s | |
