# CPU time of each bench

Each figure is the CPU time of one ngspice run of one bench at one corner, one thread, from `signoff sim` or plain ngspice on an 8-core machine that was shared with other runs, so a figure can be up to 40% high. Sign-off multiplies them by the corners and samples in the last column.

| Bench | Run | CPU time of one run | Runs in a sign-off |
|---|---|---|---|
| stability | tt, slow_cold, fast_cold | 25 to 32 s | 4 |
| comparator | tt, 100 mismatch samples; slow_cold and fast_cold, 3 samples each | 7 to 12 s | 300 |
| phases | tt, slow_cold, slow_hot, fast_cold, and slow_cold at 3.6 V | 81 to 110 s | 4 |
| converter, 400 ns of start-up only | tt, before the lean DAC shifters, sparse solver and reltol 1e-4 | 354 s | |
| converter, 400 ns of start-up only | tt, before the lean DAC shifters, KLU and reltol 1e-3 | 193 s | |
| gain | tt, slow_cold, slow_hot, fast_cold, nominal and mismatch samples, KLU and reltol 1e-3 | 6 to 8 s on a lightly loaded machine, 11 to 12 s with every core busy | 400 |
| settling | tt at VDDA 2.7 V, before the lean DAC shifters, sparse solver and reltol 1e-4 | 275 s | |
| settling | tt at VDDA 2.7 V, KLU and reltol 1e-3 | 96 to 111 s | 4 |
| crosstalk | tt at VDDA 2.7 V, KLU and reltol 1e-3 | 89 to 105 s | 4 |
| converter, 8 conversions (2.2 us) | tt, before the lean DAC shifters, KLU and reltol 1e-3 | 1106 s | |
| converter, 64 conversions (8.5 us) | tt in CI 82b6b44, four corners at once on a loaded machine; killed for memory at 5.2 us | 2612 s for 5.2 us | 4 |
| converter, 64 conversions (8.5 us) | slow_hot in CI 82b6b44; killed for memory at 5.4 us | 2526 s for 5.4 us | |
| startup | tt, slow_cold, slow_hot, fast_cold; 200 ns ramp and 3 us, trapezoidal, 1 ns step cap | 113 to 116 s | 4 |
| converter, 2 conversions (1.8 us), no power-up path | tt, gear with 0.1 ns step cap, and trapezoidal with 2 ns step cap | 774 s, 381 s | |
| converter, 2 conversions (2.0 us), power-up path wired in | tt and slow_cold, gear with 0.1 ns step cap | 1081 s, 1101 s | |
| converter, 2 conversions (2.0 us), power-up path wired in | tt and slow_cold, trapezoidal with 2 ns step cap | 554 s, 534 s | |
| converter, 400 ns of start-up, power-up path wired in | slow_hot and fast_cold, trapezoidal with 2 ns step cap | 108 s, 139 s | |
| converter, 1.2 us of start-up only, power-up path wired in | tt, trapezoidal with 2 ns step cap | 356 s | |
| converter, 2 conversions (2.0 us), power-up path wired in | tt, trapezoidal with 2 ns step cap and xtrtol 3 | 370 s | |
| converter, 64 conversions (8.2 us) | tt, trapezoidal with 2 ns step cap; estimate from the rows above, not a run | about 1740 to 2090 s | 4 |
| converter, 1 conversion (1.9 us), top without the power-up path | tt through signoff sim, trapezoidal with 2 ns step cap | 461 s | |
| converter, 64 conversions (8.2 us), trapezoidal with 2 ns step cap | tt, slow_cold, slow_hot, fast_cold, four runs at once (converter run 7) | 2252, 2407, 2141, 2458 s | 4 |
| gain, measured holds 0.8 us after the ramp | tt, nominal sample, on an otherwise loaded machine | 20 s | 400 |
| settling, two-set CMFB and strobes | tt and fast_cold at VDDA 2.7 V | about 100 s | 4 |
| sampling | tt, slow_cold, slow_hot, fast_cold | 100 to 134 s | 4 |
| converter, 64 conversions (8.2 us) | tt, slow_cold, slow_hot, fast_cold in CI f0a22b0, whole sign-off on 8 cores | 2502, 2620, 2343, 2668 s | 4 |
| crosstalk, with the neutralization capacitors | tt, slow_cold, slow_hot, fast_cold at VDDA 2.7 V (runs/neutralization.md) | 116 to 166 s | 4 |
| settling, with the neutralization capacitors | tt, slow_cold, slow_hot, fast_cold at VDDA 2.7 V | 140 to 167 s | 4 |
| gain, nominal sample, with the neutralization capacitors | tt, slow_cold, slow_hot, fast_cold, with other runs on the machine | 35 to 50 s | 400 |
| stability, with the neutralization capacitors | tt, slow_cold, slow_hot, fast_cold | 47 to 57 s | 4 |
| core settling, extracted core_front with the neutralization capacitors (signoff/core.toml) | tt, slow_cold, slow_hot, fast_cold at VDDA 2.7 V (runs/core.md) | 146 to 161 s | 4, and 4 for the layout fault |
| core settling, extracted core_front with the layout fault | tt, slow_cold, slow_hot, fast_cold at VDDA 2.7 V (runs/core.md) | 164 to 197 s | |
| comparator, strobes and three common modes (21 strobes) | tt, slow_hot, fast_cold, nominal sample (runs/overstress.md) | 20 to 31 s | 300 |
| phases, up-shifters with slow-falling pull-down gates | tt, slow_hot, fast_cold (runs/overstress.md) | 88 to 151 s | 4 |
| sampling, weaker strobe and up-shifters with slow-falling pull-down gates | slow_hot, fast_cold (runs/overstress.md) | 122 to 170 s | 4 |
| model (block decks and a 4096-sample model record) | tt, fast_cold, slow_cold, slow_hot at 4c11141 (runs/model.md, runs 12 to 15) | 65 to 109 s | 4 |
| converter, 4 conversions, with the model's block decks | tt at c76d0b5 (runs/model.md, run 17); the block decks add 82 s | 872 s | |
| testmode (two residue decks, then 34 conversions of the converter in test mode) | the four corners at ddb1162, four runs side by side (runs/testmode.md) | 2536 to 3197 s | 4 |

