# Residue of the sharing stage leaks through the cascode nodes

The crosstalk bench gave 0.104% of full scale at tt and VDDA 2.7 V, against the 0.05% limit, and 0.082 to 0.122% at the other corners. With its input at zero, stage 1's residue moved by 1.04 mV between holds that started from stage-2 residues of -0.5 V and +0.5 V. The settling bench shows the same leak: each hold had fully settled, yet the residue after a 0.94 V step differed from its settled value by 0.96 mV (0.096% FS against 0.1%), and at fast_cold it missed the limit with 0.113%. The gain bench found a systematic gain error of -0.18%, twice the finite-gain share of 1/(A beta).

The input pairs share their drain nodes (xn, xp), which are the sources of the NMOS cascodes. With an intrinsic gain of about 94 at their operating point, those nodes move by 10.7 mV for each volt of differential output. Each input device couples its gate to them through 12.9 fF of gate-drain overlap. When stage 1's top plates open at the end of Phi1, the OTA output still holds stage 2's residue, and the charge that the overlap leaves on the summing node carries about 0.1% of that residue into the next hold. The same coupling to the stage's own output at the end of its hold adds about -0.1% of gain error.

The coupling also sets most of the gain row's margin. In 100 mismatch samples at fast_cold, run before the DAC lines moved to the lean up-shifter, the gain bench gave a mean error of -0.19% and a spread of 0.11% (one sigma, against the 0.06% that the capacitors alone give), and the worst sample reached 0.466%, so 5 of the 100 miss the 0.4% limit. The spread follows the stage's offset (8.4 mV sigma at the residue) in part. With the mean moved to -0.06% and the same spread, the worst of those samples would be near 0.34%; that run has not been made. With the lean up-shifter the mismatch draws changed, and the first three samples already reach 0.42% at tt and 0.48% at fast_cold.

The fix belongs in circuits/ota.spice and is not made here. Cross-coupled neutralization capacitors from each input gate to the opposite cascode node cancel the differential coupling. In a scratch copy with 12.9 fF ideal capacitors (inp1 and inp2 to xp, inn1 and inn2 to xn), the leak fell from +0.10% to -0.03% of the other stage's residue and the gain error from -0.18% to -0.06% at tt. About 9 fF would null the leak. The kit's capacitors, their bottom-plate parasitics on the cascode nodes and the effect on the phase margin still have to be checked with the stability bench. A longer NMOS cascode, or gain boosting, reduces the leak in proportion to the cascode's intrinsic gain.

| Figure at tt | Now | Scratch copy with 12.9 fF |
|---|---|---|
| Leak of the other stage's residue, VDDA 3.3 V | +0.10% | -0.03% |
| First-stage gain error, VDDA 3.3 V | -0.18% | -0.06% |
| Crosstalk, VDDA 2.7 V | 0.104% FS | not run |
