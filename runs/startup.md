# Start-up runs

All figures are from the schematic. Each CPU time is for one ngspice run on one thread, on an 8-core machine that was shared with other runs.

## Start-up bench

benches/startup.sp ramps VDDA and VDDD over 200 ns with the references present, and runs the bias network, the ladder with its power-up path (circuits/ladder_start.spice), one core pair with its stage-3 load and four comparators, the phase generator and its up-shifters for 3 us after the ramp. Each node is read 5 ns before every falling CLK edge. A settling time runs from the end of the ramp to the first reading after the last one outside 1 mV of the node's reading at the end of the run. The errors are taken 1 us after the ramp. VCM's offset is its final reading against the ladder's own midpoint, which the core's switched load shifts.

| Corner | Path off after the ramp | reference_settle_us | bias_settle_us | vcm_error_mv | tap_error_mv | vcm_offset_mv | CPU time |
|---|---|---|---|---|---|---|---|
| tt | 0.517 us | 0.595 | 0.095 | 0.355 | 0.355 | -0.269 | 116 s |
| slow_cold | 0.672 us | 0.895 | 0.095 | 0.361 | 0.441 | 0.054 | 116 s |
| slow_hot | 0.702 us | 0.895 | 0.095 | 0.504 | 0.610 | -0.019 | 113 s |
| fast_cold | 0.367 us | 0.895 | 0.095 | 0.660 | 0.660 | -0.532 | 115 s |

A bias_settle_us of 0.095 means that the bias was within 1 mV of its final value at the first reading. The output common mode of the core pair starts near 2.0 to 2.4 V and comes within 20 mV of its final value 0.5 to 0.7 us after the ramp. It ends 7 mV (slow_cold) to 75 mV (fast_cold) below VCM. Its switched load on VCM is what moves VCM after the path turns off, so the path stays on until the output common mode has nearly settled.

Before this path, the same ladder left VCM 12.7 mV low 1.35 us after the ramp in the converter's record at tt (doc/failures/vcm-power-up-clamp.md).

## Converter step control

Each run is the converter deck that deck() in benches/converter.py writes for a 2-conversion record, run as plain ngspice with the top's power-up path wired in (one added line in a scratch copy of circuits/napel.spice, `xstart vrefp vrefn tap2 tap3 vcm tap5 tap6 vdda vssa ladder_start`). The supplies ramp over 20 ns, the taps start at their values with .ic, and the record starts at 1.2 us. The tight run caps every step at 0.1 ns with gear integration, the deck's old setting. The chosen setting is trapezoidal integration with steps of at most 2 ns. Both use KLU and reltol 1e-3. Codes are read as converter.py reads them, and OTA1's differential output is interpolated 1 ns before every edge of Phi1 at VDDA, which ends a hold of stage 1 or of stage 2.

| Corner | Setting | Codes | Worst OTA1 difference from the tight run | Record | CPU time |
|---|---|---|---|---|---|
| tt | gear, 0.1 ns cap | 163, 220 | | 2.0 us | 1081 s |
| tt | trap, 2 ns cap | 163, 220 | 0.161 mV over 14 hold ends | 2.0 us | 554 s |
| slow_cold | gear, 0.1 ns cap | 163, 220 | | 2.0 us | 1101 s |
| slow_cold | trap, 2 ns cap | 163, 220 | 0.095 mV over 14 hold ends | 2.0 us | 534 s |

| tt | trap, 2 ns cap, xtrtol 3 | 163, 220 | 0.587 mV over 14 hold ends | 2.0 us | 370 s |

xtrtol 3 saved a third of the time but moved OTA1 by up to 0.59 mV, so it is not used. The machine ran five to six other ngspice processes during these runs. The same pair of settings without the power-up path and with the record at 1.0 us took 774 s and 381 s for 1.8 us at tt with a lighter load, with the same codes and OTA1 within 0.17 mV.

OTA1's output in mV at the end of each hold, tight run against the chosen setting:

