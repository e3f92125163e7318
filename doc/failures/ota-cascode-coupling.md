# Residue of the sharing stage leaks through the cascode nodes

The crosstalk bench gave 0.104% of full scale at tt and VDDA 2.7 V, against the 0.05% limit, and 0.082 to 0.122% at the other corners. With its input at zero, stage 1's residue moved by 1.04 mV between holds that started from stage-2 residues of -0.5 V and +0.5 V. The settling bench shows the same leak: each hold had fully settled, yet the residue after a 0.94 V step differed from its settled value by 0.96 mV (0.096% FS against 0.1%), and at fast_cold it missed the limit with 0.113%. The gain bench found a systematic gain error of -0.18%, twice the finite-gain share of 1/(A beta).

The input pairs share their drain nodes (xn, xp), which are the sources of the NMOS cascodes. With an intrinsic gain of about 94 at their operating point, those nodes move by 10.7 mV for each volt of differential output. Each input device couples its gate to them through 12.9 fF of gate-drain overlap. When stage 1's top plates open at the end of Phi1, the OTA output still holds stage 2's residue, and the charge that the overlap leaves on the summing node carries about 0.1% of that residue into the next hold. The same coupling to the stage's own output at the end of its hold adds about -0.1% of gain error.

The coupling also sets most of the gain row's margin. In 100 mismatch samples at fast_cold, run before the DAC lines moved to the lean up-shifter, the gain bench gave a mean error of -0.19% and a spread of 0.11% (one sigma, against the 0.06% that the capacitors alone give), and the worst sample reached 0.466%, so 5 of the 100 miss the 0.4% limit. The spread follows the stage's offset (8.4 mV sigma at the residue) in part. With the mean moved to -0.06% and the same spread, the worst of those samples would be near 0.34%; that run has not been made. With the lean up-shifter the mismatch draws changed, and the first three samples already reach 0.42% at tt and 0.48% at fast_cold.

In a scratch copy with 12.9 fF ideal capacitors (inp1 and inp2 to xp, inn1 and inn2 to xn), the leak fell from +0.10% to -0.03% of the other stage's residue and the gain error from -0.18% to -0.06% at tt.

| Figure at tt | Before | Scratch copy with 12.9 fF |
|---|---|---|
| Leak of the other stage's residue, VDDA 3.3 V | +0.10% | -0.03% |
| First-stage gain error, VDDA 3.3 V | -0.18% | -0.06% |
| Crosstalk, VDDA 2.7 V | 0.104% FS | not run |

## Fix

circuits/ota.spice now has four neutralization capacitors, one 2.56 um square cap_cmim (10.2 fF) from each input gate to the opposite cascode node: inp1 and inp2 to xp, inn1 and inn2 to xn. Each cascode node then takes the charge of two overlaps and of two capacitors of the opposite sign, so the differential coupling cancels. The area follows the OTA's scale, so OTA2 and OTA3 get 5.2 fF. The top plate is on the gate, so the bottom plate's parasitic, which the kit's model leaves to extraction and which is estimated with its wiring as 2 fF on each cascode node, loads the low-impedance cascode node and not the summing node.

The MIM capacitance moves by 10% with the passives' corner and the overlap does not follow it, so no single size nulls the leak at every corner: 10.0 fF nulls it at tt, 11.5 fF at fast_cold and 8.9 fF at the slow corners. 10.2 fF balances fast_cold against the slow corners. The sizing runs and every figure below are in runs/neutralization.md, from the schematic.

| Row, worst corner | Limit | Without capacitors | With 10.2 fF |
|---|---|---|---|
| crosstalk, VDDA 2.7 V | 0.05% FS | 0.083 to 0.120% FS | 0.0027 to 0.0145% FS (slow_hot) |
| settling, VDDA 2.7 V | 0.1% FS | 0.112% FS (fast_cold) | 0.0016 to 0.0144% FS (fast_cold) |
| gain_error, nominal sample | 0.4% | -0.18 to -0.19% | -0.075 to -0.087% (slow_cold) |
| gain_error, 100 samples | 0.4% | 0.466% at fast_cold before the lean up-shifter | 0.239% at slow_cold and 0.233% at fast_cold; mean -0.091 and -0.085%, spread 0.054% |
| stability | 55 deg | 81.8 deg (CM loop, slow_cold) | 82.0 deg (CM loop, slow_cold) |

## What is left

- The crosstalk and settling rows ask for the extracted core, which is not drawn yet. The bottom-plate parasitic is an estimate until then, and the drawn capacitors must keep the four overlaps and the four capacitors symmetric about the pair.
- The leak left, up to 0.0145% FS, is the spread of the MIM capacitance against the overlap over the corners; a longer NMOS cascode or gain boosting would reduce it further, and are not needed for the rows.
- Only OTA1's stage 1 is measured. The 5.2 fF of OTA2 and OTA3 follow from the scale and have no bench of their own.
