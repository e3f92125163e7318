# Non-overlap gap lost in the up-shifters

With a non-overlap delay of 1 ns at VDDD, the gaps at VDDA were 0.69 ns (Phi1D fall to Phi2 rise) and 0.63 ns (Phi2D fall to Phi1 rise) at tt, against 1.0 ns nominal.

The up-shifter passes a rising edge about 0.4 ns faster than a falling one at tt (0.7 ns at slow_hot), because a rising output follows the fast pull-down of its latch and a falling one the slower pull-up. A gap starts on a falling edge and ends on a rising one, so the skew comes off it. On the complement outputs it adds to the gap instead, so the bench takes the smaller of the two.

The non-overlap inverter pairs were lengthened from L 1.0 um to 1.3 um. The gaps are now 1.01 and 0.95 ns at tt.
