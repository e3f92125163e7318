# Output common-mode runs

These runs found the cause of the OTA's output common-mode error and checked the two-set CMFB that fixes it (doc/failures/ota-common-mode.md). Every figure is from the schematic. CPU times are for one ngspice thread on an 8-core machine shared with other runs; where no timer ran, the figure is the run's wall time from its files, which is close to its CPU time.

## Sign-off benches with the two-set CMFB

Each row is `signoff sim signoff/napel.toml BENCH --corner X` on this branch. The settling and crosstalk benches run at VDDA 2.7 V at every corner. The first-cut column is the same bench at the commit before the CMFB change; its cm_offset_mv comes from that circuit under the new settling bench.

| Bench | Corner | Figures now | First cut | CPU time |
|---|---|---|---|---|
| settling | tt | error 0.0932 and 0.0934% FS; cm_offset_mv 1.44; cm_settle_us 0.249; tail headroom 345 mV | 0.0957 and 0.0963% FS; cm_offset_mv 31.3, no cm_settle_us since phase 1 ends 31 mV low | 75 s, 98 s |
| settling | slow_cold | error 0.0764 and 0.0778% FS; cm_offset_mv 5.00; cm_settle_us 0.249; tail headroom 314 mV | 0.0765 and 0.0779% FS | 87 s, 103 s |
| settling | slow_hot | error 0.0879 and 0.0885% FS; cm_offset_mv 1.98; cm_settle_us 0.249; tail headroom 296 mV | 0.0879 and 0.0892% FS | 72 s |
| settling | fast_cold | error 0.1097 and 0.1100% FS; cm_offset_mv 3.20; cm_settle_us 0.248; tail headroom 402 mV | 0.1133% FS; cm_offset_mv 41.4 | 77 s |
| crosstalk | tt | 0.1016% FS | 0.1044% FS | 81 s |
| crosstalk | slow_cold | 0.0822% FS | 0.0826% FS | 71 s |
| crosstalk | slow_hot | 0.0934% FS | 0.0952% FS | 73 s |
| crosstalk | fast_cold | 0.1186% FS | 0.1219% FS | 76 s |
| stability | tt | pair 1 88.4 deg, pair 2 87.4 deg, CM 86.0 deg (phase 2) and 83.8 deg (phase 1); 69.8 dB | | 29 s |
| stability | slow_cold | pair 1 92.4 deg, pair 2 88.9 deg, CM 84.6 and 81.8 deg; 70.1 dB | pair 1 90.8 deg, pair 2 85.1 deg, CM 93.2 and 98.5 deg; 70.1 dB | 32 s |
| stability | slow_hot | pair 1 93.3 deg, pair 2 90.1 deg, CM 85.1 and 82.3 deg; 69.2 dB | | 29 s |
| stability | fast_cold | pair 1 86.1 deg, pair 2 84.6 deg, CM 86.7 and 85.1 deg; 69.8 dB | | 32 s |
| gain, nominal sample only | tt | -0.090% | -0.173% | 7 s |
| gain, nominal sample only | fast_cold | +0.014% | -0.187% | 7 s |

The common-mode loop now crosses higher in phase 1, since that phase sees 75 fF per side in place of 38 fF, so its margin fell from 98.5 to 81.8 deg at slow_cold; it stays above the 55 deg row at every corner. The gain figures moved because that bench reads its holds while the common mode is still settling (see below), not because the gain changed.

## Scratch decks

The scratch decks are the settling bench's circuit with the OTA and bias from a scratch folder, run in plain ngspice for 1.2 to 2.5 us, with the output common mode read 1 ns before each phase falls. The figures are the common mode less VCM at the end of phase 2 and of phase 1, from 1 us on, and the first hold end from which every later one is within 20 mV.

