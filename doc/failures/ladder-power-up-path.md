# Reference power-up path

The first power-up path was a second ladder of a quarter of the main ladder's resistance, switched onto the five decoupled taps and cut off from the references by a transmission gate at each end. In a ladder-only deck at tt, with the taps started at 0.75 V, VCM was still 1.2 mV low 1 us after the ramp. The fast ladder has the same mode shape as the main one, so with 1.6 kohm segments its slowest mode was about 90 ns. The end gates dropped its current by a few mV, so even with the path held on, tap 6 sat 1.8 mV low and tap 2 1.1 mV high.

The fast ladder now has 0.79 kohm segments, and its current is broken by two equal gates at the middle instead of the ends. VCM then sits at the exact midpoint, and the outer taps keep only an antisymmetric error of about 2 mV at slow_cold, which the main ladder's faster modes remove. The middle gates open two inverter delays after the tap gates, so their channel charge stays on the floating fast ladder.

A timer of 0.6 us from rhigh and MIM turned the path off 0.25 us after the ramp at tt, while the OTA's output common mode was still falling from 2.1 V. Its switches draw a charge from VCM that follows that common mode, so VCM fell by 2 mV after the path was off and was still 1.1 mV low 1 us after the ramp. The timer is now 1.2 us from rppd and MIM. Its spread is smaller than rhigh's, and the path stays on for 0.37 to 0.70 us after the ramp.

The start-up bench stopped at slow_cold with 'timestep too small' at the bias network 97 ns into the ramp under gear integration. With trapezoidal integration and the same 1 ns step cap, it passes at every corner.