| Hold end (tt) | Tight | Trap, 2 ns | Difference | Hold end (slow_cold) | Tight | Trap, 2 ns | Difference |
|---|---|---|---|---|---|---|---|
| 1303.6 ns | -237.889 | -237.914 | +0.024 | 1304.5 ns | -264.110 | -264.048 | -0.062 |
| 1351.5 ns | 65.167 | 65.127 | +0.040 | 1352.0 ns | 57.080 | 57.138 | -0.058 |
| 1403.6 ns | 243.313 | 243.352 | -0.039 | 1404.5 ns | 223.936 | 224.031 | -0.095 |
| 1451.5 ns | -56.772 | -56.713 | -0.059 | 1452.0 ns | -54.676 | -54.668 | -0.009 |
| 1503.6 ns | 422.224 | 422.385 | -0.161 | 1504.5 ns | 403.867 | 403.869 | -0.002 |
| 1551.5 ns | 272.692 | 272.764 | -0.072 | 1552.0 ns | 280.450 | 280.518 | -0.068 |
| 1603.6 ns | 237.942 | 238.008 | -0.067 | 1604.5 ns | 221.433 | 221.432 | +0.001 |
| 1651.5 ns | -66.547 | -66.503 | -0.044 | 1652.0 ns | -59.130 | -59.138 | +0.008 |
| 1703.6 ns | -247.154 | -247.177 | +0.023 | 1704.5 ns | -268.193 | -268.144 | -0.049 |
| 1751.5 ns | 48.331 | 48.292 | +0.039 | 1752.0 ns | 49.706 | 49.671 | +0.034 |
| 1803.6 ns | 238.538 | 238.550 | -0.013 | 1804.5 ns | 259.208 | 259.182 | +0.026 |
| 1851.5 ns | -65.080 | -65.043 | -0.038 | 1852.0 ns | -57.059 | -57.045 | -0.015 |
| 1903.6 ns | -242.847 | -242.937 | +0.089 | 1904.5 ns | -226.122 | -226.078 | -0.044 |
| 1951.5 ns | 56.758 | 56.717 | +0.041 | 1952.0 ns | 54.694 | 54.658 | +0.036 |

With the power-up path, VCM and tap 3 at the record's start (1195 ns) were 1.49886 V and 1.43665 V at tt, within 0.5 mV of their readings at 1995 ns, and 1.49976 V and 1.43745 V at slow_cold, within 0.1 mV.

## Supply ramp

With the chosen setting, the converter passed its 20 ns supply ramp at every corner: at tt and slow_cold in the 2-conversion runs above, and at slow_hot and fast_cold in 400 ns runs of the same deck (108 s and 139 s). Two runs at slow_cold without the power-up path also passed, one with a 2 ns and one with a 20 ns ramp (104 s and 103 s for 400 ns). At slow_cold, the operating point failed with VDDA starting at 2.0 V and with both supplies on from the start.

## Estimate for 64 conversions

This is an estimate from the short runs above, not a 64-conversion run. The same deck stopped at the record's start (1.2 us, tt, trapezoidal with a 2 ns cap, power-up path wired in) took 356 s, so the 0.8 us of record in the 2-conversion run took 198 s, about 250 s/us. A 64-conversion run stops at 8.2 us, so at tt it would take about 356 + 7.0 x 248 = 2090 s (35 min) under the load of these runs. The lighter-loaded pair without the power-up path ran at 212 s/us, which gives about 1740 s (29 min). The aim of 30 minutes is therefore met only on a quiet machine, and with little margin.

## Converter bench as committed

`NAPEL_CONVERSIONS=1 signoff sim signoff/napel.toml converter --corner tt` ran the committed deck, whose top does not yet place the power-up path, through to its figures: code_error_lsb 1 on the one conversion, power_mw 1.7505, vref_v 0.49896, sample_delay_ns 1.349, in 461 CPU-s for 1.9 us. Without the path the taps start the record some 20 mV low (doc/failures/converter-tap-initial-values.md), so this run shows only that the bench works with the new start-up and step control.
