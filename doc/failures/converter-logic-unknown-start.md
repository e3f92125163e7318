# Unknown logic outputs in the converter's start-up

In the clean-clone CI of 081e274 the converter and test-mode runs at slow_cold stopped 29.45 ns into the record with "timestep too small", in the supply ramp's settling. The last points moved the decoders of stages 1, 3 and 5, whose force inputs sat near VDDD/2.

The logic held rst_n low from time zero, but the adc_bridge passes a level to Icarus only at its first edge, so Icarus saw rst_n unknown. At the first clock edge of the supply ramp, 11.1 ns in, the registers of the odd stages' force lines and the even stages' tap enables took unknown values, and their dac_bridges drove out_undef, VDDD/2, into the kit buffers and the decoders until the test registers settled. Those gates then sat at their trip points, where small errors of the solution are amplified, and the step control gave up there at slow_cold. The same deck had passed in earlier sign-offs; the changed phase edges of that commit changed the steps it took.

The bench now drives rst_n high and lets it fall at 1 ns, so Icarus sees a falling edge and resets every register before the first clock edge. On the failing deck no logic output was unknown and the run passed the ramp, and the converter and test-mode decks of all four corners ran their first 120 ns with no unknown output.
