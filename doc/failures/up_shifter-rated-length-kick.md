# Up-shifter latch nodes above VDDA at the rated length

With the latch pull-downs at the kit's rated length, 8/0.6 um in place of 6/0.45 um in the up-shifter and 16/0.6 um in place of 12/0.45 um in the DAC up-shifter, the phases bench printed vgs_max_v 3.746 V at fast_cold (VDDA 3.6 V), over VDDA + 0.1 V. A single up-shifter driving 270 fF at fast_cold showed node b 0.134 V above VDDA while node a sat 0.02 V below ground, across the gate and drain of a pull-up; the DAC up-shifter into 60 fF gave 3.721 V the same way.

The cause is the pull-down's gate-drain overlap, which grows with its width. As the input falls, the gate of the pull-down on node b rises and lifts the high node b through the overlap before the channel forms, and the 0.5 um pull-up holds b too weakly to stop it. Slower gate drives (longer pull-ups in the input inverters) brought it to 3.697 V only at 0.35 to 0.6 ns more delay at fast_cold, and a wider first output inverter on each node to 3.723 V.

Each latch node now has a MIM capacitor to the input edge that falls while its pull-down's gate rises: the input itself for node b, and the buffered complement for node a. The overlap charge and the capacitor's charge cancel. In the single up-shifter at fast_cold, 1.4 um square capacitors gave 3.610 V at 0.02 to 0.06 ns more delay; in the DAC up-shifter 2 um square ones gave 3.605 V. The figures of the phases bench with them are in runs/overstress.md.
