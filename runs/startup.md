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
