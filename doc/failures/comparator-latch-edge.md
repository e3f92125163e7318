# Comparators that latched into an open sample

In a 2-conversion converter run at tt, OTA1's differential output fell from a settled 390.3 mV to 364 mV at stage 2's latch edge and had recovered only to 381 mV when stage 2's top plates opened. The charge that stage 2 stored was about 7 mV short, 0.9 LSB at the input.

Every sub-ADC and the flash were clocked by the complement output of its phase's up-shifter, p1hb or p2hb. That output rises about 0.35 ns before the true phase falls, so the comparators latched while the top-plate reset switches of the stage that samples the same node were still on. The StrongARM's kickback on its input pair reached the sample before it was taken.

Each sub-ADC and the flash now has its own strobe block (circuits/strobe.spice): three inverters from the true phase, whose first one trips only when the phase has fallen to about a third of VDDA. The strobe rises after both devices of the top-plate switch are off and before the odd stage's hold ends as Phi2D falls; runs/sampling.md has the window and the stored stage-2 residue at each corner.
