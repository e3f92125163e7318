Design review
=============

Before design work started, the architecture was read by reviewers who had only the
specification, its locked limits and the plan. They worked concrete cases through it
and reported only faults that they could show. The plan was then fixed; no limit was
eased. A second reading of the plan added the test-mode case at the end of the table.

Each row names the test or run that covers it. A run that exists names its bench; a
case whose bench is not built yet says so and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 4 kohm reference ladder draws 122 uA through the bench's 50 ohm sources, so the
       on-chip reference is 2.4% low and the -1 dBFS peak is off by 2.9 LSB.
     - fatal
     - Ladder of at least 40 kohm; the DAC draws only switched charge from VREFP and VREFN.
     - converter bench (50 ohm reference sources), which prints the on-chip VREFP - VREFN
       as ``vref_v``: run, see the README's results
   * - 2
     - In test mode with the input at common mode, a forced code of +-1 puts the residue
       at +-Vref, so the later stages and the flash clip and an offset of a few mV moves a
       code difference by 1 to 2 LSB.
     - serious
     - The stage under test samples the +-Vref/4 taps, with codes 0/+1 at +Vref/4 and
       -1/0 at -Vref/4, so every forced residue sits at +-Vref/2.
     - testmode bench: not built yet (pending)
   * - 3
     - A quantized back end can read a residue one code off at a code boundary, so a
       1 LSB agreement fails by quantization alone.
     - minor
     - The testmode bench compares with the residue bench quantized by an ideal back end;
       the tester limits allow 1 LSB.
     - testmode bench: not built yet (pending)
   * - 4
     - At VCM 1.40 V the input pair needs VGS of 1.13 V at slow_cold, leaving under 0.3 V
       for tail and embedded switch; the tail leaves saturation.
     - serious
     - VCM 1.50 V (references 1.75 V and 1.25 V); top-plate resets are transmission gates.
     - stability and settling benches print the tail headroom (``tail_headroom_mv``,
       290 mV or more at 2.7 V); gain and settling benches at slow_cold: run
   * - 5
     - The OTA output is never reset, so each hold starts from the other stage's residue,
       up to 1 V away; with tau = 5 ns the leftover is 0.091% FS against 0.05%.
     - serious
     - Settling budgeted for crosstalk: tau <= 4 ns, GBW >= 100 MHz, gm >= 260 uS.
     - crosstalk bench (stage 2 forced to both extremes) and settling bench: run; both
       still miss on the schematic and stand in signoff/pending
   * - 6
     - At VDDA 3.6 V the hv inverters, drivers, shifter outputs and comparator clock
       devices see 3.6 V across the gate, above the 3.3 V rating.
     - serious
     - Those devices use the rated lengths (NMOS 0.6 um, PMOS 0.5 um); fast_cold benches
       print the largest gate-source voltage; the datasheet states the reliance on the
       rating's tolerance above 3.3 V.
     - comparator and phases benches print ``vgs_max_v``, the phases bench from gate to
       drain as well: run; 3.69 V and 3.70 V at fast_cold, within VDDA + 0.1 V by 1 to
       9 mV (runs/overstress.md)
   * - 7
     - In the stability deck the summing, DAC and CMFB nodes connect only to capacitors
       and off switches, so gmin sets the operating point and the loop gain can describe
       a railed OTA.
     - serious
     - Bench-only 1 Tohm paths, the CMFB node from a settled transient, and a check of
       the pair currents against the transient before the margin is printed.
     - stability bench: run; it uses 1 Gohm paths, because at 1 Tohm gmin set the nodes
   * - 8
     - A 1.0 ns delay of Phi1D exceeded the 0.8 ns fast_cold gap, so the input and the
       OTA output were briefly shorted through Cf.
     - minor
     - Phi2 rises only after Phi1D has fallen (and the reverse); the gap is at least
       0.5 ns at fast_cold.
     - phases bench prints every gap: run; 0.63 ns at fast_cold
   * - 9
     - The plan budgeted only the converter run; counted from the locked rows, CI needs
       at least 650 CPU-minutes.
     - fatal
     - A CPU budget for all of CI: thresholds by bisection with each comparator on its
       own source, both gain inputs after one start-up, every bench's CPU time recorded.
     - CPU times under runs/ and the CI time in the README: recorded; with trapezoidal
       integration and a shorter start-up one converter run takes 36 to 41 minutes
       against the 30 of the plan, which stays open
   * - 10
     - The sampling instant lags CLK by 1 to 2 ns and moves by about 1 ns between corners,
       which adds up to 1.4 LSB against an ideal quantizer timed from CLK.
     - serious
     - The ideal quantizer takes the input at each run's simulated sampling instant, where
       stage 1's charge is frozen (the top-plate switch opening less the tracking lag), and
       the bench prints that delay and the lag.
     - converter bench prints ``sample_delay_ns`` and ``aperture_delay_ns``, sampling bench
       the lag at every corner: run (0.09 to 0.40 ns of lag)
   * - 11
     - The gain-error basis took the worst of 100 samples as 2.5 sigma, which most seed
       sets exceed.
     - minor
     - Basis 3.3 sigma: 0.32% with 66 dB of OTA gain, so 66 dB must hold at slow_cold.
     - gain bench at every corner and stability bench's ``dc_gain_db`` (69 to 70 dB): run;
       the gain row still misses and stands in signoff/pending
   * - 12
     - A stage-1 comparator stuck low passes every test-mode readout: with the stage under
       test the forced tap sits at that comparator's own threshold, and with any other
       stage under test the input is at common mode, where the right stage-1 code is the
       stuck one. In use, codes 192 to 255 go missing.
     - serious
     - The tester procedure adds two normal conversions with DC inputs near +400 mV and
       -400 mV and checks stage 1's raw code and DOUT; the logic bench covers a stuck
       comparator.
     - testmode and logic benches: not built yet (pending)
