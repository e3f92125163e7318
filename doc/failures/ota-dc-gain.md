# OTA gain short of 66 dB in the first cut

The first OTA had 0.6 um NMOS cascodes, and its bias left the input pair 0.18 V of VDS and the PMOS loads 0.19 V, just above their 0.15 to 0.17 V of VDSAT. At tt the operating point gave a gm/gds of only 16 for the input devices and 14 for the loads, so the gain worked out from it was 57 dB. With the cascode gates moved to give the pair 0.24 V and the loads 0.29 V it was still 61 dB.

The hv devices lose most of their intrinsic gain within 0.1 V of saturation, so the table figures, taken at 1 V of VDS, do not hold there. The cascode bias now gives the input pair 0.30 to 0.35 V and the loads 0.38 V, and the NMOS cascodes are 1 um long. The simulated gain is 69 to 70 dB at every corner at the operating point, and at least 66.8 dB with each output 0.25 V from the common mode, which is the full residue swing.
