# Crossings

`make crossings` runs each block's shortest bench once at four corners where process, supply, temperature and passives cross. The corners are in scripts/crossings.toml, and scripts/crossings.sh runs the benches at each corner's own supply and temperature, in place of a row's `at`. It is not part of CI. The benches whose rows take mismatch samples (comparator, gain) run the two samples that signoff allows at the least; the others run once, nominal. Every figure is from the schematic.

| Corner | Process | VDDA, VDDD | Temperature | Passives |
|---|---|---|---|---|
| slow_cold_high | ss | 3.6 V, 1.32 V | -40 C | worst case |
| fast_hot_low | ff | 2.7 V, 1.08 V | 85 C | best case |
| typical_best_passives | tt | 3.3 V, 1.2 V | 27 C | best case |
| typical_worst_passives | tt | 3.3 V, 1.2 V | 27 C | worst case |

| Bench | Blocks it covers |
|---|---|
| stability | the three OTAs with their networks, bias |
| comparator | comparator, down-shifter, ladder |
| phases | phase generator, up-shifters, DAC decode and DAC up-shifters |
| gain | MDAC slices of stage 1 |
| startup | ladder power-up path, ladder, bias |
| sampling | strobes, stage-1 reset switches |

The converter, settling and crosstalk benches were not run at these corners: they are the longest, and their blocks are covered by the benches above.

## Run 1: before neutralization and the overstress repairs

Run on the stability branch at commit 95eff45 (three-OTA stability bench), with two runs at a time, in about 50 minutes on a machine shared with other runs. No bench failed to run, and every row that a bench carries was met. The one figure over its bound is vgs_max_v at slow_cold_high, 3.87 V against VDDA + 0.1 V, which is the open gate-overstress item of signoff/pending.

| Figure | slow_cold_high | fast_hot_low | typical_best_passives | typical_worst_passives |
|---|---|---|---|---|
| least phase margin | 76.7 deg | 74.8 deg | 76.7 deg | 76.5 deg |
| DC gain | 70.4 dB | 67.6 dB | 69.6 dB | 69.6 dB |
| tail headroom | 359 mV | 430 mV | 389 mV | 394 mV |
| threshold error, 2 samples | -15.5 to 12.5 mV | -14.5 to 14.5 mV | -14.5 to 12.5 mV | -14.5 to 12.5 mV |
| comparator decision | 0.56 ns | 0.88 ns | 0.66 ns | 0.67 ns |
| vgs_max_v, comparator bench | 3.87 V | 2.88 V | 3.53 V | 3.53 V |
| vgs_max_v, phases bench | 3.82 V | 2.89 V | 3.51 V | 3.51 V |
| phase gap 1 to 2, 2 to 1 | 0.81, 0.78 ns | 1.09, 1.05 ns | 0.98, 0.95 ns | 1.00, 0.96 ns |
| phases bench power | 2.42 mW | 1.18 mW | 1.77 mW | 2.05 mW |
| gain error, 2 samples | 0.144 to 0.154% | 0.284 to 0.297% | 0.224 to 0.237% | 0.201 to 0.213% |
| reference_settle_us | 0.695 | 0.695 | 0.495 | 0.695 |
| vcm_error_mv | 0.39 | 0.34 | 0.10 | 0.13 |
| aperture_delay_ns | 0.149 | 0.209 | 0.160 | 0.194 |
| stage2_shortfall_mv | -0.28 | -2.35 | -1.72 | -1.01 |
| decision_ns, sampling bench | 1.44 | 1.73 | 1.54 | 1.60 |

The gain error at fast_hot_low, 0.297% with two samples, is the closest to its row's 0.4%. Its cause was not traced in this run, and the 100-sample row was not run at this corner.

## Run 2: with the neutralization, the overstress repairs and the drawn core

Run on commit d9106cb with two runs at a time, from 07:58 to 08:34 on a machine shared with other runs. The front core was simulated from its extraction, in the layout before its summing-node wiring was balanced (doc/failures/core-summing-coupling.md); that layout gave 0.30% of nominal gain error at tt against 0.058% after the balance, which is why the gain figures below are high. No bench failed to run, and every row that a bench carries was met. The one figure over its bound is vgs_max_v at slow_cold_high: 3.711 V in the phases bench and 3.701 V in the comparator bench, against VDDA + 0.1 V = 3.7 V. It stands in signoff/pending as gate-overstress-crossing.

| Figure | slow_cold_high | fast_hot_low | typical_best_passives | typical_worst_passives |
|---|---|---|---|---|
| least phase margin | 76.7 deg | 74.8 deg | 76.6 deg | 76.5 deg |
| DC gain | 70.4 dB | 67.5 dB | 69.6 dB | 69.6 dB |
| tail headroom | 360 mV | 432 mV | 391 mV | 396 mV |
| threshold error, 2 samples, three common modes | -30 to 36 mV | -31 to 39 mV | -30 to 36 mV | -30 to 36 mV |
| comparator decision | 0.58 ns | 0.91 ns | 0.68 to 0.69 ns | 0.69 ns |
| vgs_max_v, comparator bench | 3.701 V | 2.776 V | 3.387 V | 3.385 V |
| vgs_max_v, phases bench | 3.711 V | 2.793 V | 3.398 V | 3.399 V |
| phase gap 1 to 2, 2 to 1 | 0.79, 0.78 ns | 1.05, 1.03 ns | 0.96, 0.94 ns | 0.98, 0.95 ns |
| phases bench power | 2.43 mW | 1.18 mW | 1.77 mW | 2.05 mW |
| gain error, 2 samples, extracted core before the balance | 0.218 to 0.236% | 0.352 to 0.367% | 0.319 to 0.336% | 0.253 to 0.271% |
| reference_settle_us | 0.695 | 0.695 | 0.495 | 0.695 |
| vcm_error_mv | 0.48 | 0.33 | 0.09 | 0.25 |
| aperture_delay_ns | 0.151 | 0.208 | 0.161 | 0.195 |
| stage2_shortfall_mv | -4.79 | -0.46 | -0.15 | -1.24 |
| strobe_before_release_ns | 0.273 | 0.479 | 0.456 | 0.426 |
| decision_ns, sampling bench | 1.53 | 1.84 | 1.62 | 1.68 |

The crossings were not run on the balanced layout of d394a53.
