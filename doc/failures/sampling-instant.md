# Sampling instant taken too late

The converter bench compared each code with an ideal quantizer that took its input where Phi1 crosses VDDA/2. By then the up-shifter's complement had already switched the PMOS of the stage-1 top-plate reset switch off, and the summing node lagged the input by 0.42 ns at tt and 0.95 ns at slow_cold through the switch's resistance (sampling bench, runs 2 and 10 in runs/sampling.md). The sample was in effect taken 0.46 to 0.92 ns (tt) and about 1.5 ns (slow_cold) before the bench's instant, up to 0.66 and 1.05 LSB at the sine's steepest slope of 0.72 LSB/ns.

Two things were wrong. The reset switches of stage 1 (NMOS 1 um, PMOS 2 um a slice) were too narrow for the 216 fF that each summing node carries, and at slow_cold the NMOS cannot turn on at all, so the PMOS alone set the lag. And the bench's instant ignored both the early complement and the lag.

Stage 1's reset switches are now NMOS 2 um and PMOS 8 um a slice. The PMOS sets the lag at the slow corners; a 4 um NMOS would have added 37 mV to the summing node's common-mode step as the switches open at fast_cold, for a lag that is already short there. The converter bench finds the instant from the waveforms: the summing node's differential voltage over the input's slope gives the tracking lag (`aperture_delay_ns`), and the same ratio where Phi1 has fallen to 10% of VDDA tells how long before Phi1's mid-rail crossing the charge was frozen. The ideal quantizer takes its input there, and `sample_delay_ns` is CLK to that instant.

With the wider switches the lag is 0.09 ns at fast_cold, 0.18 ns at tt, 0.32 ns at slow_cold and 0.40 ns at slow_hot (sampling bench, runs 11 to 14 in runs/sampling.md). In a 2-conversion converter run at tt (run 15) the bench found a lag of 0.178 ns, a sample 0.341 ns before Phi1's mid-rail crossing and 1.032 ns after CLK, and both codes as the ideal quantizer's.

## The waveform estimate was still late

In the clean-clone CI of 5ea0e43 the conversion row read 2 LSB at slow_hot, against 1 at the other corners, with every error following the input's slope. The codes of the first 11 samples at slow_hot were the same as at tt, so the converter had not changed: the bench's instant had. One constant delay fitted to each record put the real instant 1.17 ns (slow_hot), 0.68 ns (tt), 0.49 ns (slow_cold) and 0.39 ns (fast_cold) before the bench's estimate, and left at most 0.35 to 0.58 LSB (runs/cpu_times.md, section "Whole sign-off of 5ea0e43"). The estimate counted the top plate's switch and its tracking lag, but the top-plate transmission gate stops conducting earlier in Phi1's fall than the 10% point, and the bottom plate's lag is not counted at all.

The bench now fits the instant to its own record. It searches one constant delay from Phi1's mid-rail crossing, from -5 to +5 ns in 0.01 ns steps, that minimizes the squared difference between each code's centre and the ideal quantizer's continuous code of the sine at that instant. Gain and offset are not fitted, so a gain or offset error still shows as code error. The ideal quantizer and the model both take the input at the fitted instant, and `aperture_delay_ns` is CLK's fall to that instant. tests/test_delay_fit.py checks the fit on records with known delays: on the sign-off's 1 MHz record, whose codes repeat every ten samples, the fit lies within 0.4 ns of the true delay; on a 4.84 MHz record, within 0.05 ns.