## Whole sign-off of e7f7e42

A clean-clone .ci/run of e7f7e42 on 8 cores was started with the test-mode bench in the sign-off for the first time. signoff runs the rows in the specification's order, so the test-mode runs wait for the gain, threshold and converter runs. After 55 minutes the four converter runs, side by side with the gain runs, had reached 4.75 us of their 8.2 us record, and 186 of the 400 gain runs had started. The run had not finished when this was recorded, so no whole CI time with the test-mode bench is known yet.

## Sign-off run time with the test mode

The clean-clone .ci/run of the test-mode commit did not end within CI's 120 minutes. These runs find out why and what each bench change saves. Each is plain ngspice on a deck that `signoff sim` wrote (`--samples 2` or `--samples 4`, or `--samples 0` for the converter), run as a variant in a scratch folder on an 8-core machine with four to eight other ngspice processes, at commit 3754122 unless a row says otherwise. CPU times under such load vary by up to about 20%.

### Converter deck, test record against sine record

The converter's deck for each record, stopped at 2.8 us (1.6 us of record after the 1.2 us start-up), ran side by side at tt. A third copy of the test record had 0.5 mV of differential input, to see whether comparators that sit at exactly zero input slow it down.

| Deck, tt | Time points | CPU time |
|---|---|---|
| sine record to 2.8 us | 18471 | 1389 s |
| test record to 2.8 us, input at common mode | 18306 | 1406 s |
| test record to 2.8 us, 0.5 mV differential input | not read | 1427 s |
| test record to 1.2 us (start-up only) | 7871 | 619 s |

The test record runs no slower per microsecond than the sine record: both take about 490 CPU-s a microsecond. The earlier reading that it ran twice as slow compared it with converter runs from before the test-mode circuits. What changed is the converter itself, as the next table shows.

| Deck, tt, stopped at 0.4 us | Time points | CPU time | ngspice load time |
|---|---|---|---|
| converter of 4a960cd (before the test-mode circuits) | 2394 | 126 s | 107 s |
| converter of 3754122 (per-stage tracking lines, tap switches, tap selector) | 2662 | 210 s | 176 s |

The test-mode circuits add 11% time points and 50% CPU time a point, since every device is evaluated at every point (load time is 86% of the run). A 64-conversion converter run therefore takes about 4000 CPU-s, and a test-mode run about 2900 CPU-s, against 2237 to 2510 CPU-s for the converter in the last whole sign-off that ended.

### Gain bench start-up

The gain bench read its two holds 0.85 us after the supply ramp. Each variant moves the input step, the measure windows and the stop by the same amount.

