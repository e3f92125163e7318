# NMOS cascode bias that followed the threshold twice

In the second cut the NMOS cascode gate came from the shared bias network, as a stack of two diodes fed from a PMOS mirror. The cascode source then sat one threshold above ground while the input pair's source sat one threshold below VCM, so the pair's VDS moved by twice the threshold spread: 0.27 V at fast_cold, 0.39 V at tt and 0.50 V at slow_hot. At slow_cold with VDDA 2.7 V the 2.1 V stack also left its PMOS mirror under 0.3 V.

The cascode gate is now made inside each OTA by a long diode that hangs from the tail node and carries a tenth of a load's current. The input pair's VDS is then the difference of two gate-source voltages of the same device type, 0.30 to 0.35 V at all four corners. The first diode width (1 um) still gave 0.47 V at slow_hot and only 62.6 dB of gain with the outputs 0.25 V off the common mode. At 1.4 um that case gives 66.8 dB. The bias network no longer has a vbcn output.
