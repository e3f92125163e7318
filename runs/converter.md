# Converter runs

Each run below is the converter bench (benches/converter.py) on the schematic at tt, unless it says otherwise. Codes are compared with an ideal quantizer that takes the input at the sampling instant: up to run 12 the bench estimated it from the waveforms, and from run 13 on it fits one constant delay to the record (doc/failures/sampling-instant.md).

| Run | Record | Result | Cause and next step |
|---|---|---|---|
| 1 | 8 conversions, reset released at 550 ns | every code read as 220 | the logic's input bridge had two thresholds, so each clock edge reached Icarus as two edges; one threshold since |
| 2 | 8 conversions | the code hardly moved | the ladder taps carried 100 pF each and VCM was still near 0.9 V; 10 pF since (doc/failures) |
| 3 | 8 conversions | 150 LSB, every sample read as 163 | the deck's read of the code failed after the first sample (ngspice's `meas ... at=` in a loop); the code is now read from a saved waveform in Python |
| 4 | waveform of run 3, read again | codes 163, 220, 240 for ideal 164, 220, 242 | the first samples fall while VCM is still settling; the flash and stage 6 misread residues near their thresholds (doc/failures) |
| 5 | 64 conversions at every corner, CI 82b6b44 | no figure | each run kept every node and was killed for memory at about 5.2 us; the deck now saves only what it reads |
| 6 | 8 conversions after a 1.5 us start-up, vectors saved selectively | errors -1, 0, -1, 0, +1, +1, 0, +2 LSB; 1.75 mW; VREFP - VREFN 0.4990 V on chip; sampling 1.35 ns after CLK falls; 1360 CPU-s | the flash and stage 6 misread residues near their thresholds (doc/failures/converter-threshold-common-mode.md) |
| 7 | 64 conversions at each of the four corners, `signoff sim` on commit c47f819 with the gain bench change only beside it, four runs at once | 1 LSB at every corner; at tt the errors are +1 at +0.359 V on the falling slope and -1 at -0.359 V on the rising slope, every other code as ideal; 1.857 mW (tt), 1.259 (slow_cold), 1.293 (slow_hot), 2.216 (fast_cold); VREFP - VREFN 0.4988 to 0.4990 V; sampling 1.053 ns after CLK falls at tt (0.762 to 1.293 ns elsewhere); aperture delay 0.183 ns at tt (0.093 to 0.396 ns); 2252 CPU-s at tt, 2407 at slow_cold, 2141 at slow_hot, 2458 at fast_cold | met; the strobes after the top plates open, the two-set CMFB, the wider stage-1 reset switches, the bench's sampling instant from the summing node and the ladder's power-up path all went in before this run |
| 8 | 16 conversions (NAPEL_CONVERSIONS=16), `signoff sim` at tt with the OTA's neutralization capacitors | 1 LSB; 1.861 mW; VREFP - VREFN 0.4990 V; sampling 1.061 ns after CLK falls; aperture delay 0.188 ns; 1317 CPU-s | met on the shorter record; the 64-conversion record and the other corners are not rerun with the capacitors |
| 9 | 8 conversions (NAPEL_CONVERSIONS=8), `signoff sim` at slow_hot, front core from its extracted layout (commit c2904c1, with the neutralization capacitors drawn) | 1 LSB; 1.33 mW; VREFP - VREFN 0.4990 V; sampling 1.464 ns after CLK falls; aperture delay 0.396 ns; 739 CPU-s | met on the shorter record, extracted front core |
| 10 | the same at fast_cold | 1 LSB; 2.26 mW; VREFP - VREFN 0.4988 V; sampling 0.784 ns after CLK falls; aperture delay 0.095 ns; 864 CPU-s | met on the shorter record, extracted front core |
| 11 | 8 conversions at slow_hot, `signoff sim` on commit d9106cb: extracted front core as in run 9, with the comparator, strobe and up-shifter repairs against gate overstress | 1 LSB; 1.32 mW; VREFP - VREFN 0.4990 V; sampling 1.551 ns after CLK falls; aperture delay 0.396 ns; 827 CPU-s | met on the shorter record |
| 12 | 64 conversions, `signoff sim` at tt on ddb1162, with the test-mode track gates and tap switches (extracted front core) and the model's agreement; run side by side with three test-mode runs, about 60 minutes of wall time | 1 LSB; 2.4032 mW; VREFP - VREFN 0.49893 V; sampling 1.174 ns after CLK falls; aperture delay 0.183 ns; model_error_lsb 1 | met, agreement at its limit |
| 13 | 8 conversions at slow_hot, `signoff sim` on 39a6073 with the flash's outer comparators at L 1.2u (as faa347f), sampling instant fitted to the record | 1 LSB (three codes -1, five as ideal); 1.255 mW, clock 0.326 mW; VREFP - VREFN 0.49897 V; fitted instant 1.65 ns before Phi1's mid-rail crossing, 1.091 ns after CLK falls; the model's agreement not computed, since its threshold deck stopped on a bug in the comparator list, fixed in faa347f | met on the shorter record; on 8 samples the codes hold only four phases of the sine, so the fitted instant is loose |
| 14 | `make sine` (8 conversions at tt) in a fresh clone of 88d2775 with an empty HOME, after `make test` there; the set-up, the logic, the drawn core and the bench in 18 minutes | 1 LSB; 1.749 mW, clock 0.503 mW; VREFP - VREFN 0.49894 V; fitted instant 1.109 ns after CLK falls; model_error_lsb 0 | met on the shorter record |
| 15 | 8 conversions at slow_hot, `NAPEL_CONVERSIONS=8 signoff sim signoff/napel.toml converter --corner slow_hot` on 51cf8be, side by side with run 16 | 1 LSB; 1.255 mW, clock 0.326 mW; VREFP - VREFN 0.49897 V; fitted instant 1.65 ns before Phi1's mid-rail crossing, 1.091 ns after CLK falls; model_error_lsb 0; 773 CPU-s | met on the shorter record; the reference for run 16 |
| 16 | the same with the aligned up-shifter outputs and the non-overlap pairs of L 1.7 um (doc/failures/up_shifter-complement-lead.md) | 1 LSB; 1.264 mW, clock 0.333 mW; VREFP - VREFN 0.49897 V; fitted instant 0.84 ns before Phi1's mid-rail crossing, 2.163 ns after CLK falls; model_error_lsb 0; 762 CPU-s | met on the shorter record; stage 1 samples about 1.1 ns later at slow_hot, since the PMOS halves of its reset switches no longer open ahead of Phi1 |
| 17 | `make sine` (8 conversions at tt) in a fresh clone of 78e8938 with an empty HOME, after `make test` there (96 tests passed, 22 s); the set-up, the logic, the drawn core and the bench in 23 minutes | 1 LSB; 1.7687 mW, clock 0.5201 mW; VREFP - VREFN 0.49893 V; fitted instant 0.72 ns before Phi1's mid-rail crossing, 1.112 ns after CLK falls; model_error_lsb 0; 1134 CPU-s | met on the shorter record |
| 18 | `make sine` (8 conversions at tt) in a fresh clone of 4406533 with an empty HOME, after `make test` there (96 tests passed, 21 s); the set-up, the logic, the drawn core and the bench in 20 minutes, beside other runs | 1 LSB; 1.7687 mW, clock 0.5201 mW; VREFP - VREFN 0.49893 V; fitted instant 0.72 ns before Phi1's mid-rail crossing, 1.112 ns after CLK falls; model_error_lsb 0; 938 CPU-s | met on the shorter record |
