# Converter runs killed for memory

The first sign-off run started the converter bench at the four corners at once. Each ngspice kept every node of the whole converter for the 8.5 us record, about 8 GB apiece, and the kernel killed the typical-corner run at 5.2 us, so that corner printed no figure at all, power included.

The deck now saves only the vectors that the record needs (the stage-1 sampling phase, CLK, the output code, the two supply currents and the references), and one run takes about 0.1 GB.
