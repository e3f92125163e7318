# Converter record started during the ladder's power-up path

A 2-conversion record of the converter that started 0.4 us after time zero, in place of 1.2 us, had stage 1's residues 6 to 8 mV (8 to 10 times the 0.1 LSB limit) away from those of the run that started at 1.2 us, in the first two conversions at tt and the first three at slow_cold. Every later hold end was within 0.52 of the limit again.

The error ends when the ladder's power-up path turns off, 0.52 us (tt) to 0.70 us (slow_hot) after the supply ramp. While it is on, the residues are not those of the running converter, even though the output common mode and the taps are close to their values.

The record now starts at 0.8 us, so that stage 1 samples first 0.13 us after the path has turned off at the latest corner; at slow_cold its residues stay within 0.68 of the limit (runs/step_control.md, section "Start-up").
