# Up-shifter sweep stopped on a too small timestep

The first sweep decks of the up-shifter stopped during the supply ramp with "Timestep too small" on latch and chain nodes.

The junction areas were written as as={wn*0.4}p. ngspice drops a scale suffix after a brace expression, so the area was 0.8 m2 and the junction diodes were enormous. Junction values in braces must carry the exponent inside, as in as={wn*0.4e-12}. The circuit files give plain numbers.
