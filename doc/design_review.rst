Design review
=============

Before design work started, the architecture was read by reviewers who had only the
specification, its locked limits and the plan. They worked concrete cases through it
and reported only faults that they could show. The plan was then fixed; no limit was
eased. A second reading of the plan added the test-mode case, row 19. From row 20 the
cases come from a reading of the built converter, its netlists, records and a whole
sign-off on a clean clone.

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
     - testmode bench: built; its figure is in runs/testmode.md and in CI
   * - 3
     - A quantized back end can read a residue one code off at a code boundary, so a
       1 LSB agreement fails by quantization alone.
     - minor
     - The testmode bench compares with the residue bench quantized by an ideal back end;
       the tester limits allow 1 LSB.
     - testmode bench: built; its figure is in runs/testmode.md and in CI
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
     - crosstalk bench (stage 2 forced to both extremes) and settling bench: run; with
       the OTA's neutralization capacitors both are met on the extracted core, at most
       0.034% and 0.023% of full scale (runs/core.md)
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
     - converter bench prints ``aperture_delay_ns``, since row 24 the instant fitted to its
       record; sampling bench the lag at every corner: run (0.09 to 0.40 ns of lag)
   * - 11
     - The gain-error basis took the worst of 100 samples as 2.5 sigma, which most seed
       sets exceed.
     - minor
     - Basis 3.3 sigma: 0.32% with 66 dB of OTA gain, so 66 dB must hold at slow_cold.
     - gain bench at every corner and stability bench's ``dc_gain_db`` (69 to 70 dB): run;
       the gain row is met, 0.32% at worst in the whole sign-off of f0a22b0
   * - 12
     - A stage-1 comparator stuck low passes every test-mode readout: with the stage under
       test the forced tap sits at that comparator's own threshold, and with any other
       stage under test the input is at common mode, where the right stage-1 code is the
       stuck one. In use, codes 192 to 255 go missing.
     - serious
     - The tester procedure adds two normal conversions with DC inputs near +400 mV and
       -400 mV and checks stage 1's raw code and DOUT; the logic bench covers a stuck
       comparator.
     - logic bench's stuck case (runs/logic.md, run 6) and the datasheet's tester
       procedure, steps 3 and 4: run