| Corner, sample | Holds 0.85 us after the ramp (1003 ns) | 0.35 us (503 ns) | 0.25 us (403 ns) | 0.15 us (303 ns) |
|---|---|---|---|---|
| tt 1 | 0.11701% | 0.11637% | 0.11760% | 0.00690% |
| tt 2 | 0.15325% | 0.15186% | 0.15653% | 0.23164% |
| slow_cold 1 | 0.11880% | 0.11827% | 0.11900% | 0.10935% |
| slow_cold 2 | 0.15169% | 0.14998% | 0.15281% | 0.14078% |
| slow_hot 1 | 0.16002% | 0.15885% | 0.16185% | 0.16500% |
| slow_hot 2 | 0.18177% | 0.17881% | 0.18260% | 0.19032% |
| fast_cold 1 | 0.12190% | 0.12132% | 0.12202% | 0.01798% |
| fast_cold 2 | 0.16006% | 0.15996% | 0.16605% | 0.73569% |
| CPU time of one run | 37 to 38 s at tt | 19 to 24 s | 16 to 21 s | 12 to 16 s |

At 0.15 us the output common mode has not settled and the figure is lost. The bench now reads its holds 0.35 us after the ramp: the figure moves by at most 0.003% of gain, and a run takes half the time. Trapezoidal integration on the 503 ns deck moved the figure by 0.005 to 0.011% and was not faster under load, so the bench keeps gear.

### Comparator bench integration

The same 12 decks (tt, slow_cold and fast_cold, samples 1 to 4) ran with gear, as recorded, and with trapezoidal integration.

| Setting | Thresholds of the 12 decks | CPU time of one run |
|---|---|---|
| gear, reltol 2e-3 | as recorded | 20 to 22 s |
| trapezoidal, reltol 2e-3 | 57 of 60 the same; 32.5, 12.5 and 44 mV became 31.5, 11.5 and 43 mV | 14 to 19 s |

The three that moved moved by the bisection's 1 mV step. A 200 ps step cap in place of 100 ps, or reltol 4e-3, saved nothing, since the strobe edges set the steps. The bench now uses trapezoidal integration.

### Test-mode record

The test record that starts 0.2 us earlier and reads out three periods sooner took 2146 to 2420 CPU-s for its converter deck at the four corners, four runs side by side, with every readout as before (runs/testmode.md, section "Shorter test record").

### Estimate for the whole sign-off

With these changes the napel sign-off takes about 41000 CPU-s: four converter runs of about 4100, four test-mode runs of about 2700, 400 gain runs of about 17.5, 300 threshold runs of about 15.5, and about 2300 for the rest. On 8 cores that is at least about 85 minutes, to which the build, the faults after the rows and the core's sign-off add. With one worker a core, the four converter runs would hold four workers throughout while the rows before the test mode queue on the other four; the test-mode runs would then start after about an hour and end alone. .ci/run therefore runs the sign-off with twice as many workers as cores.

## Whole sign-off of c1ed438

A clean-clone .ci/run of c1ed438 on 8 cores (`env -i` with an empty HOME, as CI runs it) passed: exit 0, SIGNOFF OPEN for napel with only flow_violations failing, which is pending, and SIGNOFF PASS for core. It took 5700 s in all. signoff/napel.toml ran with 16 workers, its spec check for 5498 s and its faults for 118 s; signoff/core.toml ran beside it, its spec check for 527 s and its faults for 488 s.

| Bench | Runs | CPU time of one run | Wall time of one run |
|---|---|---|---|
| converter, 64 conversions | tt, slow_cold, slow_hot, fast_cold | 3447 to 3783 s, and 64 to 83 s for the model's block decks | 5081 to 5413 s |
| testmode, residue decks + test record | tt, slow_cold, slow_hot, fast_cold | 190 to 203 s + 156 to 164 s + 1923 to 2116 s | 2374 to 2570 s |

The converter runs shared their cores with the sampled runs for about 50 minutes and had a core each after that. The test-mode runs started about 50 minutes into the napel sign-off and ended between 1 and 5 minutes before the last converter run.

## Lean shifters and VDDA track gates

Each stage's tracking is now gated at VDDA from the shared Phi1D and Phi2D up-shifters, the test enables and the tap sign pass through a six-device static up-shifter, and the six phase up-shifters are sized for their counted loads (runs/phase_loads.md). The MOSFETs of the converter deck's analog top, counted by block from its netlists (the front pair from its extraction, the rest from the schematics), before (commit b77bcca) and after (commit d97e6ed):

