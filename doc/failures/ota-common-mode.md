# OTA output common mode below VCM and apart between the phases

The OTA outputs sat below VCM at the end of each hold, by different amounts in the two phases, and took more than a microsecond to settle after the supply ramp. A scratch copy of the settling bench that reads the output common mode at the end of every hold found, from the schematic, 11 mV low at the end of phase 2 and 54 mV low at the end of phase 1 at tt with VDDA 3.3 V, and 18 and 80 mV low at fast_cold with 3.6 V, still outside 20 mV 1.4 us after the ramp. The converter's flash and last sub-ADCs read these outputs, so their thresholds scaled with the offset (converter-threshold-common-mode.md).

## Cause

The first CMFB had one set of refresh capacitors, charged to VCM - VBP on phase 1 and shared with the sense capacitors on phase 2.

- Phase 1 held the common mode on the two 38 fF sense capacitors alone. As phase 2 ended, the two share switches on the CMFB node released their channel charge into it. The loop holds the CMFB node at the load gate voltage that the tail current needs, so that charge lands on the sense capacitors and lowers the output common mode for all of phase 1. The CMFB node sits about 0.8 V below VDDA, where the PMOS half of each 1 um transmission gate has 1 to 2 V of overdrive, so the shift grows with VDDA: 27 mV at tt with 2.7 V, 43 mV at tt with 3.3 V and 62 mV at fast_cold with 3.6 V.
- The channel charge of the refresh and share switches also leaves an error on the refresh capacitors, which the share hands on to the output common mode: up to 18 mV low at the end of phase 2.
- The loop was refreshed once a period, and each share removed only half of the error (38 fF against 38 fF). The outputs leave the supply ramp about 600 mV high, so they took about ten periods to come within 20 mV.
- The load replica in the bias is not the cause. In every scratch run at tt, slow_cold and fast_cold the CMFB node sat 0.6 to 4.9 mV above VBP, so the replica's current density, the loads' channel-length modulation and the cascode-bias current that returns through the tail together move the output common mode by less than 5 mV. circuits/bias.spice is unchanged.

## Fix

The CMFB now has two sets of refresh capacitors in circuits/ota.spice. Set a is refreshed on phase 2 and shared on phase 1, set b the reverse, so both phases see the same load and the loop is refreshed twice a period. The sense capacitors are 25 fF and the refresh capacitors 50 fF, which keeps 75 fF per side in either phase and removes two-thirds of the error at each share. The switches are transmission gates of 0.5 um, half the old width, which more than halves the charge error.

| OTA1, scratch settling deck, end of phase 2 and phase 1 | tt, 2.7 V | tt, 3.3 V | fast_cold, 3.6 V |
|---|---|---|---|
| One set, 38 fF and 38 fF, 1 um switches (first cut) | -4.4 and -31.3 mV | -11.0 and -53.6 mV | -17.9 and -79.7 mV |
| Two sets, 38 fF and 38 fF, 1 um switches | -3.6 and -6.1 mV | -9.5 and -12.7 mV | -15.8 and -20.0 mV |
| Two sets, 25 fF and 50 fF, 1 um switches | | | -10.9 and -15.2 mV |
| Two sets, 25 fF and 50 fF, 0.5 um switches (now) | | -0.1 and -3.0 mV | -1.9 and -5.6 mV |

The figures are from the schematic, read 1 ns before each phase falls, from 1 us after the ramp on. The settling bench now prints the worst of them from 1 us on as `cm_offset_mv`, and as `cm_settle_us` the time after the supply ramp from which every hold end stays within 20 mV. At VDDA 2.7 V it gives 1.4 to 5.0 mV and 0.25 us at all four corners. OTA2 and OTA3 (scale 0.5, core_back) stay within 5.1 mV of VCM in a scratch deck at all four corners, within 20 mV from 0.25 us on. The common-mode loop keeps 81.8 deg or more of phase margin, and the settling and crosstalk figures improved slightly. runs/common_mode.md has every run.

In the converter at tt the three OTAs' outputs stay within 6.4 mV of VCM over the record, but the code error is still 2 LSB, and the largest errors sit at the sine's peaks with opposite signs. So the output common mode was not the main cause of the converter's code errors at tt, and converter-threshold-common-mode.md needs that cause found.

## Effect on other benches

The gain bench reads its two holds 150 to 300 ns after the supply ramp, where the common mode is still settling by a few mV. With the new CMFB its figure at the single nominal sample moved from -0.173% to -0.090% at tt and from -0.187% to +0.014% at fast_cold. In a scratch copy of that bench with both holds 700 ns later, the first cut and the new CMFB both give -0.175% at tt and -0.19% at fast_cold, so the move is the bench reading an unsettled common mode and not a gain change. The gain bench must start its measured holds after 1 us before its figure is trusted.

The comparators of the next stage still kick the output common mode as they latch, after the end of the hold; this note does not cover that.
