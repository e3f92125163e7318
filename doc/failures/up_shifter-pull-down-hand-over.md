# Up-shifter latch nodes below ground, and the hand-over of the pull-downs

After the keepers of the up-shifter and the slow complement of the DAC up-shifter, the phases bench still printed a largest hv gate-source voltage of 3.83 V at fast_cold (VDDA 3.6 V). Node a of the DAC up-shifters went 0.23 V below ground, and node b of the up-shifters 0.2 V below ground.

Two causes meet at each edge. The pull-down that turns off leaves its channel charge on its node, and the other node's fall of 3.6 V couples through the gate-drain capacitance of the pull-ups and keepers into the node that sits low. Both happen at once when the pull-down of the low node turns off as fast as the other one turns on. The keepers do not help at that moment, because the other node's fall turns them off.

Each pull-down's gate now falls slowly, through a weak VDDD inverter (0.3 um wide, 0.5 to 0.7 um long), so the pull-down that turns off still holds its node while the other node falls, and its channel charge drains to ground. Node a gets its own two inverters, so that its pull-down turns off only after node b has fallen. Strong pull-ups in those inverters gave the opposite fault: the pull-down's gate rose so fast that its gate overlap lifted the high node 0.1 V above VDDA. The pull-ups are 0.8 and 0.5 um in the up-shifter, and 2 and 1.2 um in the DAC up-shifter, whose pull-downs are twice as wide; with 1 and 0.6 um there the decode took 0.25 ns longer at slow_hot.

The phases bench now takes each hv gate against its drain as well as against the rails, since a drain need not sit on a rail. With 0.5 um keepers that showed 3.71 V at fast_cold (run P6 in runs/overstress.md): while the high node is kicked about 0.09 V above VDDA as its pull-down's gate rises, the low node sits slightly below ground across the gate of the pull-up and keeper from it. Keepers of 1.2 um brought the figure to 3.69 V, but cost 0.05 to 0.1 ns of every gap. The keepers are 0.8 um wide, and node a's drive has a 0.5 um pull-up.

The bench prints 3.699 V at fast_cold, within VDDA + 0.1 V by 1 mV (run P8). The gaps are 0.64 and 0.63 ns at fast_cold and 0.97 and 0.95 ns at tt, the up-shifters delay the clock by up to 0.1 ns more, and the decode at slow_hot takes 1.71 ns against 1.66 ns before. Stage 2's shortfall in the sampling bench at slow_hot grew from 0.7 to 2.9 mV with the new timing; its cause is not found.
