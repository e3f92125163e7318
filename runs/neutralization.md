# Neutralization runs

These runs size and check the cross-coupled neutralization capacitors of circuits/ota.spice (doc/failures/ota-cascode-coupling.md). Every figure is from the schematic. Each run is `signoff sim signoff/napel.toml BENCH --corner CORNER`, one ngspice thread for each run, on an 8-core machine shared with other runs, so a CPU time can be up to 40% high. The crosstalk and settling rows run at VDDA 2.7 V at every corner. The CPU time is the user time of the whole command, ngspice included.

## Sizing

Each capacitor is one cap_cmim, square, from each input gate to the opposite cascode node, with 2 fF of estimated bottom-plate wiring on each cascode node. Sizing runs 1 to 6 use scratch copies of the repository that differ only in the capacitors' side length. The leak is the crosstalk bench's middle residue less the mean of its neighbours, with its sign, in % of full scale: positive when stage 1's residue follows the residue of stage 2, which it starts from. The figures without capacitors are from runs/common_mode.md, without the 2 fF on the cascode nodes.

| Run | Capacitor | tt | slow_cold | slow_hot | fast_cold | CPU time |
|---|---|---|---|---|---|---|
| | none | +0.1016 | +0.0822 | +0.0934 | +0.1186 | |
| 1 to 4 | 2.4u square, 9.0 fF | +0.0097 | -0.0015 | -0.0017 | +0.0260 | 89, 132, 126, 125 s |
| 5, 6 | 2.8u square, 12.2 fF | -0.0229 | | | -0.0072 | 96, 122 s |
| 7 to 10 | 2.56u square, 10.2 fF (committed) | -0.0027 | -0.0129 | -0.0145 | +0.0133 | 125, 166, 141, 116 s |

The leak falls linearly with the capacitor, by 0.0102% FS a femtofarad at tt and 0.0104% at fast_cold, and about 0.0093 to 0.0105% at the slow corners. It is nulled by 10.0 fF at tt, 11.5 fF at fast_cold and 8.9 fF at the slow corners. The MIM capacitance is 10% low at the fast corner's best-case passives and 10% high at the slow corners' worst-case ones, while the gate-drain overlap does not follow it, so no single size nulls every corner. 10.2 fF balances fast_cold against the slow corners and leaves at most 0.0145% FS.

## Sign-off benches with the committed capacitors

| Run | Bench | Corner | Figures now | Without capacitors (runs/common_mode.md) | CPU time |
|---|---|---|---|---|---|
| 7 | crosstalk | tt | 0.0027% FS | 0.1016% FS | 125 s |
| 8 | crosstalk | slow_cold | 0.0129% FS | 0.0822% FS | 166 s |
| 9 | crosstalk | slow_hot | 0.0145% FS | 0.0934% FS | 141 s |
| 10 | crosstalk | fast_cold | 0.0133% FS | 0.1186% FS | 116 s |
| 11 | settling | tt | 0.0013 and 0.0016% FS; cm_offset_mv 0.63; cm_settle_us 0.249; tail headroom 358 mV | 0.0932 and 0.0934% FS | 151 s |
| 12 | settling | slow_cold | 0.0096 and 0.0129% FS; cm_offset_mv 4.54; cm_settle_us 0.249; tail headroom 327 mV | 0.0764 and 0.0778% FS | 167 s |
| 13 | settling | slow_hot | 0.0094 and 0.0100% FS; cm_offset_mv 0.86; cm_settle_us 0.249; tail headroom 308 mV | 0.0879 and 0.0885% FS | 140 s |
| 14 | settling | fast_cold | 0.0138 and 0.0144% FS; cm_offset_mv 2.08; cm_settle_us 0.248; tail headroom 415 mV | 0.1097 and 0.1100% FS | 141 s |
| 15 | gain, nominal sample (`--samples 0`) | tt | -0.075% | -0.18% (the failure note's scratch run) | 50 s |
| 16 | gain, nominal sample | slow_cold | -0.087% | | 48 s |
| 17 | gain, nominal sample | slow_hot | -0.086% | | 35 s |
| 18 | gain, nominal sample | fast_cold | -0.082% | | 49 s |
| 19 | stability | tt | pair 1 87.8 deg, pair 2 86.7 deg, CM 86.3 deg (phase 2) and 84.0 deg (phase 1); 69.8 dB | 88.4, 87.4, 86.0 and 83.8 deg; 69.8 dB | 49 s |
| 20 | stability | slow_cold | pair 1 91.4 deg, pair 2 88.2 deg, CM 85.1 and 82.0 deg; 70.1 dB | 92.4, 88.9, 84.6 and 81.8 deg; 70.1 dB | 54 s |
| 21 | stability | slow_hot | pair 1 92.3 deg, pair 2 89.4 deg, CM 85.5 and 82.5 deg; 69.2 dB | 93.3, 90.1, 85.1 and 82.3 deg; 69.2 dB | 47 s |
| 22 | stability | fast_cold | pair 1 85.6 deg, pair 2 83.9 deg, CM 87.0 and 85.2 deg; 69.8 dB | 86.1, 84.6, 86.7 and 85.1 deg; 69.8 dB | 57 s |

The settling error after a 0.94 V step was almost all leak: with the leak gone, each hold ends within 0.015% FS of its settled value. The capacitors and their wiring add about 22 fF to each cascode node, which moves the differential loops' margins down by 0.5 to 1 deg; the least margin is 82.0 deg, in the common-mode loop at slow_cold.

## Gain error over 100 mismatch samples

Each run is `signoff sim signoff/napel.toml gain --corner CORNER --samples 100 -j 2`. The mean, the spread (one sigma) and the offset are worked out from the error with its sign and the two residues that each sample's log prints; the offset is the mean of the two residues.

| Run | Corner | Worst sample | Mean error | Spread | Residue offset, sigma | Error against offset | CPU time |
|---|---|---|---|---|---|---|---|
| 23 | fast_cold | 0.233% (sample 55) | -0.085% | 0.054% | 8.4 mV | correlation 0.03 | 3778 s for 100 samples |
| 24 | slow_cold | 0.239% (sample 55) | -0.091% | 0.054% | 7.3 mV | correlation 0.02 | 2928 s for 100 samples |

Slow_cold has the largest nominal error and fast_cold had the worst samples before the capacitors, so both were run; tt and slow_hot were not. Every sample is under the 0.4% limit, and the same draw (sample 55) is the worst at both corners. Before the capacitors, and before the lean up-shifter, the spread at fast_cold was 0.11% and followed the stage's offset in part; with them the spread is 0.054%, near the 0.06% that the capacitors' mismatch alone gives, and it no longer follows the offset. Since the spread fell to that of the capacitors' mismatch once the leak was cancelled, no other source of spread was looked for.

## Planted fault

The fault tests/faults/nmos_cascode_length.patch must still fail the stability row. Run 25 is the stability bench at fast_cold on a scratch copy of the repository with the patch applied; it still applies, 16 lines further down.

| Run | Bench | Corner | Figures | CPU time |
|---|---|---|---|---|
| 25 | stability, cascode-length fault | fast_cold | least margin 52.0 deg (53.7 deg before the capacitors), missed as the fault intends; 71.2 dB | 36 s |

The patch's own text still gives the margins from before the capacitors; the other corners were not rerun.

## Converter

Run 26 is `NAPEL_CONVERSIONS=16 signoff sim signoff/napel.toml converter --corner tt` (runs/converter.md, run 8): 1 LSB of code error over 16 conversions, 1.861 mW, in 1317 CPU-s. The 64-conversion record and the other corners were not run with the capacitors.
