# Up-shifter latch nodes below ground

The phases bench printed a largest hv gate-source voltage of 3.63 V at tt (VDDA 3.3 V) and 3.97 V at fast_cold (VDDA 3.6 V). The latch nodes of the up-shifter went 0.3 to 0.4 V below ground for about 100 ps, so the pull-up and the first inverter that they drive saw more than VDDA.

The cause is coupling. When one latch node falls fast, its swing of VDDA couples through the gate-drain capacitance of the pull-up into the other node, which sits low. That node is held at that moment only by a pull-down whose gate is turning off.

Cross-coupled hv NMOS keepers (0.5/0.6 um) now hold the low node while the other falls. They add no contention, because the keeper on the node being pulled down is already off. The undershoot fell to about 0.2 V, and the figure to 3.49 V at tt. Buffering the input so that each pull-down turns on before the other turns off removed the undershoot on only one side, so it was not kept. The remaining overshoot is printed by the bench at fast_cold.

## Outcome

The keepers left about 0.2 V. Slow gate falls on both pull-downs now hand each node over, and the keepers are 0.8 um wide (up_shifter-pull-down-hand-over.md).
