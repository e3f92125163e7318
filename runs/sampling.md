# Sampling instant and strobe runs

Each run below is the sampling bench (benches/sampling.sp) on the schematic, from `signoff sim signoff/napel.toml sampling --corner CORNER`, unless it says otherwise. The bench holds OTA1's pair with stages 1 and 2, stage 3's slice, the comparators of stages 1 to 3 with their strobes, and a 1 MHz -1 dBFS sine at the input. Its figures are:

| Figure | Meaning |
|---|---|
| aperture_delay_ns | tracking lag of stage 1's summing node behind the input, through the reset switches |
| sample_lead_ns | how long before Phi1 crosses VDDA/2 stage 1's charge was the input's, mean of samples 10 to 12 |
| stage2_shortfall_mv | largest difference between the residue that stage 2 stored and OTA1's settled residue |
| strobe_after_open_ns | least time from Phi2 at 10% of VDDA (both top-plate devices off) to stage 2's strobe at VDDA/2 |
| strobe_before_release_ns | least time from stage 2's strobe to Phi2D falling through VDDA/2, where the odd stage's hold ends |
| decision_ns | stage 2's strobe to an ungated DAC line at VDDA/2, through comparator, down-shifter, decode and up-shifter |

## Strobe block, stage-1 reset switches NMOS 2 um and PMOS 8 um a slice

| Run | Corner | aperture_delay_ns | sample_lead_ns | stage2_shortfall_mv | strobe_after_open_ns | strobe_before_release_ns | decision_ns | Summing-node common-mode step | CPU time |
|---|---|---|---|---|---|---|---|---|---|
| 11 | fast_cold | 0.092 | 0.218 | -2.26 | 0.165 | 0.431 | 0.977 | -69.6 mV | 105 s |
| 12 | tt | 0.177 | 0.423 | -1.82 | 0.217 | 0.620 | 1.571 | -0.7 mV | 100 s |
| 13 | slow_cold | 0.324 | 0.849 | +1.95 | 0.271 | 0.697 | 2.390 | +74.1 mV | 112 s |
| 14 | slow_hot | 0.396 | 1.213 | -0.72 | 0.328 | 0.863 | 2.705 | +70.9 mV | 134 s |

The decision, from the strobe's edge to a DAC line through comparator, down-shifter, decode and up-shifter, takes at most 2.705 ns at slow_hot, inside its 3 ns budget.

Stage 2 stores up to 2 mV more in magnitude than the settled residue of about 350 mV at every corner. With the earlier clocking it stored 2.8 to 3.3 mV less (run 1), so the strobes gain 4.4 to 4.6 mV at tt. The cause of the small excess is not found. The stage-1 reset switches' common-mode step as they open was -60.6 mV at fast_cold and +64.5 mV at slow_cold with the earlier sizes (runs 4 and 10), so the wider switches add about 10 mV to it. Each sample's own lead moves with the input, by 0.3 ns at tt and 0.5 ns at slow_cold for a quarter of full scale, which is why the mean of samples 10 to 12 is printed; the converter bench fits a line through its samples for the same reason.

## Aligned up-shifter outputs

The up-shifters' complements cross mid-rail with their true outputs and the non-overlap pairs have L 1.7 um (doc/failures/up_shifter-complement-lead.md). The runs were on a machine that carried other runs; the common-mode step and the CPU times were not read:

| Run | Corner | aperture_delay_ns | sample_lead_ns | stage2_shortfall_mv | strobe_after_open_ns | strobe_before_release_ns | decision_ns |
|---|---|---|---|---|---|---|---|
| 22 | fast_cold | 0.093 | 0.157 | -0.60 | 0.289 | 0.278 | 1.005 |
| 23 | tt | 0.178 | 0.292 | -0.48 | 0.407 | 0.391 | 1.617 |
| 24 | slow_cold | 0.323 | 0.538 | +0.40 | 0.503 | 0.458 | 2.572 |
| 25 | slow_hot | 0.394 | 0.667 | -0.74 | 0.631 | 0.508 | 2.735 |

The tracking lag does not move. Stage 1's charge is the input's closer to Phi1's mid-rail crossing, since the PMOS halves of its reset switches no longer open ahead of Phi1, and stage 2 stores within 0.74 mV of OTA1's settled residue at every corner, against up to 2.26 mV before. The decision takes at most 2.735 ns at slow_hot, inside its 3 ns budget, and the strobe rises 0.278 ns before Phi2D ends the odd stage's hold at fast_cold.

## Converter

