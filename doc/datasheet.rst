Napel datasheet
===============

Napel is an 8-bit, 10 MS/s pipelined analog-to-digital converter, a hard macro on IHP
SG13G2 for a microcontroller. You give it a 1.0 V peak-to-peak differential input, a
0.5 V reference pair, a 10 uA bias current and a 10 MHz clock, and it gives you an 8-bit
offset-binary code four clock periods after each sample. A test mode lets a production
tester check every stage in about 30 conversions, without a histogram run.

Inside, six 1.5-bit MDAC stages and a 2-bit flash convert the input. The stages share
three OTAs in pairs (1 and 2, 3 and 4, 5 and 6): each OTA has two NMOS input pairs with
their own tail switches, so one stage's pair is reset to common mode while the other
stage amplifies. StrongARM comparators resolve each stage, down-shifters bring their
decisions into the 1.2 V logic, and SystemVerilog logic aligns the codes, corrects them
and runs the test mode.

.. code-block:: text

    INP/INN -> [MDAC1]->[MDAC2]->[MDAC3]->[MDAC4]->[MDAC5]->[MDAC6]->[flash 2b]
                 \_OTA1_/          \_OTA2_/          \_OTA3_/
    CLK -> phase generator (1.2 V) -> up-shifters -> every switch (VDDA)
    IBIAS -> bias network;  VREFP/VREFN -> ladder -> VCM and the thresholds
    comparators -> down-shifters -> logic -> DOUT, RAW, test readout

Summary
-------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Resolution
     - 8 bits, offset binary
   * - Sample rate
     - 10 MS/s (CLK 10 MHz, 50% duty)
   * - Full scale
     - 1.0 V peak-to-peak differential around VCM = 1.50 V (1 LSB = 3.906 mV)
   * - Reference
     - VREFP - VREFN = 0.5 V, at 1.75 V and 1.25 V
   * - Latency
     - 4 clock periods from the sampling edge to the middle of the code's output period
   * - Supplies
     - VDDA 2.7 to 3.6 V, VDDD 1.08 to 1.32 V, -40 to 85 C
   * - Power at tt
     - 1.74 mW analog and 0.2 to 0.3 mW logic (see Power)
   * - Drawn core
     - 142.2 um x 490.4 um (69733 um2): OTA1 with stages 1 and 2; the logic block is
       350 um x 350 um after the stock flow

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - INP, INN
     - in
     - analog
     - Differential input around VCM; drive each through at most 50 ohm
   * - VREFP, VREFN
     - in
     - analog
     - Reference, 1.75 V and 1.25 V; the ladder draws 12.5 uA, the DAC only switched charge
   * - VCM
     - out
     - analog
     - Ladder mid tap, 1.50 V, for the input driver's common mode; no load
   * - IBIAS
     - in
     - analog
     - 10 uA into the pin, from VDDA
   * - CLK
     - in
     - VDDD
     - Sample clock, 10 MHz, 50% duty; stage 1 samples as CLK falls
   * - RST_N
     - in
     - VDDD
     - Asynchronous reset of the logic, active low
   * - TEST
     - in
     - VDDD
     - Test mode, high to run the test sequence
   * - TEST_STAGE[2:0]
     - in
     - VDDD
     - Stage whose readout TEST_DIFF_HI and TEST_DIFF_LO show, 1 to 6
   * - DOUT[7:0]
     - out
     - VDDD
     - Corrected code, offset binary
   * - RAW[13:0]
     - out
     - VDDD
     - Aligned raw codes: stage 1 in bits 13:12 down to stage 6 in bits 3:2, the flash in
       bits 1:0; each stage code c = d + 1 is 0, 1 or 2
   * - TEST_DIFF_HI[8:0], TEST_DIFF_LO[8:0]
     - out
     - VDDD
     - Code differences D(+1) - D(0) and D(0) - D(-1) of the selected stage, two's
       complement, in LSB
   * - TEST_DONE
     - out
     - VDDD
     - The readout of all six stages is valid
   * - VDDA, VSSA, VDDD, VSSD
     - supply
     -
     - Analog 2.7 to 3.6 V and logic 1.08 to 1.32 V supplies and their grounds

