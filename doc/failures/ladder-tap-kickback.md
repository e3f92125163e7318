# Reference taps moved by comparator kickback

The first ladder decoupled each tap with 4.9 pF. In the comparator bench every tap fell by 7 to 9 mV while the five comparators strobed, and the supply ramp alone lifted the taps by about 7 mV, which took far longer than the bench to decay.

When the tail of a StrongARM switches on, the channel of each input device forms and the drains swing down, so each reference gate draws about 20 fC from its tap. Two comparators load each tap in the bench, so a tap gives up about 40 fC at every strobe.

Every tap now carries 100 pF of hv NMOS gate capacitance (610 devices of 10 um by 4 um, 0.024 mm^2 a tap). The bench measures a movement of 0.36 to 0.45 mV over ten strobes at every corner. The taps settle from the references with a time constant of up to 1.3 us, so the converter needs a few microseconds after the references come up. The top-plate reset charge of the MDACs was not part of this check.
