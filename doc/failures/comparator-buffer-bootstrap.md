# Comparator buffer node above VDDA at ss, -40 C and VDDA 3.6 V

`signoff sim signoff/napel.toml comparator --corner slow_cold --at vdd=3.6 --samples 0` printed vgs_max_v 3.722 V, over VDDA + 0.1 V, from the buffer node reset of one comparator against ground.

The rising-edge pull-up xm26 is an NMOS follower from VDDA whose gate is that buffer node. As the output rises behind it, the follower's channel couples the output's rise into its gate, and the buffer's 2 um PMOS, slow at ss and -40 C, let the node go 0.12 V above VDDA.

The followers are now 0.7 um wide in place of 1 um. In copies of the comparator deck the figure came to 3.687 V at slow_cold 3.6 V and 3.690 V at fast_cold, the thresholds did not move, and the decision at slow_hot took 1.209 ns in place of 1.182 ns (runs/overstress.md).
