# Up-shifter latch nodes below ground, and the hand-over of the pull-downs

After the keepers of the up-shifter and the slow complement of the DAC up-shifter, the phases bench still printed a largest hv gate-source voltage of 3.83 V at fast_cold (VDDA 3.6 V). Node a of the DAC up-shifters went 0.23 V below ground, and node b of the up-shifters 0.2 V below ground.

Two causes meet at each edge. The pull-down that turns off leaves its channel charge on its node, and the other node's fall of 3.6 V couples through the gate-drain capacitance of the pull-ups and keepers into the node that sits low. Both happen at once when the pull-down of the low node turns off as fast as the other one turns on. The keepers do not help at that moment, because the other node's fall turns them off.

Each pull-down's gate now falls slowly, through a weak VDDD inverter (0.3 um wide, 0.5 and 0.7 um long), so the pull-down that turns off still holds its node while the other node falls, and its channel charge drains to ground. Node a gets its own two inverters, so that its pull-down turns off only after node b has fallen. Strong pull-ups in those inverters gave the opposite fault: the pull-down's gate rose so fast that its gate overlap lifted the high node 0.1 V above VDDA, so the pull-ups are 1 um and 0.6 um. The phases bench prints 3.70 V at fast_cold, within VDDA + 0.1 V by about 1 mV, and no hv gate sees it from below ground any more.
