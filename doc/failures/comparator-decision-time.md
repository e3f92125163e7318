# Comparator decision time at slow_hot

The first cuts of the comparator and down-shifter took 1.8 to 2.1 ns at slow_hot from the clock edge to the down-shifter output at 3.9 mV of overdrive. The budget for the comparator is about 1 ns of the 3 ns from latch edge to the DAC switches.

Three parts were slow. A tail device of 2 um let the latch nodes fall 0.8 ns after the clock edge. The rising output of the NOR latch went through two series PMOS, which took 0.35 ns. The down-shifter pulled its inner node up with an hv PMOS whose source sat at VDDD, and that PMOS turned on only once the input had fallen below about 0.4 V, which cost 0.5 ns on a falling decision.

The tail device is 6 um wide and the input pairs use L = 0.6 um (fT 10 GHz at VGS 1.2 V in the gm/ID tables, against 3.4 GHz at 1 um). An NMOS pull-up on each latch output, gated by its buffer, lifts the rising output one stage earlier. The down-shifter is described in its own note. The comparator bench now prints 1.14 ns at slow_hot, 0.66 ns at tt and 0.44 ns at fast_cold.
