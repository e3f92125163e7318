# Step control and start-up of the converter deck

All figures are from the schematic, with the front pair from its extraction. Each run is the converter deck that deck() in benches/converter.py writes for a 2-conversion record (NAPEL_CONVERSIONS=2), at the circuits of commit 6b75428 (the tracking gated at VDDA, before the shifters were sized for their counted loads), run as plain ngspice on one thread in a scratch folder. Only the step settings, the start of the record and the saved nodes differ from the bench's deck. The machine ran five to eight other ngspice processes throughout, so a CPU time can be up to about 40% above an idle core's.

## How a setting is judged

Each OTA's differential output is read 1 ns before every crossing of Phi1 at VDDA through VDDA/2 after the record starts: a rise ends a hold of stages 1, 3 and 5, a fall one of stages 2, 4 and 6. That gives 16 hold ends for each OTA, 48 readings in all. A setting is accurate enough when every reading stays within 0.1 LSB referred to the input of the tight run's: 0.39 mV times the gain in front of the stage's output, so 0.78 mV for stage 1 and 1.56, 3.1, 6.3, 12.5 and 25 mV for stages 2 to 6. The tight run caps every step at 0.1 ns with gear integration. The share of the limit is the worst reading's difference over its stage's limit. The time points, iterations and load time come from ngspice's `rusage all`.

## Step settings

The record starts at 1.2 us. Every run uses KLU and a TMAX of 2 ns, except the tight run.

| Corner | Setting | Time points (rejected) | Iterations | Load time | CPU time | Worst difference | Share of the limit |
|---|---|---|---|---|---|---|---|
| tt | gear, 0.1 ns cap (tight run) | 40529 (7092) | 117622 | 1054 s | 1250 s | | |
| tt | trap, reltol 1e-3, trtol 1 (the deck as it was) | 16781 (4810) | 61075 | 585 s | 687 s | 0.58 mV, stage 1 | 0.74 |
| tt | trap, reltol 1e-3, xtrtol 2 | 12357 (3349) | 46517 | 375 s | 438 s | 0.91 mV, stage 1 | 1.16 |
| tt | trap, reltol 1e-3, xtrtol 3 | 9925 (2454) | 38137 | 341 s | 397 s | 1.59 mV, stage 1 | 2.03 |
| tt | trap, reltol 1e-3, xtrtol 7 | 6392 (1378) | 27011 | 252 s | 295 s | 1.80 mV, stage 1 | 2.30 |
| tt | trap, reltol 2e-3, xtrtol 3 | stopped at 8.6 ns in the supply ramp: timestep too small | | | 7 s | | |
| slow_cold | gear, 0.1 ns cap (tight run) | 40551 (7235) | 118649 | 1070 s | 1267 s | | |
| slow_cold | trap, reltol 1e-3, trtol 1 (the deck as it was) | 16637 (4591) | 60876 | 483 s | 570 s | 0.48 mV, stage 1 | 0.62 |
| slow_cold | trap, reltol 1e-3, xtrtol 3 | 10125 (2582) | 39322 | 345 s | 406 s | 0.88 mV, stage 1 | 1.12 |
| slow_cold | trap, reltol 1e-3, xtrtol 7 | stopped at 9.5 ns in the supply ramp: timestep too small | | | 7 s | | |
| slow_cold | trap, reltol 2e-3, xtrtol 3 | 7189 (1763) | 29174 | 209 s | 248 s | 1.65 mV, stage 1 | 2.12 |

reltol 2e-3 alone was not run, and xtrtol 2 at slow_cold was stopped once it had failed at tt. The worst reading is always one of stage 1, whose output moves by about 5.6 mV a ns of its sampling instant on this sine: the looser settings take larger steps across the falling edge of Phi1 and move the sampling instant by 0.1 to 0.3 ns. The later stages stay within 0.34 of their limits in every run.

Only the deck as it was passes, so it stays: trapezoidal integration, steps of at most 2 ns, reltol 1e-3 and the trtol of 1 that the XSPICE devices impose. No run here had a "time reversal" message.