Timing
------

CLK runs at 10 MHz. While CLK is high, stage 1 tracks the input (phase 1); as CLK falls,
its top-plate switches open and the sample is taken. Stage k samples the residue of
stage k - 1 half a period later than stage k - 1, the flash samples stage 6's residue
three periods after stage 1, and the logic registers the corrected code at the CLK rise
3.5 periods after the sampling edge. Read DOUT at or after the following CLK fall.

.. list-table::
   :header-rows: 1

   * - Interval
     - Value
     - Source
   * - Aperture delay: the sampling instant after the CLK fall (at the CLK pin's inverter
       output), fitted to each 64-conversion record
     - 0.70 ns (fast_cold) to 1.71 ns (slow_hot); 0.93 ns at tt; each within about
       0.35 ns, the fit's resolution on that record
     - converter bench, extracted core, clean-clone CI of 8b09782
   * - Tracking lag of stage 1's summing node behind the input
     - 0.09 ns (fast_cold) to 0.40 ns (slow_hot)
     - sampling bench, schematic, runs 11 to 14 in runs/sampling.md
   * - Non-overlap gap between the phases, their complements and the tracking lines
     - at least 0.5 ns at fast_cold (0.64 ns); 1.01 ns at tt
     - phases bench, schematic, runs P35 and P36 in runs/overstress.md
   * - DOUT valid
     - from 3.5 periods after the sampling edge, for one period
     - logic

The internal phases are Phi1 and Phi2 (top-plate resets), Phi1D and Phi2D (bottom-plate
tracking and hold, 1 ns later on both edges), and Phi1Dn and Phi2Dn (input-pair
enables). You do not reach them; they are listed because the stage timing above
follows from them.

Normal operation
----------------

1. Bring up VDDA and VDDD, apply the references and the bias current, and start CLK.
   With the references applied no later than the supplies and a supply ramp of 200 ns,
   the references and VCM settle within 1 us of the ramp (startup bench). A slower ramp,
   or references applied after the supplies, takes longer than 1 us.
2. Hold RST_N low for at least one clock period, with TEST low, then release it.
3. Drive INP and INN around the VCM pin's voltage. The code for a differential input
   vin is floor(256 (vin / 1.0 V + 0.5)), clamped to 0 to 255.

Electrical characteristics
--------------------------

The table gives each row of the specification at each sign-off corner: tt (3.3 V,
27 C, VDDD 1.2 V), slow_cold (ss, 2.7 V, -40 C, 1.08 V), slow_hot (ss, 2.7 V, 85 C,
1.08 V) and fast_cold (ff, 3.6 V, -40 C, 1.32 V), with worst-case passives at the slow
corners and best-case at the fast one. Each value is the worst over the row's runs at
that corner, over 100 mismatch samples where the row takes them. The table's first line
names the runs it comes from.

* Transistor rows (conversion, power, gain_error, stability, threshold) come from the
  schematic of every block, with the front core pair (stages 1 and 2 and OTA1) from its
  extracted layout. settling and crosstalk are the extracted core's.
* sndr comes from the real-number model, with parameters that its block decks measured
  at that corner on the same netlists; agreement compares the model with the transistor
  codes of the same 64 conversions.
* test_mode compares the converter's readout in test mode on transistors with the
  residue decks of each stage, through an ideal back end.
* logic_bench, logic_reset and the flow rows come from Icarus and the stock OpenROAD
  flow, which times its own slow and fast corners.

.. include:: electrical_table.rst