| Block | Instances before | MOSFETs before | Instances after | MOSFETs after |
|---|---|---|---|---|
| up_shifter (phases, tracking lines, tap sign) | 19 of 24 | 456 | 6 of 24 | 144 |
| up_shifter_static (test enables, tap sign) | | | 7 of 6 | 42 |
| track_gate | 6 of 8, at VDDD | 48 | 6 of 16, at VDDA | 96 |
| up_shifter_dac | 18 of 14 | 252 | 18 of 14 | 252 |
| comparator | 12 of 28 | 336 | 12 of 28 | 336 |
| dac_decode | 6 of 29 | 174 | 6 of 29 | 174 |
| core_back, core_front, flash | | 515 | | 515 |
| down_shifter, strobe, phase_generator, tap_select, bias, ladder, ladder_start | | 202 | | 202 |
| Total | | 1983 | | 1761 |

The up-shifters and DAC up-shifters also carry two MIM capacitors each against their pull-downs' gate overlap (doc/failures/up_shifter-rated-length-kick.md), 48 linear elements in all.

| Bench | Run | CPU time of one run | Runs in a sign-off |
|---|---|---|---|
| converter, 4 conversions (2.2 us) with the model's pair decks | tt, commit b77bcca, `NAPEL_CONVERSIONS=4` | 910 s | |
| converter, 4 conversions (2.2 us) with the model's pair decks | tt, the design between commits 5651ef9 and 95dc90e, `NAPEL_CONVERSIONS=4` | 690 s | |
| phases, counted phase loads | tt, slow_hot, fast_cold, and slow_cold at 3.6 V (runs/overstress.md) | 107 to 136 s | 4 |
| comparator, nominal sample | slow_cold at 3.6 V, fast_cold, slow_hot | 12 to 15 s | 300 |
| settling, counted phase loads | tt, slow_cold, slow_hot, fast_cold at VDDA 2.7 V, commit 95dc90e | 94 to 124 s | 4 |
| crosstalk, counted phase loads | tt, slow_cold, slow_hot, fast_cold at VDDA 2.7 V, commit 95dc90e | 86 to 110 s | 4 |
| core settling, extracted core_front (signoff/core.toml) | slow_hot at VDDA 2.7 V, commit 95dc90e | 90 s | 4, and 4 for the layout fault |
| startup, counted phase loads | slow_cold, fast_cold, commit 95dc90e | 156 s, 116 s | 4 |
| sampling, counted phase loads | slow_hot, commit d97e6ed | 160 s | 4 |

Each CPU time here is the user and system time of the `signoff sim` command, on a machine shared with other runs.

## Sampled benches after the settled gain start and the shorter comparator search

The gain bench now starts settled and records 303 ns, and the comparator bench strobes 17 times every 4 ns (runs/sampled.md). Each figure is the user time of one ngspice run through a deck that `signoff sim` wrote, with the counted phase loads of commit 333bfc8, run two at a time on an 8-core machine that carried five to seven other ngspice runs: loaded, not idle. Side by side under the same load, the gain bench took 0.49 to 0.57 times and the comparator bench 0.72 to 0.80 times the time of the benches they replace.

| Bench | Runs | CPU time of one run, loaded | Runs in a sign-off |
|---|---|---|---|
| gain, recorded bench (b77bcca) | tt, slow_cold, slow_hot, fast_cold, samples 1 and 2 | 11.9 to 16.1 s | 400 |
| gain, settled start, counted loads | tt, slow_cold, slow_hot, fast_cold, samples 1 and 2 | 5.9 to 9.5 s | 400 |
| comparator, 21 strobes (b77bcca) | tt, slow_cold, fast_cold, sample 1 | 9.6 to 10.7 s | 300 |
| comparator, 17 strobes, counted load | tt, slow_cold, fast_cold, sample 1 | 7.7 to 7.9 s | 300 |
| model | tt | 58 s | 4 |
| stability | slow_cold | 85 s | 4 |

On a machine with one to three other runs the recorded gain bench took 13.5 s at tt, against the 17.5 s that CI's load gave, so the settled gain bench should take about 7 s on an idle core and the comparator bench about 7 s. With CI's load factor these give about 400 x 9 s = 3600 s for the gain row and 300 x 11 s = 3300 s for the threshold row, against 7000 s and 4650 s: an estimate from these ratios, not a CI run.

