# Gain bench started from the supplies on

The gain bench read its holds 0.35 us after a supply ramp, because the output common mode came down from VDDA over three periods. To read them one period after the start, the bench was first given its supplies at full value and `.ic` values for the OTA outputs, the CMFB node and the CMFB refresh capacitors. ngspice found no operating point ("singular matrix: check node xcore.sep"), since every switch was off at time zero and the summing and bottom-plate nodes floated. With a 1 Tohm shunt on every node the operating point converged, but those nodes then started at 0 V: stage 2's first hold pulled its summing nodes to 0.69 V, the OTA left its operating point, and the figure at tt came out 0.0065% of gain below the recorded one. Holding Phi1 and Phi2 on together at the start tied the outputs to VCM through the CMFB switches, which could not hold them against the loads, and the outputs went to VDDA as before.

## Outcome

The bench now starts in phase 1 with Phi1, Phi1D and stage 2's code-0 short on, so that stage 1's reset and tracking switches and stage 2's hold define every capacitor node at the operating point. Only the OTA outputs, the CMFB node and stage 2's summing nodes get `.ic` values, and the CMFB node's is VDDA - 0.78 V, within 0.1 V of its settled value at the four corners. The first sample then serves stage 2 alone, and the holds in the second and third periods give the figure within 0.003% of gain of the bench that read them 0.35 us after the ramp (runs/sampled.md).

## No operating point with KLU

In the clean-clone CI of 5ea0e43, 2 of the 400 gain runs found no operating point: in tt sample 29 KLU reported a singular matrix from its first iteration and every node went to NaN, with or without the settled start's `.ic` lines. The default solver found the point. The deck now sets rshunt=1e15, 1 fS from every node to ground, which lets KLU find it and moved the other 29 samples' figures by at most 0.0012% (runs/sampled.md, section "Gain bench operating point").
