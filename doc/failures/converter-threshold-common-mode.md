# Thresholds that follow the OTA common mode

In the first whole-converter runs at tt the stage codes were right to within the stages' redundancy, but the flash and the last sub-ADC read some residues on the wrong side of a threshold. Stage 6 took a residue of +154 mV as below its +125 mV threshold, and the flash took +304 mV as below +250 mV, so the output code was 1 to 2 LSB off.

Each comparator compares its signal pair with a reference pair, and the two pairs' currents weigh the differences by their overdrives. The references sit at VCM (1.50 V), while the OTA outputs that the later stages and the flash read sat 40 to 150 mV lower, because the switched-capacitor common-mode feedback settles the outputs at VCM plus the load's offset from its replica and shifts between the two phases. A lower signal common mode means less overdrive on the signal pair, so every threshold grows by the ratio of the two overdrives, about 10% to 20% here.

The fix is not made yet. The OTA's common-mode feedback must hold its outputs at VCM in both phases, within about 20 mV, or the comparators must take their reference common mode from the signal they read. Until then the converter row stays open.

## Outcome

The common-mode feedback now holds each OTA's outputs within about 5 mV of VCM in both phases (ota-common-mode.md), but in an 8-conversion run at tt with only that change the code error stayed at 2 LSB. The errors followed the sign of the input's slope, so most of them came from the sampling instant (sampling-instant.md) and from the comparators latching into an open sample (comparator-latch-edge.md), not from the thresholds. With all three fixes the 64-conversion record gives 1 LSB at every corner (converter run 7 in runs/converter.md).