## Converter and test mode after the lean shifters

`signoff sim signoff/napel.toml converter --corner tt --samples 0` and the same for testmode, at commit c056ee4 (the lean shifters, the VDDA track gates, the counted phase loads, the 0.8 us start of the record and the test record 0.25 us sooner), side by side on an 8-core machine that carried six to fourteen other ngspice runs. The CPU time is the user and system time of the command.

| Bench | Corner | Figures | CPU time |
|---|---|---|---|
| converter, 64 conversions (7.8 us) with the model's pair decks | tt | code_error_lsb 1, power_mw 1.731, clock_power_mw 0.506, model_error_lsb 1 | 2716 s |
| testmode, residue decks and test record (4.5 us) | tt | readout_error_lsb 1 | 1887 s |

The converter ran 390 CPU-s a microsecond of record under this load, against about 490 before (section "Converter deck, test record against sine record").

## Sign-off with one worker a core

A clean-clone .ci/run of a4ae528 on 8 cores (`env -i` with an empty HOME) ran the napel sign-off with 16 workers. It was stopped after 65 minutes, when the 400 gain runs and the 300 threshold runs had ended and the model runs had started. The converter and test-mode runs had then taken, by `ps`:

| Bench | Runs | CPU time so far | Record simulated | CPU time a microsecond of record |
|---|---|---|---|---|
| converter | tt, slow_cold, slow_hot, fast_cold | 1798 to 1808 s in 3911 s of wall time | 3.0 to 3.5 us of 7.8 us | about 550 s |
| testmode (test record) | tt, slow_cold, slow_hot, fast_cold | 1445 to 1482 s in 3008 to 3101 s | 2.0 to 2.5 us of 4.5 us | |

The same converter deck at tt took 390 CPU-s a microsecond through `signoff sim` with six to fourteen other runs on the machine (section "Converter and test mode after the lean shifters"). .ci/run now runs the sign-off with one worker a core (doc/failures/ci-run-time.md).

## Whole sign-off of 5ea0e43

A clean-clone .ci/run of 5ea0e43 on 8 cores (`env -i` with an empty HOME), with one worker a core, took 5524 s (92 minutes; 670 CPU-minutes of user time) and ended SIGNOFF FAIL for napel and SIGNOFF PASS for core. The napel spec check ran for 5129 s. The converter run at slow_hot took 3339 CPU-s in 3566 s of wall time; the other converter runs' times were not read before the run folder was removed.

Rows that failed, which are not on signoff/pending:

| Row | Figure | Cause, as far as it was read |
|---|---|---|
| conversion | 2 LSB at slow_hot (1 at the other corners) | The codes of the first 11 samples at slow_hot are the same as at tt (the rest were not compared); the errors follow the input's slope. One constant delay fitted to each record puts the converter's sampling instant 1.17 ns (slow_hot), 0.68 ns (tt), 0.49 ns (slow_cold) and 0.39 ns (fast_cold) before the bench's instant, and leaves at most 0.35 to 0.58 LSB. The bench's instant does not count the bottom plate's lag; that the VDDA track gates' tracking-line fall lengthened it is a guess that no run has checked. |
| gain_error | 2 of 400 runs gave no value: at tt sample 29 the operating point of the settled start failed; the other run was not read | not read further |
| threshold | 65 mV at fast_cold (VDDA 2.7 V), sample 21; 3 of 1467 values over 60 mV | not read further; the strobe and the phase loads changed since the last passing run |

The fitted delays are from a least-squares fit of each record's analog code error against the input's slope, with an offset, read from codes.txt of each converter run; that fit is not in the bench.

The three rows were then repaired: the converter bench fits the sampling instant to its record (doc/failures/sampling-instant.md), the gain bench sets rshunt=1e15 for KLU (runs/sampled.md, section "Gain bench operating point"), and the flash's outer comparators have L 1.2u pairs (runs/sampled.md, section "Flash comparators at L 1.2u").

## Whole sign-off of faa347f

