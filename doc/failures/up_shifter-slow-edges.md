# Up-shifter too slow at slow_hot

The first up-shifter had 2 um latch pull-downs against 0.5 um pull-ups and an output chain of 0.5/1, 2/4 and 8/16 um. At slow_hot it took 3.0 ns from input to output and its output edges into 1 pF were 2.3 ns, against the 1 ns limit.

Two causes added up. At 1.08 V of gate drive an hv NMOS gives only 23 uA/um at ss and 85 C, so the 2 um pull-down beat the pull-up by a few microamps and took 1 ns to flip the latch. The last inverter was also too small for 1 pF, and each stage of the chain took 0.4 to 0.7 ns.

The pull-downs are now 6 um, which outdrive the pull-ups about 2:1 even at sf, -40 C, VDDA 3.6 V and VDDD 1.08 V. The chain is 0.8/2, 4/10 and 18/45 um. At slow_hot the edges are 0.89 ns and the delay is 1.6 ns for rising and 2.3 ns for falling outputs.
