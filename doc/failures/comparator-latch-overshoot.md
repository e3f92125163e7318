# Comparator latch nodes above VDDA

The comparator bench printed a largest hv gate-source voltage of 3.86 V at fast_cold (VDDA 3.6 V), from the StrongARM latch nodes. Once the bench clocked its comparators through two strobe blocks, as the converter does, it printed 3.87 V.

Three causes added up. At reset the reset switches pull the losing latch node and both drain nodes up by 3.6 V in about 0.15 ns, and that swing couples through the cross-coupled pair into the winning node, which sits at VDDA and went 0.26 V above it. As the strobe rises, its edge couples through the gate overlap of the reset switches into the precharged latch and drain nodes; with the strobe's 12 um pull-up they went 0.16 V above VDDA. When an output already holds the decision, the full swing of its buffer couples through the 1.5 um rising-edge pull-up into it, 0.1 V above VDDA.

A 0.5 um PMOS now ties the two latch nodes together while the clock is low, so the losing node's rise is shared and neither node passes VDDA at reset. The strobe's pull-up is 3 um, and the rising-edge pull-ups are 1 um. The bench prints 3.69 V at fast_cold, and 1.18 ns of decision time at slow_hot, against 1.14 ns with its earlier clock (comparator-decision-time.md); runs C3 and C5 in runs/overstress.md.

The inner node of each output NOR's PMOS stack still rises about 0.45 V above VDDA while it floats, until the source junction of the stacked PMOS clamps it. No gate sees more than VDDA from it, so the bench does not count it.
