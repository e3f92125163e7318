# DAC up-shifter latch did not flip through its input

The first DAC up-shifter had eight devices. It left out the input inverter and pulled node b down through an hv NMOS whose gate sat at VDDD and whose source was the input itself, so that the input's driver sank the latch current.

At slow_hot, with the kit inverter sg13g2_inv_1 driving the input, the latch never flipped. The low input rose to 0.16 V under the latch current, which left the NMOS 0.92 V of gate drive less its body effect, and node b stayed at 2.0 V while the latch drew a static current from VDDA. Tying the source of the other pull-down to the inverted input instead, with the inverter kept, slowed the rising output from 1.3 to 2.4 ns at slow_hot and drove node a 0.31 V below ground at fast_cold.

The DAC up-shifter now keeps its own input inverter, and both pull-downs have their sources on VSSA.
