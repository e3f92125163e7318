# DAC decode too slow through a transmission gate

A 27-transistor DAC decode passed the plus request to dp through a transmission gate opened by hold, with one pull-down for the time outside hold. It saved the inverter that makes the complement of the plus request.

The comparator's hi then reached dp through two transmission gates, driven only by the down-shifter's output inverter. The edge of dp into the 38 fF of up-shifter input was so slow that the DAC line rose 2.1 ns after hold at slow_hot, against 1.3 ns with a restoring stage. On a late decision, dz also fell 0.6 ns after hi rose, and dp and dz were both high at VDDD for 0.3 ns.

The decode now drives dp from the complement of the plus request through the header that it shares with dn and dz, and has 29 transistors.
