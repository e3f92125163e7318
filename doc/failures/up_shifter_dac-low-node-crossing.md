# DAC up-shifter latch node below ground at VDDA 3.6 V and VDDD 1.08 V

With the 16/0.6 um latch pull-downs, `signoff sim signoff/napel.toml phases --corner slow_cold --at vdd=3.6` printed vgs_max_v 3.726 V, over VDDA + 0.1 V, from node b of the DAC up-shifters 0.13 V below ground (runs/overstress.md, run P14).

At ss, -40 C and VDDD 1.08 V the latch flips slowly, and node b's pull-down had turned off by the time node a fell, so a's fall coupled through the pull-up's gate into a node that nothing held. The input inverter's 0.3/0.7 um pull-down is what keeps that pull-down on during the hand-over.

The input inverter's pull-down is now 0.3/1.2 um and that of node a's drive 0.3/0.9 um in place of 0.3/0.5 um. In a deck of one DAC up-shifter into 50 fF the low nodes stay within 0.07 V of ground at that corner and within 0.02 V at fast_cold, and the outputs rise 0.01 ns later at slow_hot. The phases bench gives 3.669 V at that corner (run P15).
