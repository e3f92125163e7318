# Flash threshold over its limit in one sample

In the clean-clone CI of 5ea0e43 the threshold row read 65 mV at fast_cold against 60 mV, in sample 21 of 100, from the flash's +Vref/2 comparator. The circuit had not changed since the last passing CI: the strobe's new MIM capacitor made every sample draw other mismatch numbers, and the new set held a worse comparator (runs/sampled.md, section "Flash comparators at L 1.2u").

The margin was too thin for the flash's -Vref/2 and +Vref/2 comparators. Each of their pairs sits 250 mV off balance, so the device that carries most of the current sets the offset, with a standard deviation of 8 to 12 mV against 7.5 to 10 mV elsewhere. And the shared tail gives the pair with the higher common mode more current, so a signal 20 mV below VCM moves their threshold by about 21 mV. An offset of 37 mV, about 3 sigma, then reached the limit.

The two outer flash comparators now have pairs of W 7u and L 1.2u, against 7u and 0.6u. The overdrive is higher, so the common-mode shift falls to about 15 mV, and the larger area brings the standard deviations to 6.3 and 8.7 mV. Widening the whole front, pairs and tail, to twice the width cut the spread but raised the common-mode shift, and narrower pairs raised the spread. The decision time at fast_cold rises from 0.62 to 0.72 ns. The middle comparator and the sub-ADC comparators keep L 0.6u, where the threshold is 0 or the pairs sit 125 mV off balance.

The longer pairs hold more channel charge, and with the comparator bench's 2 ns reset at slow_hot the two outer flash comparators keep a memory of 3.4 to 7.8 mV, so the bench's decision strobes at 3.9 mV of overdrive miss two of their ten edges and it prints no decision time there. The converter resets its comparators for about 50 ns, and at the flash's input one LSB of the converter is 250 mV. signoff/pending lists the missing figure (runs/overstress.md, section "Flash pairs at L 1.2u").
