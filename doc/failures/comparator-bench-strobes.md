# Comparator bench that measured its own start-up

The first comparator bench ran a separate short transient for each bisection strobe, each from a supply ramp. All five thresholds came out 35 to 70 mV away from their ideal values, even without mismatch. A later version drove the clock through a level shifter of its own that was too slow at slow_hot, so the comparators were read while the clock was still high and got too little time to reset.

Every supply ramp kicked the reference taps by several millivolts, and the strobe came long before the taps had recovered. The slow level shifter left the StrongARM nodes partly charged at the next strobe, which gave the comparators a memory of the previous decision.

The bench now runs one transient. It stops 3.8 ns after each strobe, reads the held decision, sets the next input through `alter` during the reset and resumes, so the ramp happens once and the taps are in their strobing state. The clock comes from two hv inverters on VDDA, and the bench prints no threshold if any strobe is read while the clock is high.

## Outcome

The bench now feeds the phase from the two hv inverters into two strobe blocks (circuits/strobe.spice), one for the sub-ADC pair and one for the flash, as the converter does, so the comparators see the strobe's edges and the strobes' own hv gates are probed (comparator-latch-overshoot.md).
