# Track gate's enable lines driven beyond the rails

The first VDDA track gate passed the shared delayed phase and its complement to a stage's tracking lines through transmission gates, opened by the stage's test enable and its complement from the static up-shifter. In the phases bench at tt (VDDA 3.3 V) the largest gate voltage against a drain came to 4.58 V, and at fast_cold to 5.03 V: the enable lines went about 1.1 V beyond the rails.

The cause is the open pass devices. Their channels, 6 um of NMOS and 12 um of PMOS a stage, couple each phase edge into their gates, and the static up-shifter holds its high output only through a 0.5/2 um pull-up, so the enable line followed the phase up like a bootstrap. A stiffer driver would have cut the swing but not removed it.

The track gate now drives each line from a gate: track = NOR(phaseb, tapen), trackb = NAND(phase, tapenb), and the same for the test-tap lines with the enable's complement. The phase reaches only device gates, the enable lines face only gate-drain overlap, and the line that opens the tracking switches still moves through one device driven by the shared phase. The largest figure in the bench came back to the up-shifters' latch nodes (3.43 V at tt). The tracking line now falls about 0.2 to 0.4 ns before the shared Phi1D or Phi2D, since the complement leads the true phase in the up-shifter; it still falls after Phi1 or Phi2 has opened the top plates (runs/phase_loads.md and runs/overstress.md).
