# Switch phases coupled into the drawn core's CMFB node

The first mirrored layout (commit 6f9511f) left the output common mode 150 mV from VCM at the end of the holds in the settling bench on the extracted core at tt, against 0.6 mV on the schematic, and its residue error was 0.32% of full scale. Magic found 11.7 fF from p2 and 4.8 fF from p1 onto cmfb, but only about 1.2 fF from their complements, so each phase edge kicked the load gates by tens of mV. The phase tracks ran beside cmfb and the refresh nodes in the CMFB band's channel.

The fix keeps the switch phases and DAC levels on their own tracks at the far side of each channel, behind the supply tracks, and their spines beyond the supply spines (commit 0869c76). The couplings onto cmfb fell to 2.0 fF from each of p1 and p2 and 1.0 to 1.2 fF from p1b and p2b, and the common-mode error to 24.8 mV. The residue error stayed at 0.31%, and with an offset of 10 mV between the two steps' settled residues; mirroring the shared spines and giving each P-side track its N-side partner as a neighbour (commit 7ce13f2) brought it to 0.082% and the offset to 1.4 mV. The common mode still ends 18.6 mV from VCM there (runs/core.md).
