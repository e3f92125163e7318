# Strobe inner node below ground with the counted phase load

With the phase driven like the up-shifter's output stage into Phi1's counted load (233 fF beyond the bench's two strobes), the comparator bench at VDDA 2.7 V and -40 C gives vgs_max_v of 2.789 to 2.804 V, against 2.774 to 2.779 V with the 130 fF behind a scaled driver that stood for 1 pF. At fast_cold, samples 1 and 4, it is 2.803 and 2.804 V, over the 2.8 V (VDDA + 0.1 V) that the design holds. The largest pair is the inner node of a strobe against the clock supply, across the gate of the output stage's PMOS (runs/sampled.md, section "Phase loads").

The phase now rises in about 0.3 ns. The first inverter pulls the sensed node down from 2.76 to 0.49 V within 0.1 ns, and that edge couples through the second inverter's gate-drain overlap into the inner node, which is still low: it goes to -0.10 V before the second inverter's PMOS lifts it. The slower phase of the old bench hid this.

## Fix

The first inverter's NMOS is now 3 um in place of 4 um, which slows the sensed node's fall, and a 2.5 x 2.5 um MIM capacitor on the inner node holds it against what still couples through. In `signoff sim signoff/napel.toml comparator --samples 0` the inner node is no longer the largest pair: vgs_max_v is 2.783 V at fast_cold with VDDA 2.7 V, 3.691 V at fast_cold (the comparator's latch node, as before the counted load) and 3.687 V at slow_cold with VDDA 3.6 V. On a copy of the fast_cold deck the narrower NMOS alone gave 3.695 V and a 20 fF wire element alone 3.692 V. The decision in the sampling bench at slow_hot takes 2.733 ns, inside its 3 ns (runs/overstress.md, section "Strobe inner node").
