# Comparators that latched into an open sample

Every sub-ADC and the flash were clocked by the complement output of its phase's up-shifter, p1hb or p2hb. That output rises about 0.35 ns before the true phase falls, so the comparators latched while the top-plate reset switches of the stage that samples the same node were still on, and the StrongARM's kickback on its input pair reached the sample before it was taken. In the sampling bench at tt with the comparators on p1hb and p2hb (run 1 in runs/sampling.md), stage 2 stored 342.9 mV of a settled 346.2 mV residue and -344.6 mV of a settled -347.4 mV, where the same bench with strobes stores 1 to 2 mV more than the settled value.

Each sub-ADC and the flash now has its own strobe block (circuits/strobe.spice): three inverters from the true phase, whose first one trips only when the phase has fallen below mid-rail. The strobe rises 0.17 to 0.33 ns after the phase has fallen to 10% of VDDA, when both devices of the top-plate switch are off, and 0.43 to 0.86 ns before Phi2D falls and ends the odd stage's hold, at every corner (runs/sampling.md).

In a 2-conversion converter run at tt with the strobes (run 16), stage 2 stored 393.1 mV where OTA1 had settled to 391.8 mV, and within 1.3 mV of the settled residue at each of its seven sampling edges.

## Outcome

The strobe's pull-up is now 3 um, to keep the comparators' latch nodes within 0.1 V of VDDA (comparator-latch-overshoot.md). The strobe rises 0.26 to 0.53 ns after the phase has fallen to 10% of VDDA and 0.32 to 0.62 ns before Phi2D falls, at fast_cold and slow_hot (runs S4 and S5 in runs/overstress.md); tt and slow_cold were not run again.
