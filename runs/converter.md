# Converter runs

Each run below is the converter bench (benches/converter.py) on the schematic at tt, unless it says otherwise. Codes are compared with an ideal quantizer that takes the input at the simulated sampling instant.

| Run | Record | Result | Cause and next step |
|---|---|---|---|
| 1 | 8 conversions, reset released at 550 ns | every code read as 220 | the logic's input bridge had two thresholds, so each clock edge reached Icarus as two edges; one threshold since |
| 2 | 8 conversions | the code hardly moved | the ladder taps carried 100 pF each and VCM was still near 0.9 V; 10 pF since (doc/failures) |
| 3 | 8 conversions | 150 LSB, every sample read as 163 | the deck's read of the code failed after the first sample (ngspice's `meas ... at=` in a loop); the code is now read from a saved waveform in Python |
| 4 | waveform of run 3, read again | codes 163, 220, 240 for ideal 164, 220, 242 | the first samples fall while VCM is still settling; the flash and stage 6 misread residues near their thresholds (doc/failures) |
| 5 | 64 conversions at every corner, CI 82b6b44 | no figure | each run kept every node and was killed for memory at about 5.2 us; the deck now saves only what it reads |
| 6 | 8 conversions after a 1.5 us start-up, vectors saved selectively | errors -1, 0, -1, 0, +1, +1, 0, +2 LSB; 1.75 mW; VREFP - VREFN 0.4990 V on chip; sampling 1.35 ns after CLK falls; 1360 CPU-s | the flash and stage 6 misread residues near their thresholds (doc/failures/converter-threshold-common-mode.md) |
