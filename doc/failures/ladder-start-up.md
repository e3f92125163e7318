# Reference taps too slow to start

In the first whole-converter run every tap of the ladder, VCM among them, was still near 0.9 V 600 ns after power-up, so the OTAs' common mode and the comparator thresholds were wrong and the output code hardly moved. Each tap carried 100 pF of decoupling behind 45 kohm of ladder, a time constant of about 1.3 us, and the references charge the taps only through the ladder.

The decoupling is now 10 pF a tap. The taps settle within about 0.6 us, and a comparator strobe moves a tap by about 4 mV, which the redundancy of the stages and the flash's 250 mV steps absorb.
