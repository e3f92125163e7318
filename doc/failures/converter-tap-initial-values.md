# Tap initial values lost in the converter's start-up

The converter deck was changed to start the five decoupled taps at their settled values with .ic and to ramp the supplies over 20 ns. In 400 ns runs at tt and slow_cold, VCM fell from 1.50 V to 1.12 V within 2 ns of the start, because the switch junctions on VCM are forward biased while VDDA is still below it. By 200 ns the core's own start-up had also pulled tap 3 from 1.4375 V to 1.414 V, and the main ladder alone needs microseconds to recover from that. An .ic on v(xadc.vcm) was also ignored, since VCM is a port of the top and its node is v(vcm).

So .ic alone does not give the record settled references. The converter must run with the ladder's power-up path wired into the top, and its record starts 1.2 us after the 20 ns ramp, later than the start-up bench's settling time at every corner.
