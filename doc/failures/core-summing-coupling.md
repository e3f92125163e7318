# The drawn core's summing nodes couple more to Cf than to Cs

On the extracted core of commit 21ec17e, the gain bench of signoff/napel.toml (`signoff sim signoff/napel.toml gain --corner C --samples 0 -j 1`) gave a first-stage gain error of 0.30% at tt and 0.33% at fast_cold, against 0.075 to 0.087% on the schematic. The gain row allows 0.4% over 100 mismatch samples with a sigma of about 0.054%, so the drawn core would have missed it.

Each summing node coupled 0.5 to 1.0 fF more to its own side's Cf bottom plates, net of the other side's, than to its Cs bottom plates. In a flip-around MDAC that coupling adds to Cf or to Cs, and with Cs = Cf = 108 fF an excess of 0.6 fF on Cf costs about 0.28% of gain. In each unit channel the summing tracks ran below the four plate tracks, with a Cf track the nearest, 1.6 to 2.4 um away over up to 45 um. The summing stubs crossed some plate tracks and not others.

Commit 623c769 puts each unit channel's summing tracks next to the units' row, then a VSSA track that runs past both of them as a shield, then the plate tracks. Each summing track now runs past every plate stub in its channel, so that it crosses each side's Cs and Cf stubs once. That left each summing node about 0.13 fF nearer to Cf, from the other side's Cs plate (0.27 to 0.30 fF) against the other side's Cf plate (0.14 to 0.15 fF), and the gain bench gave 0.121% at tt and 0.135% at fast_cold. Commit 96ed54a widens each Cs plate's stub over its own summing track for 2.7 um, the same on every side. The excess is then 0.014 fF or less, and the bench gives 0.058% at tt and 0.065% at fast_cold (runs/core.md).
