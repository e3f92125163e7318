# Logic

The logic (rtl/napel_logic.sv) aligns the six stage codes and the flash code of each conversion, applies redundant-signed-digit correction, and runs the test mode. It is clocked by CLK on both edges and reset asynchronously by RST_N. A conversion's code appears on DOUT and RAW at the CLK rise 3.5 periods after stage 1 samples it, and can be read at the next fall.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | Converter clock, 10 MHz |
| rst_n | in | 1 | Asynchronous reset, active low |
| test | in | 1 | Test mode, synchronised to CLK |
| test_stage | in | 3 | Stage whose differences TEST_DIFF_* show (1 to 6) |
| hi, lo | in | 6 | Comparator codes of stages 1 to 6 (bit k-1 is stage k) |
| flash | in | 3 | Flash thermometer code |
| dout | out | 8 | Corrected code |
| raw | out | 14 | Aligned stage codes c = d + 1 (stage 1 in bits 13:12) and the flash code (bits 1:0) |
| test_diff_lo, test_diff_hi | out | 9 | Code differences of the selected stage, two's complement, in LSB |
| test_done | out | 1 | Test sequence finished |
| force_enable, fplus, fminus | out | 6 | Forced DAC code of each stage |
| tap_enable | out | 6 | Stage samples the reference taps in place of its input |
| tap_sign | out | 1 | Taps at +Vref/4 when high, -Vref/4 when low |

## Test mode

You hold the input at common mode and raise TEST. From the first conversion after TEST is seen, the logic tests stage 1, then stages 2 to 6, four consecutive conversions each.

| Step | Stage input | Forced DAC code |
|---|---|---|
| 0 | +Vref/4 | 0 |
| 1 | +Vref/4 | +1 |
| 2 | -Vref/4 | -1 |
| 3 | -Vref/4 | 0 |

Stage k's tap lines follow its conversion from the CLK edge that starts its sampling half period, and its force lines from the edge that starts its hold, each for one period. The stages that are not under test convert normally.

For each test conversion the logic forms D from the forced code of the stage under test and the codes of the later stages and the flash, with the weights of DOUT. TEST_DIFF_HI is D(step 1) - D(step 0) and TEST_DIFF_LO is D(step 3) - D(step 2). Both are zero for an ideal stage. A stage whose DAC step Vref Cs/Cf is off by e reads about e / Vref times 2^(7-k) LSB, quantised, on both; an error of the residue gain alone reads zero.

TEST_DONE rises 30 conversions after TEST is raised and stays high while TEST is high. TEST_DIFF_HI and TEST_DIFF_LO then show the stage that TEST_STAGE selects, one period after TEST_STAGE changes, and zero for TEST_STAGE 0 or 7. RAW keeps showing the comparators' own codes, and DOUT keeps its correction.

When TEST falls, every force and tap line goes low, TEST_DONE falls and the differences read zero within four periods. A reset stops the sequence, and with TEST still high after it the sequence starts again from stage 1.

## Stuck comparators

The test mode forces the DAC of the stage under test, so it does not see a comparator of that stage that is stuck. You find one with two DC conversions. At +400 mV a healthy stage 1 gives stage code 2 on RAW[13:12] and DOUT 230, and at -400 mV stage code 0 and DOUT 25. With stage 1's hi comparator stuck low, the conversion at +400 mV gives stage code 1 and DOUT 191, while every test-mode difference still reads zero.

## Verification

| Check | Run | Result |
|---|---|---|
| Logic bench around the model, four parameter files | `python3 benches/logic.py` | runs/logic.md |
| Reset test | `python3 benches/logic.py` | runs/logic.md |
| OpenROAD flow on sg13g2_stdcell, then the kit's fill and the stock DRC deck on the filled GDS | `python3 flow/flow.py` | runs/flow.md |
