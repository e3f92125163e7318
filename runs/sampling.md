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

## Design as committed: strobe block, stage-1 reset switches NMOS 2 um and PMOS 8 um a slice

| Run | Corner | aperture_delay_ns | sample_lead_ns | stage2_shortfall_mv | strobe_after_open_ns | strobe_before_release_ns | decision_ns | Summing-node common-mode step | CPU time |
|---|---|---|---|---|---|---|---|---|---|