A clean-clone .ci/run of faa347f on 8 cores (`env -i` with an empty HOME, one worker a core) took 5071 s (84.5 minutes; 600 CPU-minutes, 36,000 CPU-s, of user time for the whole CI, with the build, the core's sign-off and the faults). It ended SIGNOFF OPEN for napel, whose only failing row is flow_violations on signoff/pending, and SIGNOFF PASS for core. The napel spec check ran for 4717 s and its faults for 237 s. Machines running CI were not otherwise loaded; the 120 minutes of CI's limit leave this run a margin of 42%, not the factor of two that a machine twice as slow would need.

CPU times that the benches printed (ngspice's own figure for each deck):

| Bench | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| converter, 64-conversion deck | 3106 s | 3396 s | 3052 s | 3258 s |
| converter, with the model's block decks | 3201 s | 3479 s | 3135 s | 3352 s |
| testmode, test record | 1817 s | 1907 s | 1694 s | 1884 s |
| testmode, with its two residue decks | 2170 s | 2273 s | 2025 s | 2239 s |

The four converter runs and the four test-mode runs took the eight workers first, 2 minutes into CI; the test-mode runs held theirs for 2342 to 2587 s of wall time, and the first of the 400 gain runs started 47 minutes into CI. The gain and comparator benches print no CPU time.

| Row | Figure | Where |
|---|---|---|
| conversion | 1 LSB at every corner; fitted sampling instants 0.98 (tt), 1.15 (slow_cold), 2.08 (slow_hot) and 0.53 ns (fast_cold) before Phi1's mid-rail crossing, 0.678, 1.204, 0.661 and 0.545 ns after CLK falls | converter |
| agreement | 1 LSB at every corner | converter |
| power | 1.7386 mW at tt, clock 0.5034 mW; 1.218 (slow_cold), 1.245 (slow_hot) and 2.027 mW (fast_cold) | converter |
| gain_error | 0.2267% at slow_hot, sample 70; every run gave a figure | gain |
| threshold | 47 mV at tt, sample 21 (VDDA 2.7 V, -40 C) | comparator |
| startup | 0.995 us at slow_hot; 0.595 (tt), 0.895 (slow_cold), 0.495 us (fast_cold) | startup |

## Whole sign-off of 081e274

A clean-clone .ci/run of 081e274 on 8 cores (`env -i` with an empty HOME) took 4418 s (74 minutes) and ended SIGNOFF FAIL for napel and SIGNOFF PASS for core. Its CPU times were not read; the run folder was not kept.

| Row | Figure | Where |
|---|---|---|
| conversion, test_mode, agreement | the slow_cold converter and test-mode runs stopped 29.45 ns into the record with "timestep too small" (doc/failures/converter-logic-unknown-start.md); the other corners gave 1 LSB | converter, testmode |
| gain_error | 4 of 400 runs gave no value: no operating point at slow_cold samples 89 and 91, "timestep too small" at tt sample 45 and fast_cold sample 1; 0.329% at slow_hot, sample 64, over the other 396 | gain |
| power | 1.759 mW at tt | converter |
| settling, crosstalk | 0.0370% at slow_hot; 0.0372% at tt | settling, crosstalk |
| stability | 74.0 deg | stability |
| startup | 0.895 us at slow_cold, the worst corner | startup |
| threshold | 47 mV | comparator |
| sndr | 48.54 to 48.68 dB | model |
| logic_bench, logic_reset | 0 and 0 | logic |
| flow_slack_slow, flow_slack_fast | 0.2745 ns and 0.1160 ns | flow |
| flow_violations | 3, on signoff/pending | flow |

The converter bench now lets rst_n fall 1 ns into the record, and the gain bench was made robust (runs/sampled.md, section "Gain bench in the sign-off").

## Whole sign-off of 391f80d, stopped

A clean-clone .ci/run of 391f80d on 8 cores (`env -i` with an empty HOME) started at 15:22 and was stopped 83 minutes in, with 55 of its 400 gain runs done, because it would have ended well past CI's 120 minutes. Its converter and test-mode runs had finished:

| Bench | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| converter, 64-conversion deck | 4243 s | 4310 s | 4090 s | 4437 s |
| testmode, test record | 2537 s | 2552 s | 2293 s | 2617 s |
| testmode, its two residue decks | 433 s | 444 s | 397 s | 448 s |
| code error, LSB | 1 | 1 | 1 | 1 |
| test-mode readout error, LSB | 1 | 1 | 1 | 1 |
| power | 1.7590 mW, clock 0.5201 mW | 1.2237 mW | 1.2541 mW | 2.0532 mW |
| fitted aperture delay | 0.932 ns | 1.463 ns | 1.713 ns | 0.700 ns |

A test-mode run took 2690 to 3065 CPU-s in all. The model's agreement was 1 LSB at tt, slow_cold and slow_hot; the fast_cold model run had not ended. Every CPU time here is about 1.3 times that of faa347f's sign-off; the gain bench G4 took 51 to 58 CPU-s on this machine on the same day (runs/sampled.md, run R9) against 31 s when it was first timed, so part of the rise is the machine's. The gain bench of 391f80d (runs/sampled.md, section "Gain bench in the sign-off") took about 80 s of a worker a run while the converter runs held the other workers, against about 12 s for the bench with ideal drivers (G6, timed on an earlier day). At that rate its 400 runs alone need about 65 minutes of all 8 workers after the converter runs end, 80 minutes into CI.

The 55 gain runs at tt gave figures from -0.1449% (sample 8) up; the row was not judged.

## Whole sign-off of 8b09782

A clean-clone .ci/run of 8b09782 on 8 cores (`env -i` with an empty HOME, one worker a core) took 5318 s (89 minutes; 648.9 CPU-minutes, about 38,900 CPU-s, of user time for the whole CI) and ended SIGNOFF OPEN for napel, whose only failing row is flow_violations on signoff/pending, and SIGNOFF PASS for core. `make edges` ran gain_path's four nominal decks before the sign-off. The napel spec check ran for 4956 s and its faults for 233 s; signoff/core.toml's spec check took 266 s and its faults 280 s beside it. Nothing else ran on the machine.

| Bench | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| converter, 64-conversion deck, CPU time | 3168 s | 3328 s | 3115 s | 3350 s |
| converter, 64-conversion deck, wall time | 3352 s | 3529 s | 3289 s | 3532 s |
| converter, the model's three block decks | 96 s | 91 s | 78 s | 91 s |
| testmode, test record | 1873 s | 1797 s | 1678 s | 1901 s |
| testmode, its two residue decks | 321 s | 331 s | 300 s | 351 s |

The 400 gain runs took 13.5 to 34.8 s of a worker each, 19.0 s on average, and 1452 s from the first to the last; the 300 comparator runs 12.9 s on average. Those times are read from the file times of each run's deck and log, since neither bench prints its CPU time.

| Row | Figure | Where |
|---|---|---|
| conversion | 1 LSB at every corner; fitted sampling instants 0.90 (tt), 1.02 (slow_cold), 1.29 (slow_hot) and 0.51 ns (fast_cold) before Phi1's mid-rail crossing, 0.932, 1.463, 1.713 and 0.700 ns after CLK falls | converter |
| test_mode | 1 LSB at every corner | testmode |
| agreement | 1 LSB at every corner | converter |
| power | 1.7590 mW at tt, clock 0.5201 mW; 1.2237 (slow_cold), 1.2541 (slow_hot) and 2.0532 mW (fast_cold) | converter |
| gain_error | 0.2895% at slow_hot, sample 4; 0.1569% (tt), 0.1661% (slow_cold), 0.1425% (fast_cold); every run gave a figure | gain |
| settling, crosstalk | 0.0370% at slow_hot; 0.0372% at tt | settling, crosstalk |
| stability | 74.0 deg at slow_cold | stability |
| startup | 0.895 us at slow_cold and slow_hot; 0.595 us at tt and fast_cold | startup |
| threshold | 47 mV at tt, sample 21 | comparator |
| sndr | 48.539 to 48.676 dB | model |
| logic_bench, logic_reset | 0 and 0 | logic |
| flow_slack_slow, flow_slack_fast | 0.2745 ns and 0.1160 ns | flow |
| flow_violations | 3, on signoff/pending | flow |

## Whole sign-off of d8ae3e1

A clean-clone .ci/run of d8ae3e1 (8b09782 with the recorded figures, each KLayout PCell run in a temporary folder of its own, and comment edits) on 8 cores with an empty HOME took 4910 s (82 minutes; 588.6 CPU-minutes of user time) and ended SIGNOFF OPEN for napel, with flow_violations on signoff/pending its only failing row, and SIGNOFF PASS for core. The fresh-clone `make sine` of runs/converter.md, run 18, shared the machine for the first 20 minutes. The napel spec check ran for 4530 s and its faults for 225 s. scripts/electrical_table.py gave the same table from its values as from those of 8b09782.

| Bench | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| converter, 64-conversion deck, CPU time | 2861 s | 2910 s | 2723 s | 2975 s |
| testmode, test record | 1714 s | 1774 s | 1638 s | 1774 s |
