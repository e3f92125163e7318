# Strobe inner node below ground with the counted phase load

With the phase driven like the up-shifter's output stage into Phi1's counted load (233 fF beyond the bench's two strobes), the comparator bench at VDDA 2.7 V and -40 C gives vgs_max_v of 2.789 to 2.804 V, against 2.774 to 2.779 V with the 130 fF behind a scaled driver that stood for 1 pF. At fast_cold, samples 1 and 4, it is 2.803 and 2.804 V, over the 2.8 V (VDDA + 0.1 V) that the design holds. The largest pair is the inner node of a strobe against the clock supply, across the gate of the output stage's PMOS (runs/sampled.md, section "Phase loads").

The phase now rises in about 0.3 ns. The first inverter pulls the sensed node down from 2.76 to 0.49 V within 0.1 ns, and that edge couples through the second inverter's gate-drain overlap into the inner node, which is still low: it goes to -0.10 V before the second inverter's PMOS lifts it. The slower phase of the old bench hid this.

## Outcome

Open. The strobe is as it was; the figure has no row of its own and stands beside the gate-overstress items of signoff/pending. A slower fall of the sensed node (a narrower first NMOS, which also moves the strobe's trip point) or a stronger pull-up on the inner node would keep the inner node within 0.1 V of the rails.