Every row in the table comes from the last whole sign-off on a clean clone, of 8b09782.
The converter bench compares each code with an ideal quantizer at the sampling instant
that it fits to its own record, with gain and offset left unfitted. The gain bench
replays the edges that the phase generator and its up-shifters give at each corner. The
routed logic's 3 markers are the global density rules of Metal1 to Metal3 after the
kit's filler (runs/flow.md, run 11), which stay open.

Power
-----

.. list-table::
   :header-rows: 1

   * - Part
     - Power at tt
     - Source
   * - Analog, from VDDA, VDDD (phase generator, shifters, decode) and IBIAS
     - 1.76 mW over 64 conversions
     - converter bench at tt, extracted core, clean-clone CI of 8b09782
   * - Of which the phase generator and the shifters of the phases and test lines
     - 0.52 mW
     - the same, measured on their own supply branch
   * - Logic, routed
     - 0.22 mW at the slow corner, 0.33 mW at the fast one, with the flow's default
       switching activity
     - stock OpenROAD flow, runs/flow.md, run 11

The specification allows 10 mW at tt, with a stretch row of 6 mW. The converter bench's
power row does not include the logic, which runs in Icarus there.

Test mode
---------

With TEST high and the input held at common mode, the logic tests each stage in turn,
stage 1 first. The stage under test samples the reference ladder's taps at +Vref/4 or
-Vref/4 in place of its input, through transmission gates that stay off in normal
operation, and the logic forces its sub-DAC:

.. list-table::
   :header-rows: 1

   * - Conversion of the stage's four
     - Tap sampled
     - Forced code d
     - Residue of an ideal stage
   * - 1
     - +Vref/4
     - 0
     - +Vref/2
   * - 2
     - +Vref/4
     - +1
     - -Vref/2
   * - 3
     - -Vref/4
     - -1
     - +Vref/2
   * - 4
     - -Vref/4
     - 0
     - -Vref/2

Every forced residue stays at +-Vref/2, so the stages behind never clip. For each of
these conversions the logic forms D, the code of the stage under test and the stages
behind it at their normal weights, with the forced code in place of the stage's own.
For an ideal stage D does not change with the forced code, so the differences

* TEST_DIFF_HI = D(+1) - D(0), at +Vref/4, and
* TEST_DIFF_LO = D(0) - D(-1), at -Vref/4

are zero. A stage whose DAC step Vref Cs/Cf is off by e shows about e / Vref times
2^(7-k) LSB in both, for stage k. A readout taken at a residue's code boundary can differ
by one code, so every limit allows 1 LSB of quantization.

The sequence takes 24 test conversions and the pipeline's latency, about 30 conversions
from the first rising CLK edge at which TEST is seen high. TEST_DONE then rises and
stays high while TEST is high, and TEST_DIFF_HI and TEST_DIFF_LO show the stage that
TEST_STAGE selects (zero for 0 and 7). You may change TEST_STAGE at any time after
TEST_DONE; the readout follows within one logic delay. RAW keeps showing each
conversion's aligned raw codes. A reset in the middle of the sequence clears it, and
with TEST still high it starts again from stage 1.

A comparator of stage 1 stuck at one output passes every test-mode readout: with stage 1
under test the tap sits at that comparator's own threshold, and with any other stage
under test the input is at common mode, where the right stage-1 code is the stuck one.
The tester procedure therefore adds two normal conversions at DC inputs.

Tester procedure
----------------

The procedure screens every stage's DAC step and sub-ADC in 32 conversions of test mode
and two DC conversions. Run it at VDDA 3.3 V, VDDD 1.2 V and room temperature, with the
references at 1.75 V and 1.25 V through at most 50 ohm, IBIAS 10 uA and CLK at 10 MHz.

1. Power up, apply the references, the bias and CLK, and wait 2 us.
2. Hold RST_N low for at least one clock period with TEST low, then release it.
3. Drive INP - INN = +400 mV around the VCM pin's voltage. After at least five
   conversions, read one code.
