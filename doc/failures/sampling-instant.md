# Sampling instant taken too late

The converter bench compared each code with an ideal quantizer that took its input where Phi1 crosses VDDA/2. By then the up-shifter's complement had already switched the PMOS of the stage-1 top-plate reset switch off, and the summing node lagged the input by 0.43 to 0.47 ns at tt and 1.0 to 1.2 ns at slow_cold through the switch's resistance. The sample was in effect taken 0.9 ns (tt) to 1.7 ns (slow_cold) before the bench's instant, which is 0.65 to 1.1 LSB of code error at the sine's steepest slope.

Two things were wrong. The reset switches of stage 1 (NMOS 1 um, PMOS 2 um a slice) were too narrow for the 216 fF that each summing node carries, and at slow_cold the NMOS cannot turn on at all, so the PMOS alone set the lag. And the bench's instant ignored both the early complement and the lag.

Stage 1's reset switches are now NMOS 2 um and PMOS 8 um a slice. The PMOS sets the lag at the slow corners; a 4 um NMOS would have added 37 mV to the summing node's common-mode step as the switches open at fast_cold, for a lag that is already short there. The converter bench finds the instant from the waveforms: the summing node's differential voltage over the input's slope gives the tracking lag (`aperture_delay_ns`), and the same ratio where Phi1 has fallen to 10% of VDDA tells how long before Phi1's mid-rail crossing the charge was frozen. The ideal quantizer takes its input there, and `sample_delay_ns` is CLK to that instant.
