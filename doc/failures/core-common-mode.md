# Output common mode of the drawn core

On the extracted core of commit 4237899, the settling bench ends each hold with OTA1's output common mode 13.4 to 23.2 mV from VCM: 16.1 mV at tt, 23.2 mV at slow_cold, 13.4 mV at slow_hot and 20.3 mV at fast_cold (runs/core.md). The schematic gives 0.6 to 4.5 mV. At slow_cold and fast_cold the offset exceeds the 20 mV that the design holds itself to, so the bench prints no cm_settle_us there. The residue rows are met with a wide margin at every corner, since a common-mode offset does not enter the differential residue.

The likely cause is the switch phases, which couple into the CMFB node through the wiring: 2.0 fF from each of p1 and p2 against 1.0 to 1.2 fF from their complements. Moving the phase tracks away from that node took the offset from 150 mV to about 25 mV in an earlier layout (doc/failures/core-phase-coupling.md), so an unbalanced coupling of this size can account for the rest. This has not been separated from the other wiring that extraction adds, such as that on the refresh capacitors' plates.

The fix is not made. Two ways remain: balance each phase's coupling onto the CMFB node with its complement's, for instance by running the two on the same side of the node's track, or shield the CMFB node's track and spine with supply tracks as the summing nodes are. The later comparators see the offset as a common-mode shift of their input, which the comparator bench covers from VCM - 20 mV to VCM + 20 mV.
