# Unknown logic outputs in the converter's start-up

In the clean-clone CI of 081e274 the converter and test-mode runs at slow_cold stopped 29.45 ns into the record with "timestep too small", in the supply ramp's settling. The last points moved the decoders of stages 1, 3 and 5, whose force inputs sat near VDDD/2.

The logic held rst_n low from time zero. Icarus receives that level at time zero, but it starts every register unknown, and a reset that is low from the start gives the registers' asynchronous reset no falling edge, so they stayed unknown until the first clock edge. At that edge, 11.1 ns into the supply ramp, the registers of the odd stages' force lines and the even stages' tap enables took unknown values from them, and their dac_bridges drove out_undef, VDDD/2, into the kit buffers and the decoders until the test registers settled. Those gates then sat at their trip points, where small errors of the solution are amplified, and the step control gave up there at slow_cold. The same deck had passed in earlier sign-offs; the changed phase edges of that commit changed the steps it took.

The bench now drives rst_n high and lets it fall at 1 ns, so Icarus sees a falling edge and resets every register before the first clock edge. On the failing deck no logic output was unknown and the run passed the ramp, and the converter and test-mode decks of all four corners ran their first 120 ns with no unknown output.

A deck of the logic alone, with a $monitor in a scratch copy of the module, showed the same at its first clock edge with rst_n low from time zero, and every register at zero from 1 ns with the falling edge. It also showed TEST and TEST_STAGE, which stay at zero through a normal record, reaching Icarus as zero from time zero.