4. Drive INP - INN = -400 mV. After at least five conversions, read one code.
5. Hold INP and INN at the VCM pin's voltage and raise TEST. Wait for TEST_DONE, at most
   40 conversions.
6. For TEST_STAGE = 1 to 6, wait one clock period and read TEST_DIFF_HI and TEST_DIFF_LO.
7. Lower TEST.

.. list-table::
   :header-rows: 1

   * - Step
     - Reading
     - Pass
     - Catches
   * - 3
     - RAW[13:12], DOUT
     - stage-1 code 2; DOUT 228 to 232 (ideal 230)
     - a stuck stage-1 comparator (its DOUT is 191), gross gain or offset errors
   * - 4
     - RAW[13:12], DOUT
     - stage-1 code 0; DOUT 23 to 27 (ideal 25)
     - the same, for the other comparator and sign
   * - 5
     - TEST_DONE
     - high within 40 conversions
     - a stuck sequence or clock
   * - 6
     - TEST_DIFF_HI, TEST_DIFF_LO of each stage
     - -2 to +2 LSB each
     - a DAC step off by more than about 3% in stage 1 (6% in stage 2, and so on), such
       as a wrong capacitor unit, a shorted or open switch, or a broken tap switch

The DC limits allow 1 LSB for the converter's own code error and 1 LSB for the tester's
source. The test-mode limits allow 1 LSB for quantization at a residue's code boundary
and 1 LSB for the stage's gain error over mismatch and corners, and the charge that the
stage under test draws from the ladder taps as it begins to track them (see Test mode).

Curves
------

Each plot is made by a script under scripts/ (or layout/plot.py) from the run that its
title names.

.. figure:: plots/spectrum.png

   Spectrum of the model's 4096 codes of a 4.89 MHz -1 dBFS sine at tt, with the
   parameters that its block decks measured (scripts/plot_spectrum.py).

.. figure:: plots/settling.png

   Stage-1 residue for full-scale steps at slow_hot and VDDA 2.7 V on the extracted core,
   and the error of each step's hold against the settled value (scripts/plot_settling.py).

.. figure:: plots/code_error.png

   Code error over the 64-conversion record of a 1 MHz -1 dBFS sine at the four corners,
   against an ideal quantizer at each run's fitted sampling instant, clean-clone CI of
   8b09782 (scripts/plot_code_error.py).

.. figure:: core.png

   The drawn core, core_front (layout/plot.py).

Reliability
-----------

The kit rates the sg13_hv devices at 3.3 V for NMOS with L of at least 0.6 um and PMOS
with L of at least 0.5 um. Every hv device that sees VDDA across any two of its
terminals uses those lengths, the latch pull-downs of the level shifters among them
(scripts/hv_lengths.py lists them in runs/hv_lengths.md). Between 3.3 V and 3.6 V of
VDDA the macro relies on that rating's tolerance, and no gate sees more than VDDA +
0.1 V:

.. list-table::
   :header-rows: 1

   * - Bench
     - fast_cold (VDDA 3.6 V)
     - slow_cold at VDDA 3.6 V (a crossing, outside the sign-off corners)
   * - phases (phase generator, up-shifters, track gates)
     - 3.688 V
     - 3.669 V
   * - comparator (strobes, comparators, down-shifters)
     - 3.691 V
     - 3.687 V

Each figure is the largest gate-to-terminal voltage that the bench prints as
``vgs_max_v``, from the schematic (runs/overstress.md, runs P19, P21, C14 and C15).

Open items
----------

signoff/pending lists every row and item that is not met yet, with its reason. The
items that bear on your use of the macro are these:

* In test mode the stage under test draws charge from the ladder taps as it begins to
  track them, which moves a readout by up to about 1 LSB; the tester limits allow for it.
* The logic block's global metal density is below the kit's 35% until chip-level fill,
  and the routed logic takes more power than the plan's budget.
* The model's noise is an estimate from the sampling capacitors, doubled for the OTA.