| Run | What | Corner | Figures | CPU time |
|---|---|---|---|---|
| 15 | converter bench, `NAPEL_CONVERSIONS=2 signoff sim signoff/napel.toml converter --corner tt` | tt | code_error_lsb 0 (codes 164 and 220, both as ideal), power_mw 1.8479, vref_v 0.49896, sample_delay_ns 1.032, aperture_delay_ns 0.178, sample lead 0.341 ns | 1061 s |
| 16 | plain ngspice on run 15's deck, with OTA1's output, Phi2 and stage 2's summing nodes saved as well | tt | at each of stage 2's seven sampling edges, stage 2 stored 0.7 to 1.3 mV more than OTA1's settled residue in magnitude (393.07 mV of 391.82 mV at the largest); the strobe rose 0.32 ns after Phi2 reached 10% of VDDA | 1078 s |
| 22 | as run 15 | slow_cold | code_error_lsb 0 (codes 164 and 220, both as ideal), power_mw 1.2548, vref_v 0.49904, sample_delay_ns 1.304, aperture_delay_ns 0.324, sample lead 0.503 ns | 1236 s |
| 23 | as run 15 | fast_cold | code_error_lsb 0 (codes 163 and 220, both as ideal), power_mw 2.2096, vref_v 0.49884, sample_delay_ns 0.722, aperture_delay_ns 0.092, sample lead 0.200 ns | 1282 s |

The converter's tracking lag agrees with the sampling bench's at each corner (runs 11 to 13). Its sample lead at slow_cold, 0.50 ns, is 0.35 ns short of the sampling bench's 0.85 ns: with two conversions, both on positive inputs, the line through the leads is extrapolated to zero input, most likely further than the lead follows a straight line. A longer record, with samples on both sides of zero, is needed to pin it down.

## Other runs

| Run | What | Corner | Figures | CPU time |
|---|---|---|---|---|
| 1 | plain ngspice on run 2's deck with the comparators on p1hb and p2hb, as before | tt | stage 2 stored 342.9 mV of a settled 346.2 mV and -344.6 of -347.4 mV (stage2_shortfall_mv -3.35); aperture_delay_ns 0.417 | 102 s |
| 2 | strobes, stage-1 reset switches NMOS 1 um and PMOS 2 um as before | tt | aperture_delay_ns 0.417, sample leads 0.923, 0.626, 0.456 ns, stage2_shortfall_mv -1.85, strobe 0.217 ns after opening and 0.621 ns before release, decision_ns 1.571 | 133 s |
| 3 | as run 2 | fast_cold | aperture_delay_ns 0.205, sample_lead_ns 0.574, stage2_shortfall_mv -2.29, strobe 0.165 and 0.431 ns, decision_ns 0.977 | 135 s |
| 4 | plain ngspice on run 11's deck with NMOS 1 um and PMOS 2 um | fast_cold | summing-node common-mode step -60.6 mV, aperture_delay_ns 0.205 | 104 s |
| 5 | reset switches NMOS 4 um and PMOS 8 um | tt | aperture_delay_ns 0.106, sample_lead_ns 0.313, common-mode step -32.8 mV | 100 s |
| 6 | as run 5 | fast_cold | aperture_delay_ns 0.052, sample_lead_ns 0.164, common-mode step -106.8 mV | 107 s |
| 7 | as run 5 | slow_cold | aperture_delay_ns 0.292, sample_lead_ns 0.790, stage2_shortfall_mv +1.93, decision_ns 2.390, common-mode step +55.4 mV | 101 s |
| 8 | as run 5 | slow_hot | aperture_delay_ns 0.324, sample_lead_ns 1.050, stage2_shortfall_mv -0.69, strobe 0.328 and 0.863 ns, decision_ns 2.705, common-mode step +48.8 mV | 96 s |
| 9 | converter bench, `NAPEL_CONVERSIONS=2`, reset switches as run 5 | tt | code_error_lsb 0, power_mw 1.8496, vref_v 0.49896, sample_delay_ns 1.119, aperture_delay_ns 0.105, sample lead 0.259 ns | 985 s |
| 10 | plain ngspice on run 13's deck with NMOS 1 um and PMOS 2 um | slow_cold | aperture_delay_ns 0.945, sample_lead_ns 1.457, common-mode step +64.5 mV | 130 s |
| 17 | settling bench with the strobes, `signoff sim signoff/napel.toml settling --corner fast_cold` | fast_cold, VDDA 2.7 V | error_pct_fs 0.1149 and 0.1154, tail_headroom_mv 410.1 | 112 s |
| 18 | crosstalk bench with the strobes | tt, VDDA 2.7 V | crosstalk_pct_fs 0.1046 | 109 s |
| 19 | gain bench, nominal sample only (`--samples 0`) | fast_cold | stage_gain 1.9966, gain_error_pct 0.170 | 12 s |
| 20 | plain ngspice on run 19's deck with NMOS 1 um and PMOS 2 um | fast_cold | stage_gain 1.9963, gain_error_pct 0.187 | 13 s |
| 21 | settling bench with the strobes | slow_cold, VDDA 2.7 V | error_pct_fs 0.0769 and 0.0781, tail_headroom_mv 324.9 | 128 s |
