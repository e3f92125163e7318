# Codes misaligned in the d_cosim deck

In the first d_cosim run the logic returned 136, 204, 176, 231, 250 and 255 for six samples whose ideal codes are 0, 76, 140, 175, 230 and 255. The raw codes showed later samples in the early stages, so every delay line had shifted twice per clock.

The adc_bridge had two thresholds (30% and 70% of VDDD). Between them it outputs an unknown state, so each clock edge reached Icarus as 0 to x and then x to 1, and Verilog counts both as rising edges.

The bridge now uses one threshold at VDDD/2, and the deck reads all six codes correctly. Any bridge that feeds a clock into the logic needs the same setting.