## Start-up

With the setting above, the record started at 0.4 us in place of 1.2 us. Each reading is compared with the tight run's at the same time after the record's start.

| Corner | Record start | Hold ends of stage 1 off by more than its limit | Worst difference | CPU time |
|---|---|---|---|---|
| tt | 0.4 us | the first two conversions | 8.0 mV, stage 1 | 328 s |
| slow_cold | 0.4 us | the first three conversions | 6.2 mV, stage 1 (stage 2 20.5 mV) | 336 s |
| slow_cold | 0.8 us | none | 0.53 mV, stage 1 (0.68 of its limit) | 476 s |

Every reading from 0.3 us (tt) or 0.4 us (slow_cold) into the record, that is from 0.7 us or 0.8 us after time zero, is back within 0.52 of its limit. The moment matches the ladder's power-up path, which the startup bench sees turn off 0.52 us (tt) and 0.67 us (slow_cold) after the ramp: while it is on, stage 1's residues sit 6 to 8 mV away. The record therefore starts at 0.8 us, so that stage 1 samples first 0.13 us after the path has turned off at the latest corner (slow_hot, 0.70 us after the ramp). A record from 0.8 us at tt was not compared; tt's path turns off 0.15 us sooner than slow_cold's.

## Breakpoints across Phi1's fall

The looser settings above moved stage 1's sampling instant, so these runs kept the steps short where stage 1 samples and loosened them elsewhere: a source whose PWL corners are breakpoints every 0.1 ns from 0.5 to 4.5 ns after each CLK fall (Phi1 falls 1.8 ns after it at tt), with xtrtol 3 or 7. Each run is the converter deck of commit c056ee4 as `signoff sim signoff/napel.toml converter` wrote it (slow_cold through deck() in benches/converter.py with that corner's model header), stopped at 2.4 us, so that each OTA has 32 hold ends from the 0.8 us start. The tight run caps every step at 0.1 ns with gear integration. The readings and the limit are as in the first section. The machine ran six to ten other ngspice processes.

| Corner | Setting | Time points (rejected) | Iterations | Load time | CPU time | Worst difference | Share of the limit |
|---|---|---|---|---|---|---|---|
| tt | gear, 0.1 ns cap (tight run) | 46221 (7497) | 132598 | 1474 s | 1668 s | | |
| tt | trap, trtol 1 (the deck as it is) | 18659 (5121) | 67604 | 810 s | 866 s | 0.31 mV, stage 1 | 0.39 |
| tt | trap, xtrtol 3, breakpoints | 14208 (2344) | 52032 | 631 s | 662 s | 1.17 mV, stage 1 | 1.50 |
| tt | trap, xtrtol 7, breakpoints | 10432 (1127) | 39561 | 480 s | 493 s | 2.08 mV, stage 1 | 2.67 |
| slow_cold | gear, 0.1 ns cap (tight run) | 47090 (7884) | 138573 | 1544 s | 1752 s | | |
| slow_cold | trap, xtrtol 3, breakpoints | 14546 (2433) | 53804 | 668 s | 708 s | 0.60 mV, stage 1 | 0.77 |
| slow_cold | trap, xtrtol 7, breakpoints | 10941 (1290) | 42360 | 432 s | 507 s | 1.80 mV, stage 1 | 2.31 |
| fast_cold | trap, xtrtol 7, breakpoints, stopped at 1.6 us | stopped at 6.6 ns in the supply ramp: timestep too small | | | 22 s | | |
| fast_cold | as above, with breakpoints every 0.1 ns through the ramp | passed the ramp; not compared | | | 318 s | | |

The breakpoints did not help. With them, stage 1's residue at every hold end differs from the tight run's by 0.4 to 0.5% of the residue itself (2.08 mV on 401 mV, 1.14 mV on 227 mV at xtrtol 7), with the residue's sign: a gain error of the hold, not a moved sampling instant, which would follow the input's slope. The deck as it is stays within 0.39 of the limit. The converter therefore keeps trapezoidal integration with trtol 1, and the looser settings stay rejected.
