# Comparator threshold that remembered the last decision

The first comparator drove its output SR latch (two NAND gates) straight from the StrongARM latch nodes. Its threshold moved with the previous decision: at slow_hot it sat near -2 mV after a low decision and near +4 mV after a high one, and the bisection of the comparator bench settled on a few favoured values instead of the true threshold.

A NAND gate whose output has to flip couples its output swing back into the falling latch node through the gate charge of its PMOS. Only the side that changes state sees this Miller charge, so the latch favours the decision it already holds. With the NAND input device at the top of the NMOS stack the gate load itself also depended on the held state. A separate memory of about 5 mV came from reset switches of 0.6 um, which did not restore the latch nodes within the 2 ns reset of the bench at slow_hot.

Each latch node now drives an equal inverter, and a NOR latch with NMOS pull-ups holds the decision. The latch nodes see the same load in either state, and a single comparator at slow_hot now has the same threshold (0.9 mV) after a low and after a high decision. The reset switches of the latch nodes are 1.5 um wide, so they restore the nodes within 1 ns at slow_hot.
