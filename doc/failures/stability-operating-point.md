# Stability bench operating point off the transient

With the switches held, the summing nodes, the shorted DAC nodes and the CMFB node connect only to capacitors and off switches. The first bench tied them to fixed sources through 1 Tohm. At ngspice's default gmin of 1 pS, gmin was as strong as those paths and pulled the nodes towards ground. With gmin lowered to 1 fS the operating point failed to converge at fast_cold in one phase or the other: gmin and source stepping failed, and the fallback transient operating point left the pair under test with no current.

Two more errors showed at fast_cold once it converged. The summing nodes sit 40 to 70 mV below VCM in hold, because of the charge that the reset switches leave, so an operating point with the summing nodes at VCM put the pair currents 2.2% off the transient. A CMFB node held at its transient value alone moved the output common mode by 50 mV, since the loads amplify any error in that node.

The paths are now 1 Gohm, which still opens them four decades below the loop crossovers, and gmin is left at its default. The summing nodes are returned to their transient common mode. The CMFB node is held at its transient offset from the output common mode, which is the DC relation that the switched capacitors keep. The pair currents now match the transient within 0.05% and the output common mode within 1 mV, and the bench prints no margin if either check fails.