| Deck | Corner, VDDA | End of phase 2, phase 1 | Within 20 mV from | CPU time |
|---|---|---|---|---|
| OTA1, first cut | tt, 2.7 V | -4.4, -31.3 mV; CMFB node 1.2 to 1.8 mV above VBP | never: phase 1 stays 31 mV low | 148 s |
| OTA1, first cut | slow_cold, 2.7 V | +3.0, -8.2 mV; CMFB node 4.5 to 4.9 mV above VBP | 0.70 us | 156 s |
| OTA1, first cut | tt, 3.3 V | -11.0, -53.6 mV | not within 20 mV at 1.4 us | 85 s |
| OTA1, first cut | fast_cold, 3.6 V | -17.9, -79.7 mV | not within 20 mV at 1.4 us | 88 s |
| OTA1, two sets of 38 fF, 1 um switches | tt, 2.7 V | -3.6, -6.1 mV | 0.35 us | 131 s |
| OTA1, two sets of 38 fF, 1 um switches | slow_cold, 2.7 V | +3.3, +2.1 mV | 0.35 us | 136 s |
| OTA1, two sets of 38 fF, 1 um switches | tt, 3.3 V | -9.5, -12.7 mV; CMFB node 1.3 to 2.5 mV above VBP | 0.35 us | 113 s |
| OTA1, two sets of 38 fF, 1 um switches | fast_cold, 3.6 V | -15.8, -20.0 mV; CMFB node 0.6 to 2.1 mV above VBP | 0.35 us | 110 s |
| OTA1, 25 fF and two sets of 50 fF, 1 um switches | fast_cold, 3.6 V | -10.9, -15.2 mV | 0.25 us | 69 s |
| OTA1, 25 fF and two sets of 50 fF, 0.5 um switches (now) | fast_cold, 3.6 V | -1.9, -5.6 mV | 0.25 us | 71 s, 90 s |
| OTA1, now | tt, 3.3 V | -0.1, -3.0 mV | 0.25 us | 85 s |
| OTA2/3 (core_back, scale 0.5), now | tt, 3.3 V | -0.6, -2.4 mV | 0.25 us | 75 s |
| OTA2/3, now | slow_cold, 2.7 V | +5.1, +4.0 mV | 0.25 us | 77 s |
| OTA2/3, now | slow_hot, 2.7 V | +1.8, +0.3 mV | 0.25 us | 76 s |
| OTA2/3, now | fast_cold, 3.6 V | -2.6, -4.8 mV | 0.25 us | 75 s |

The core_back deck drives stage 3 and 4's networks from the settling bench's stimulus, which is enough for the common mode but gives no settling figure.

Stability at scale 0.5 was run on a scratch copy of the stability bench with `scale=0.5` and the stage-1 and stage-2 networks unchanged, which loads the OTA more than core_back does. Pair margins were 86.9 to 94.0 deg, the common-mode loop 85.5 to 89.0 deg, and DC gain 69.1 to 70.3 dB at tt, slow_cold, slow_hot and fast_cold (26 to 29 s each).

The gain bench was also run in a scratch copy with its inputs and reads moved 700 ns later, so that both holds fall after 0.85 us. The first cut and the new CMFB then both gave -0.175% at tt and -0.19% at fast_cold (22 to 32 s each). The gain bench's own figure therefore follows how far the common mode has settled 150 to 300 ns after the ramp.

## Converter

| Run | Corner | Result | CPU time |
|---|---|---|---|
| converter bench, `NAPEL_CONVERSIONS=8`, two-set CMFB | tt | errors -1, 0, -2, 0, +1, +1, 0, +2 LSB (code_error_lsb 2); 1.75 mW; VREFP - VREFN 0.4990 V; sampling 1.35 ns after CLK falls | 1569 s |
| the same deck cut to 2 conversions (2.3 us), in scratch, with the three OTAs' outputs saved | tt | output common mode less VCM at the end of the holds from 1.5 us on: OTA1 -1.1 to -6.4 mV, OTA2 and OTA3 -0.4 to -4.8 mV; last hold end outside 20 mV at 0.75 us (OTA1) and 0.65 us (OTA2, OTA3) | 1223 s |

The converter bench ramps VDDA over 200 ns with the references applied, so VCM starts near 1.29 V and is still rising at 1.5 us (1.454 V at 1 us, 1.485 V at 1.5 us, 1.499 V at 2.25 us). The refresh capacitors sample VCM every phase, and the outputs trail the rising VCM by a few mV, which is why they settle later here than in the settling bench, whose VCM starts at its final value.

The code errors are the same as in converter run 6 except for the third sample (-2 in place of -1 LSB). They are largest at the sine's peaks and of opposite sign there (240 for 242 at +0.446 V, 15 for 13 at -0.446 V), which points at a scale error in the pipeline or its references rather than at the output common mode.
