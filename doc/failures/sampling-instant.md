# Sampling instant taken too late

The converter bench compared each code with an ideal quantizer that took its input where Phi1 crosses VDDA/2. By then the up-shifter's complement had already switched the PMOS of the stage-1 top-plate reset switch off, and the summing node lagged the input by 0.42 ns at tt and 0.95 ns at slow_cold through the switch's resistance (sampling bench, runs 2 and 10 in runs/sampling.md). The sample was in effect taken 0.46 to 0.92 ns (tt) and about 1.5 ns (slow_cold) before the bench's instant, up to 0.66 and 1.05 LSB at the sine's steepest slope of 0.72 LSB/ns.

Two things were wrong. The reset switches of stage 1 (NMOS 1 um, PMOS 2 um a slice) were too narrow for the 216 fF that each summing node carries, and at slow_cold the NMOS cannot turn on at all, so the PMOS alone set the lag. And the bench's instant ignored both the early complement and the lag.

Stage 1's reset switches are now NMOS 2 um and PMOS 8 um a slice. The PMOS sets the lag at the slow corners; a 4 um NMOS would have added 37 mV to the summing node's common-mode step as the switches open at fast_cold, for a lag that is already short there. The converter bench finds the instant from the waveforms: the summing node's differential voltage over the input's slope gives the tracking lag (`aperture_delay_ns`), and the same ratio where Phi1 has fallen to 10% of VDDA tells how long before Phi1's mid-rail crossing the charge was frozen. The ideal quantizer takes its input there, and `sample_delay_ns` is CLK to that instant.

With the wider switches the lag is 0.09 ns at fast_cold, 0.18 ns at tt, 0.32 ns at slow_cold and 0.40 ns at slow_hot (sampling bench, runs 11 to 14 in runs/sampling.md). In a 2-conversion converter run at tt (run 15) the bench found a lag of 0.178 ns, a sample 0.341 ns before Phi1's mid-rail crossing and 1.032 ns after CLK, and both codes as the ideal quantizer's.
