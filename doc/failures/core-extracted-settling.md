# The extracted core misses the settling row at slow_hot

On the extracted core of commit 168cef7, the settling bench of signoff/core.toml gave 0.1131 and 0.1137% of full scale at slow_hot (VDDA 2.7 V), against the 0.1% limit. The other corners met it: 0.0831% at tt, 0.0707% at slow_cold and 0.0893% at fast_cold. The schematic, with its estimated wire loads, gave 0.088% at slow_hot in the settling bench of signoff/napel.toml (runs/common_mode.md). At slow_hot the step residues fell 1.14 and 1.13 mV short of their settled values.

The drawn wiring loads the OTA more than the estimates did. Magic finds 49 to 55 fF on each summing node against the 8 fF estimated, 102 fF on each output against 25 fF, and 20 to 53 fF on each unit's bottom plate against 3 fF. The bottom plates of stage 2 load the output while stage 2 samples the stage-1 residue, and at slow_hot, where the OTA is slowest, the hold ends before the residue is within 0.1%. The larger bottom plates, 37 to 53 fF, are the Cs units', each of which has ten switch parts on its net against the Cf units' four; 5 to 14 fF of each is coupling to the references through the DAC switches.

Cutting the wiring by about 8% (commit 9e6faf9) moved the figure from 0.1168 to 0.1111%, and placing the spines between the stubs (commit 1778834) gave 0.1154%. That layout, and 9e6faf9, also coupled each output to the stage-2 summing node on its side by 4.1 fF, in parallel with that stage's 108 fF Cf, which would cost stage 2 about 1.9% of gain; the supply spines between the sensitive spines of commit afdf989 take that coupling down to 0.03 fF, so the layout keeps them.

Most of the error was not slow settling but the leak of the sharing stage's residue through the input devices' overlap to the cascode nodes (doc/failures/ota-cascode-coupling.md). With the OTA's neutralization capacitors drawn (commit 4237899), the same bench gave 0.0186% at tt, 0.0225% at slow_cold, 0.0146% at slow_hot and 0.0161% at fast_cold, although the capacitors' band adds 5 to 7 fF to each summing node (runs/core.md).