The first whole converter was read as netlists and run on a clean clone in the same
way, at every corner and on 2-conversion records with the node voltages saved. Its
findings are rows 13 to 18. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Stage 2's comparators were clocked by Phi2's complement, which rose 0.35 ns before
       the true phase fell. Their kickback reached OTA1's output while stage 2's top-plate
       NMOS was still on, so stage 2 stored about 7 mV (0.9 LSB at the input) short.
       Stages 3 to 6 were clocked the same way.
     - serious
     - Each sub-ADC and the flash has a strobe (circuits/strobe.spice) that rises only
       after the top plates of the stage that samples the same node are open.
     - sampling bench prints ``stage2_shortfall_mv`` and the strobe window: run, at most
       2.4 mV at every sign-off and crossing corner (runs/sampling.md, runs/crossings.md)
   * - 14
     - The OTA outputs sat 17 to 75 mV below VCM at the end of each hold, 30 to 40 mV
       apart between the phases, and were still moving 1.3 us after the supply ramp.
       Later comparators weigh signal and reference by their overdrives, so their
       thresholds scaled.
     - serious
     - Two refresh sets in the switched-capacitor CMFB, one for each phase; output common
       mode within VCM +- 20 mV in both phases, settled within 1 us of power-up.
     - settling bench prints ``cm_offset_mv`` and ``cm_settle_us`` for OTA1, and the
       stability bench each OTA's output common mode in both phases: run, within 5.6 mV
       of VCM on the schematic (runs/common_mode.md, runs/stability.md); the comparator
       bench also drives its signal pair 20 mV above and below VCM (see row 6's runs)
   * - 15
     - Stage 1's top-plate reset gates left the summing node a tracking lag of 0.43 to
       0.47 ns at tt and 1.0 to 1.2 ns at slow_cold, and the converter bench took the
       ideal quantizer's input at Phi1's edge, so the sample was effectively taken 0.9 to
       1.7 ns early.
     - serious
     - Stage-1 reset switches of NMOS 2 um and PMOS 8 um a slice; the ideal quantizer
       takes its input where stage 1's charge is frozen.
     - converter bench prints ``aperture_delay_ns``, and the sampling bench the lag: run,
       0.09 to 0.40 ns (runs/sampling.md)
   * - 16
     - The ladder's slowest mode is about 0.39 us, and VCM started near 0.75 V where the
       switch junctions clamp it, so it was 12.7 mV low when the record began.
     - serious
     - A power-up path with its own RC timer (circuits/ladder_start.spice), and a start-up
       bench at every corner.
     - startup bench: run, taps and VCM within 1 mV by 0.9 us at every corner
       (runs/startup.md, runs/crossings.md)
   * - 17
     - The stability bench covered OTA1 alone. OTA2 and OTA3 run at half current with the
       same CMFB capacitors and their own one-slice networks.
     - serious
     - The stability bench holds all three OTAs, each with its own networks and the next
       stage's sampling network as load, and measures both pairs and the common-mode loop
       in both phases of each.
     - stability bench, twelve loops at every corner: run, least margin 74.0 deg (OTA3's
       common-mode loop in phase 1 at slow_cold) before the neutralization
       (runs/stability.md)
   * - 18
     - ``.tran 0.1n`` capped every step at 0.1 ns, and a deck with XSPICE devices runs at
       trtol 1, so one converter run took 64 to 70 CPU-minutes.
     - serious
     - Trapezoidal integration with TMAX 2 ns, a 20 ns supply ramp and the taps started at
       their values, each compared with the tight setting on residues and codes; the
       stability bench's trapezoidal setting is compared the same way.
     - runs/startup.md, runs/stability.md and runs/cpu_times.md: recorded; one converter
       run still takes 39 to 45 CPU-minutes in the whole sign-off against the plan's 30,
       which stays open in signoff/pending
   * - 19
     - Every odd stage tracked on the shared Phi1D and every even stage on Phi2D. A test
       mode that samples the taps on a shared tracking line would have the stage under
       test track its input and the taps at once, shorting the input to the taps through
       its bottom plates.
     - fatal
     - Each stage has its own tracking line and test-tap line, gated from the delayed
       phase by its tap enable at VDDD (circuits/track_gate.spice) and lifted by its own
       up-shifters; a tap selector (circuits/tap_select.spice) puts +-Vref/4 on the tap
       lines. The shared Phi1D and Phi2D remain the holds.
     - phases bench, which times the gated lines against the other phase
       (``track_gap_12_ns``, ``track_gap_21_ns``), and a transistor-level residue check of
       stage 1 under test: run (runs/testmode.md); testmode bench: built
   * - 20
     - The latch pull-downs of the 37 level shifters were 0.45 um long and switched with up
       to 3.7 V between drain and source at fast_cold, while the kit's process
       specification gives the hv NMOS its 3.3 V maximum from 0.6 um.
     - serious
     - Every hv device that sees VDDA across two terminals has at least 0.6 um (NMOS) or
       0.5 um (PMOS), with widths scaled to keep the ratios; the latch nodes, the track
       gates' enables and the strobe's inner node were held within VDDA + 0.1 V.
     - scripts/hv_lengths.py (runs/hv_lengths.md); phases and comparator benches printing
       ``vgs_max_v`` at fast_cold and at slow_cold with VDDA 3.6 V: run
       (runs/overstress.md, sections "Rated lengths and VDDA track gates" and "Strobe
       inner node")
   * - 21
     - Every block bench loaded each global phase net with 1 pF, so its edges were several
       times slower than the chip's, and the clock power from the phases bench (2.78 mW)
       exceeded the power of the whole converter.
     - serious
     - scripts/phase_loads.py counts the gates, junctions and wire on every phase and
       tracking net from the netlists; each bench loads its nets with those counts, and
       the converter deck feeds the phase generator and the shifters from their own supply
       branch, where it measures the clock power.
     - runs/phase_loads.md; phases, gain, comparator, settling, crosstalk, sampling,
       startup and model benches with the counted loads: run (runs/sampled.md,
       runs/overstress.md); converter bench's ``clock_power_mw``: run, see the README's results
   * - 22
     - The sign-off took about 41,000 CPU-s, and on a slower 8-core machine it ran past
       CI's 120 minutes; the converter deck held 1,983 MOSFETs, 708 of them in 37 level
       shifters each sized for 1 pF.
     - serious
     - Each stage's tracking is gated at VDDA from the shared delayed phases, the shifters
       are sized for their counted loads (1,761 MOSFETs), the converter's record starts at
       0.8 us, the gain bench starts settled and the comparator bench strobes 17 times.
       Looser step control was tried and rejected on the residues.
     - runs/cpu_times.md, runs/step_control.md and runs/sampled.md: recorded; the CPU time
       of a converter run and of the whole sign-off stay open in signoff/pending
       (converter-cpu, ci-time)
   * - 24
     - The converter bench took the ideal quantizer's input where it estimated stage 1's
       charge to be frozen, from the top plate's switch and its tracking lag. The real
       instant came 0.39 to 1.17 ns earlier, so the conversion row read 2 LSB at slow_hot
       in the clean-clone CI of 5ea0e43, and the model took its inputs at the same late
       instants.
     - serious
     - The bench fits one constant delay from Phi1's mid-rail crossing to its own record,
       with gain and offset left unfitted, and gives the ideal quantizer and the model the
       inputs at that instant; ``aperture_delay_ns`` is CLK's fall to it.
     - tests/test_delay_fit.py (known delays); converter bench at every corner: run, see
       the README's results; a transistor record near 4.9 MHz is not built yet
   * - 25
     - At slow_hot each up-shifter's complement led its phase by 1 ns, so stage 2 stored
       OTA1's CMFB kick: -0.21% of gain.
     - minor
     - Both outputs come from one latch node.
     - gain bench on the phase path's edges; the README's results
