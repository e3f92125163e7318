# Time reversal in the Icarus co-simulation

The converter's log in the clean-clone CI of 3db9878 held 2 (tt) and 3 (fast_cold) errors "time reversal in Icarus Shim VPI", each near a CLK edge. The likely cause, read from the message and not from the shim's source, is that ngspice sent Icarus an event at a time point that it then rejected, and the next event at an earlier time; Icarus cannot step back.

To see what that does to the logic's samples, the converter deck now keeps the logic's ports as the co-simulation saw them in logic.vcd, and scripts/replay_logic.py applies every recorded input change at its recorded time to the logic in plain Icarus, where no step is taken back, and compares each output's changes with the record's from the reset's release. The logic registers its inputs only at CLK edges, so an event applied slightly late should change a register only if it falls right at an edge; how long before the edges the comparators' codes settle was not measured here.

In the clean-clone CI of 5ea0e43 the converter's log held 9 such errors at fast_cold and none at tt, slow_cold and slow_hot. The replay of the fast_cold record, and of the slow_hot record and of a tt record through `signoff sim` at commit c056ee4, gave 0 differences on all 47 outputs, DOUT and RAW among them: the late events changed no register and no code. The errors stay in the log; nothing here removes them.
