# DAC up-shifter latch nodes below ground

With 16 um latch pull-downs the DAC up-shifter drove node a 0.24 V below ground at fast_cold, and node b 0.12 V. The largest hv gate-source voltage in its bench was 3.84 V, above the 3.82 V of the up-shifter.

The cause is charge injection. When the input falls, the pull-down on node a turns off and leaves most of its channel charge on that node, which nothing else holds low at that moment. The same happens on node b when the internal complement falls. The cross-coupled keepers of the up-shifter would hold both nodes, but they do not fit in ten devices.

The input inverter now has a 0.3 um pull-down and a 3 um pull-up. The complement falls slowly, so the charge of the pull-down on node b drains to ground, and node b stays within 0.03 V of ground. Node a is driven by the decode, so its pull-downs are 12 um instead; node a then goes 0.21 V below ground. The phases bench prints 3.83 V at fast_cold, against 3.82 V before.

## Outcome

Node a now has a slow-falling drive of its own, as node b had, and stays within 0.04 V of ground at fast_cold (up_shifter-pull-down-hand-over.md).
