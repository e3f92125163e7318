# Stability runs

The stability bench holds each OTA's switches in one phase at the operating point of a 2 us transient from the supply ramp. It then measures each loop by double injection: pair 1 and pair 2 of OTA1, OTA2 and OTA3, each with its own MDAC networks and the next stage's sampling network as load, and each OTA's common-mode loop in both phases. Every figure is from the schematic. CPU times are for one ngspice thread, through `signoff sim`, on an 8-core machine shared with other runs.

## Three OTAs, before neutralization

Each row is `signoff sim signoff/napel.toml stability --corner X`. The margins are in degrees, with each loop's crossover in MHz in brackets.

| Corner | OTA1 pair 1, pair 2 | OTA1 CM, phase 2 and 1 | OTA2 pair 1, pair 2 | OTA2 CM | OTA3 pair 1, pair 2 | OTA3 CM | Least | DC gain | CPU time |
|---|---|---|---|---|---|---|---|---|---|
| tt, gear at reltol 1e-4 | 88.5 (53), 86.8 (72) | 86.5 (49), 84.0 (66) | 89.3 (44), 89.2 (44) | 85.8 (60), 85.7 (60) | 89.3 (45), 86.1 (76) | 85.8 (61), 76.5 (107) | 76.5 | 69.6 dB | 165 s |
| slow_cold | 92.6 (58), 88.7 (82) | 84.8 (50), 81.3 (65) | 93.3 (49), 93.1 (49) | 85.6 (62), 85.3 (62) | 93.3 (49), 84.7 (87) | 85.7 (62), 74.0 (100) | 74.0 | 69.9 dB | 148 s |
| slow_hot | 93.2 (48), 89.4 (67) | 85.4 (42), 81.8 (55) | 93.8 (40), 93.6 (40) | 86.4 (52), 86.0 (52) | 93.8 (40), 85.3 (71) | 86.4 (52), 74.5 (84) | 74.5 | 68.9 dB | 109 s |
| fast_cold | 86.3 (62), 84.4 (84) | 87.3 (55), 85.5 (74) | 87.2 (53), 87.1 (53) | 85.6 (70), 85.5 (70) | 87.2 (53), 84.2 (89) | 85.6 (70), 78.2 (125) | 78.2 | 69.6 dB | 160 s |

OTA3's common-mode loop in phase 1 has the least margin at every corner. In that phase stage 6 holds and its output drives only the comparators of stage 6 and the flash, so the loop has the lightest load and the highest crossover.

## Step control

The transient only sets the operating points at which the loops are measured. The control section checks each of them against the transient: pair currents within 2% and output common mode within 20 mV. The first run of the three-OTA bench at tt used gear at reltol 1e-4, as the one-OTA bench did. Trapezoidal integration at reltol 1e-3 took the transient from 10993 to 4751 points, from 128 to 62 s of analysis, and the whole run from 176 to 129 s. No margin moved by more than 0.001 deg, and no crossover by more than 0.001 MHz. The bench now uses trapezoidal integration at reltol 1e-3.

| Setting at tt | Transient points | Transient analysis | Whole run | Least margin |
|---|---|---|---|---|
| gear, reltol 1e-4 | 10993 | 128 s | 176 s | 76.5235 deg |
| trapezoidal, reltol 1e-3 | 4751 | 62 s | 129 s | 76.5234 deg |

## Three OTAs, with the neutralization capacitors

Each row is `signoff sim signoff/napel.toml stability --corner X` after the OTA's neutralization capacitors were merged, with trapezoidal integration. slow_hot was not run again.

| Corner | OTA1 pair 1, pair 2 | OTA1 CM, phase 2 and 1 | OTA2 pair 1, pair 2 | OTA2 CM | OTA3 pair 1, pair 2 | OTA3 CM | Least | DC gain |
|---|---|---|---|---|---|---|---|---|
| tt | 88.0 (52), 86.2 (72) | 86.8 (49), 84.0 (66) | 88.8 (44), 88.8 (44) | 86.0 (61), 85.7 (60) | 88.8 (44), 85.5 (76) | 86.0 (61), 76.5 (107) | 76.5 | 69.6 dB |
| slow_cold | 91.7 (58), 88.0 (82) | 85.2 (50), 81.4 (65) | 92.6 (49), 92.6 (49) | 85.9 (62), 85.3 (62) | 92.6 (49), 84.1 (86) | 86.0 (62), 74.0 (101) | 74.0 | 69.9 dB |
| fast_cold | 85.9 (61), 83.9 (84) | 87.5 (55), 85.6 (74) | 86.8 (52), 86.7 (52) | 85.8 (70), 85.6 (70) | 86.8 (52), 83.6 (88) | 85.8 (70), 78.2 (125) | 78.2 | 69.5 dB |

## Planted fault

The planted fault tests/faults/nmos_cascode_length.patch gives the NMOS cascodes a length of 4u/scale, which is 8 um at OTA2 and OTA3. It was run on copies with the three-OTA bench, before and after the neutralization capacitors.

| Corner | Least margin, before | Least margin, with the capacitors | Caught |
|---|---|---|---|
| tt | 51.1 deg (OTA3 pair 2) | 50.1 deg (OTA3 pair 2) | yes |
| fast_cold | 41.5 deg | 40.1 deg | yes |
| slow_hot | 62.8 deg | 61.6 deg | no |
| slow_cold | not run | not run | |

## Output common mode of each OTA

The same runs print each OTA's output common mode, averaged over the last 42 ns of each phase of the transient's last period, 2 us after the supply ramp began. VCM is 1.5 V. Every OTA stays within 5.6 mV of VCM in both phases at every corner.

| Corner | OTA1, phase 2 and 1 | OTA2 | OTA3 |
|---|---|---|---|
| tt | 1.5003, 1.5009 V | 1.5018, 1.5008 V | 1.5018, 1.5019 V |
| slow_cold | 1.5034, 1.5055 V | 1.5052, 1.5049 V | 1.5052, 1.5056 V |
| slow_hot | 1.5004, 1.5023 V | 1.5023, 1.5018 V | 1.5023, 1.5025 V |
| fast_cold | 1.4996, 1.5002 V | 1.5012, 1.5003 V | 1.5012, 1.5011 V |
