# Sampled benches: run time and phase loads

The gain and threshold rows run their benches 400 and 300 times, so those two benches set most of the sign-off's CPU time. These runs shorten both benches and then load their phase nets with the counted load of each net in place of 1 pF. Every figure is from `signoff sim signoff/napel.toml BENCH`, with the extracted front core (core_front) from `make layout` and every other block from its schematic. A CPU time is the user time of one ngspice run on one thread. Unless a row says otherwise, the two decks compared ran side by side, each on its own core, on an 8-core machine that carried five to seven other ngspice runs, so the times are loaded ones and the ratio between two decks is the figure to trust.

## Gain bench, settled start

The recorded bench ramped the supplies in 2 ns and read its holds 0.35 us later, after three samples, because the output common mode came down from VDDA over three periods. The bench of commit 3cabe40 starts with the supplies on, in phase 1 with Phi1, Phi1D and stage 2's code-0 short on, and with the OTA outputs, the CMFB node and stage 2's summing nodes at their settled values (doc/failures/gain-bench-settled-start.md). One sample sets stage 2's residue, and the holds of the second and third periods are measured, so the record is 303 ns in place of 503 ns. Its reltol is 1.5e-3 in place of 1e-3. Both benches carry 1 pF on each phase net here.

| Corner, sample | Recorded bench (b77bcca) | Settled start (3cabe40) | Change | CPU time, recorded | CPU time, settled |
|---|---|---|---|---|---|
| tt 1 | 0.116374% | 0.116989% | +0.0006% | 16.1 s | 7.8 s |
| tt 2 | 0.151861% | 0.153471% | +0.0016% | 14.6 s | 7.3 s |
| slow_cold 1 | 0.118272% | 0.117422% | -0.0009% | 15.9 s | 8.1 s |
| slow_cold 2 | 0.149981% | 0.147012% | -0.0030% | 12.4 s | 6.6 s |
| slow_hot 1 | 0.158846% | 0.160021% | +0.0012% | 13.4 s | 7.3 s |
| slow_hot 2 | 0.178806% | 0.181061% | +0.0023% | 11.9 s | 5.9 s |
| fast_cold 1 | 0.121317% | 0.122681% | +0.0014% | 15.0 s | 8.5 s |
| fast_cold 2 | 0.159955% | 0.161439% | +0.0015% | 13.8 s | 7.4 s |

Every figure stays within 0.003% of gain of the recorded bench, inside the 0.005% aimed at, and a run takes 0.49 to 0.57 times the CPU time. On a machine with one to three other runs the recorded bench took 13.5 s at tt, so the settled start should take about 7 s on an idle core.

The settings tried on the way, each on the deck that `signoff sim` wrote, run in a scratch folder:

| Setting | tt 1 | Largest change against the recorded bench | Transient iterations, tt 1 |
|---|---|---|---|
| Recorded bench | 0.116374% | | 8742 |
| Supplies on, `.ic` on the CMFB nodes, every switch off at the start | no operating point | | |
| As above with a 1 Tohm shunt on every node | 0.109869% | -0.0065% at tt 1 | 5139 |
| Supply ramp, Phi1 and Phi2 both on for the first 5, 30 or 45 ns | 0.0055%, 0.1405%, 0.1483% | output common mode at VDDA | |
| Phase-1 start, reltol 1e-3 | 0.117184% | -0.0022% at slow_cold 2 | 4884 |
| Phase-1 start, reltol 1e-3, chgtol 1e-13 | 0.117494% | -0.0050% at slow_cold 2 | 3143 |
| Phase-1 start, reltol 2e-3, chgtol 1e-13 | 0.117374% | +0.0056% at fast_cold 2 | 2557 |
| Phase-1 start, reltol 1e-3, chgtol 3e-14 | slow_cold 2 and fast_cold 2 only | -0.0037% at slow_cold 2 | 3877 at slow_cold 2 |
| Phase-1 start, reltol 1e-3, trtol 10 | slow_cold 2 only | -0.0034% at slow_cold 2 | 4138 at slow_cold 2 |
| Phase-1 start, reltol 1.5e-3 (the bench) | 0.116989% | -0.0030% at slow_cold 2 | 4198 |
| Phase-1 start, reltol 1e-3, step cap 5 ns | 0.085293% | -0.031% at tt 1 | 4626 |
| Phase-1 start, reltol 1e-3, step cap 20 ns | 0.034961% | -0.081% at tt 1 | 4517 |

The step cap stays at 2 ns: a larger cap moves the residue of the last hold by more than 0.1 mV. The remaining time points sit at the phase edges, about 190 of them in each cluster of edges.

## Comparator bench, fewer and shorter strobes

The recorded bench strobed 21 times, once every 5 ns: 8 strobes in 128 mV on either side of each ideal threshold at VCM, 2 for the decision time, and 6 and 5 at VCM - 20 mV and VCM + 20 mV. The bench of commit 7058fad strobes 17 times, once every 4 ns: 7 strobes in 64 mV at VCM, 2 for the decision time, and 4 in 8 mV at each of the other two common modes, each window on the first search's 1 mV grid. The window at VCM - 20 mV is centred on 1.08 times the threshold at VCM, and the one at VCM + 20 mV on the mirror image of that threshold about the one at VCM. In the 12 recorded decks those estimates came within 2.4 and 2.5 mV (standard deviations 0.9 and 1.1 mV), and a threshold that ends within 1 mV of its window's edge still voids the run. Its XSPICE bridge, which loaded no node and only forced trtol to 1, is gone, and trtol 1 is an option of the deck.

Each row is one mismatch sample at VDDA 2.7 V and -40 C (`signoff sim signoff/napel.toml comparator --corner tt,slow_cold,fast_cold --samples 4 -j 2`). Each cell gives the recorded bench (b77bcca), then the new one (7058fad).

| Corner, sample | threshold_error_mv | Thresholds moved, of 15 | decision_ns | vgs_max_v |
|---|---|---|---|---|
| tt 1 | 34 / 34 | 2 | 0.700 / 0.703 | 2.776 / 2.776 |
| tt 2 | 43 / 44 | 3 | 0.701 / 0.704 | 2.778 / 2.778 |
| tt 3 | 34 / 35 | 3 | 0.701 / 0.700 | 2.777 / 2.777 |
| tt 4 | 28 / 28 | 1 | 0.700 / 0.699 | 2.778 / 2.778 |
| slow_cold 1 | 34 / 34 | 2 | 0.829 / 0.824 | 2.775 / 2.774 |
| slow_cold 2 | 44 / 44 | 0 | 0.826 / 0.828 | 2.777 / 2.777 |
| slow_cold 3 | 34 / 34 | 0 | 0.827 / 0.824 | 2.777 / 2.776 |
| slow_cold 4 | 28 / 28 | 3 | 0.830 / 0.827 | 2.777 / 2.777 |
| fast_cold 1 | 34 / 34 | 2 | 0.607 / 0.606 | 2.777 / 2.777 |
| fast_cold 2 | 43 / 43 | 1 | 0.611 / 0.610 | 2.779 / 2.779 |
| fast_cold 3 | 35 / 35 | 1 | 0.607 / 0.608 | 2.778 / 2.778 |
| fast_cold 4 | 27 / 28 | 1 | 0.605 / 0.606 | 2.779 / 2.776 |

Of the 180 thresholds, 161 are the same and 19 moved by the 1 mV bisection step, none by more. decision_ns stays within 0.6% and vgs_max_v within 3 mV. The twelve runs took 158 s of CPU time for the recorded bench and 92 s for the new one, each as two runs at a time. Side by side, sample 1:

| Corner | Recorded bench | New bench |
|---|---|---|
| tt | 10.7 s | 7.7 s |
| slow_cold | 9.6 s | 7.0 s |
| fast_cold | 10.4 s | 8.3 s |

The new bench takes 0.72 to 0.80 times the CPU time. Its time points follow the comparators' regeneration and reset, about 110 a strobe, so shorter strobes save less than fewer strobes.

Settings tried on the tt 1 deck, against the 17-strobe deck with trapezoidal integration at trtol 1 unless the row says 21 strobes. Gear at reltol 1e-4 is the reference for decision_ns and vgs_max_v; it moved no threshold.

| Setting | Thresholds moved by 1 mV, of 15 | decision_ns | vgs_max_v | CPU time |
|---|---|---|---|---|
| 21 strobes, trapezoidal, trtol 1 (recorded) | | 0.700 | 2.776 | 10.3 s |
| 21 strobes, step cap 200 ps | 1 | 0.705 | 2.776 | 10.5 s |
| 21 strobes, chgtol 1e-13 | 10 | 0.688 | 2.881 | 7.2 s |
| 21 strobes, chgtol 3e-14 | 3 | 0.702 | 2.846 | 8.3 s |
| 21 strobes, gear, chgtol 1e-13 | 14, one by 3 mV | not found | 2.775 | 8.0 s |
| 17 strobes, trapezoidal, trtol 1 (the bench) | | 0.705 | 2.776 | 7.0 s |
| trapezoidal, trtol 2 | 4 | 0.704 | 2.786 | 6.5 s |
| trapezoidal, trtol 3 | 6 | 0.701 | 2.865 | 4.5 s |
| trapezoidal, trtol 7 | 4 | 0.696 | 2.878 | 3.8 s |
| gear, trtol 7, reltol 2e-3 | 4 | 0.657 | 2.774 | 5.3 s |
| gear, trtol 7, reltol 1e-3 | 3 | 0.683 | 2.774 | 6.0 s |
| gear, trtol 7, reltol 5e-4 | 1 | 0.692 | 2.774 | 8.0 s |
| gear, trtol 1, reltol 2e-3 | 0 | 0.700 | 2.776 | 9.3 s |
| gear, trtol 7, reltol 1e-4 | 0 | 0.704 | 2.780 | 16.3 s |
| gear, trtol 1, reltol 1e-4 | 0 | 0.707 | 2.782 | 29.3 s |
| input steps as 0.2 ns ramps in place of steps | 0 | 0.705 | 2.776 | as the bench |

Trapezoidal integration above trtol 1 puts a numerical overshoot on the latch nodes that vgs_max_v reports, and gear at trtol 7 gives a decision time 3 to 7% short. A run on the 12 decks with gear at trtol 7 and reltol 1e-3 took 82 s in place of 92 s, but put decision_ns 2.4 to 4.6% below the recorded bench, so the bench keeps trapezoidal integration at trtol 1.

## Phase loads

The gain bench and the model's pair decks drove each phase net from an inverter sized like the old up-shifter's last stage (18u and 45u) into 1 pF, and the comparator bench and the model's threshold deck drove the strobes' phase from a 3u and 6u inverter into 130 fF and 90 fF, which stood for 1 pF. Commit 333bfc8, on top of the shifters of commit 95dc90e, drives each net from an inverter sized like the new phase up-shifter's output stage (7.2u and 18u, after 2u and 5u) into the counted load of the net beyond what the deck holds, from the tables of runs/phase_loads.md.

| Net | Gain bench and front-pair deck, fF | Back-pair deck, fF | Made of |
|---|---|---|---|
| Phi1 | 156 | 247 | the load beyond the front pair; for the back pair, Phi1's load less junctions (264 fF) less the pair's own gates |
| Phi1B | 94 | 250 | as Phi1 (267 fF less the pair's gates) |
| Phi2 | 140 | 237 | as Phi1 (254 fF) |
| Phi2B | 94 | 179 | as Phi1 (196 fF) |
| Phi1D | 168 | 198 | beyond the front pair (126 fF), the deck's own track gate (22 fF) and its tracking line's wire (20 fF), since the deck's stages track on the shared phase |
| Phi1DB | 174 | 211 | as Phi1D (134, 20 and 20 fF) |
| Phi2D | 168 | 198 | as Phi1D |
| Phi2DB | 174 | 212 | as Phi1DB |
| EN1, EN2 | 105 | 130 | as Phi1 |
| Stage 2's DAC lines | none | none | driven like the DAC up-shifter's output stage (4u and 11u); nothing beyond the pair is on them |

The comparator bench's phase carries 233 fF, Phi1's 264 fF less the gates of its two strobes (15.5 fF each), and the model's threshold deck 156 fF beside its seven strobes. The stability bench drives its phases from 4u and 8u inverters into 20 fF; it measures loops at held operating points, so its edges enter no figure, and it has no 1 pF to replace.

Every run below is on the design with the resized shifters and the VDDA track gates of commit 95dc90e, so the gain figures differ from those above by that change too, and a changed netlist draws other mismatch samples.

| Corner, sample | Gain error, 1 pF (3cabe40 bench) | Gain error, counted loads (333bfc8) | CPU time, 1 pF | CPU time, counted |
|---|---|---|---|---|
| tt 1 | 0.110144% | 0.108693% | 10.1 s | 9.5 s |
| tt 2 | 0.058142% | 0.056842% | 8.6 s | 6.1 s |
| slow_cold 1 | 0.109398% | 0.098141% | 6.7 s | 5.9 s |
| slow_cold 2 | 0.052854% | 0.041948% | 7.0 s | 6.8 s |
| slow_hot 1 | 0.139522% | 0.135566% | 8.7 s | 6.0 s |
| slow_hot 2 | 0.087793% | 0.083436% | 7.4 s | 7.4 s |
| fast_cold 1 | 0.117480% | 0.113323% | 9.9 s | 9.2 s |
| fast_cold 2 | 0.067346% | 0.069607% | 8.5 s | 7.4 s |

The counted loads move the gain error by -0.011 to +0.002% and the row stays met, at most 0.136% against 0.4%. The eight runs took 52 s of CPU time with 1 pF and 46 s with the counted loads, two at a time. An earlier run of 32 samples (8 at each corner) with the old shifters and loads counted by hand gave a figure in every run, the largest 0.213% at slow_hot.

The comparator bench on the same 12 decks as above, counted load against the 130 fF of 7058fad:

| Corner | threshold_error_mv, samples 1 to 4 | Thresholds moved by 1 mV, of 60 | decision_ns | vgs_max_v |
|---|---|---|---|---|
| tt | 34, 44, 35, 28 | 5 | 0.698 to 0.704 | 2.793 to 2.797 |
| slow_cold | 34, 44, 34, 28 | 4 | 0.822 to 0.829 | 2.789 to 2.792 |
| fast_cold | 34, 44, 35, 28 | 5 | 0.606 to 0.610 | 2.800 to 2.804 |

The threshold row stays met at every corner, at most 44 mV against 60 mV, and no threshold moved by more than the 1 mV step. A further run of 16 samples at each of the three corners (48 runs, 391 s of CPU time, two at a time) printed every threshold; no threshold at VCM - 20 mV or VCM + 20 mV ended more than 2.5 mV from its window's centre, against the 7 mV at which a run is voided, and the largest error was 44 mV. vgs_max_v rose by 13 to 27 mV, to 2.803 and 2.804 V at fast_cold samples 1 and 4, over the 2.8 V that the design holds: the faster phase edge kicks a strobe's inner node below ground (doc/failures/strobe-inner-undershoot.md). The twelve runs took 113 s of CPU time, two at a time; side by side with the 130 fF deck, sample 1 took 7.9 s against 7.5 s at tt, with 2075 time points against 1877.

The model bench at tt (`signoff sim signoff/napel.toml model --corner tt`) gave sndr_db 48.611, against 44 dB (and 47 dB stretch), in 58 s of CPU time; with the loads counted by hand on the old shifters it gave 48.596. The stability bench at slow_cold gave 74.047 deg, against 55 deg, in 85 s, as before.

## Gain bench operating point

In the clean-clone CI of 5ea0e43, 2 of the 400 gain runs gave no figure. In tt sample 29 (`signoff sim signoff/napel.toml gain --corner tt --samples 30`) KLU reported a singular matrix at a ladder resistor's inner node from its first iteration, every node went to NaN, and gmin stepping, source stepping and the transient operating point all failed. The same deck without the `.ic` lines failed the same way, and so did gminsteps=100 and gmin=1e-11. The default sparse solver found the operating point and gave 0.0630%. With KLU and rshunt=1e15 (1 fS from every node to ground) the deck gave 0.0631%, and rshunt=1e12 gave 0.0657%.

The bench now runs with rshunt=1e15. Over samples 0 to 28 at tt, which ran before and after, the figure moved by at most 0.0012%, within the 0.002% that reltol 1.5e-3 is recorded to move it; the 30 runs gave 0.0153% to 0.1924% against 0.4%.

## Flash comparators at L 1.2u

In the clean-clone CI of 5ea0e43 the threshold row read 65 mV at fast_cold (VDDA 2.7 V, -40 C), sample 21, against 60 mV: comparator 4, the flash's +Vref/2 comparator, sat at 292.5 mV at VCM, 315 mV at VCM - 20 mV and 270.5 mV at VCM + 20 mV. Samples 0 to 21 at fast_cold, run on each earlier commit with `signoff sim signoff/napel.toml comparator --corner fast_cold --at vdd=2.7 --at temp=-40 --samples 22`, gave:

| Commit | Largest error, samples 0 to 21 | Comparator 4 in sample 21 |
|---|---|---|
| c1ed438 (last passing CI) | 43 mV (sample 2) | not read |
| 7058fad (17 strobes) | 49 mV (sample 20) | -25.5 mV |
| 333bfc8 (counted phase loads) | 49 mV (sample 20) | -25.5 mV |
| d97e6ed (0.7 um followers) | 50 mV (sample 20) | -25.5 mV |
| 071dc14 (3 um sensed NMOS and the strobe's MIM capacitor) | 65 mV (sample 21) | +65 mV |

The strobe's new MIM capacitor is one more device with mismatch ahead of the comparators in the netlist, so from 071dc14 on every sample draws other mismatch numbers: the row did not move because the circuit changed, but because a new set of 100 samples holds a worse comparator. Over the 22 samples the threshold at VCM had standard deviations of 7.5 to 9.9 mV for comparators 0, 1 and 3, and 8.2 and 12.1 mV for the flash's -Vref/2 and +Vref/2 comparators, whose pairs each sit 250 mV off balance. Their thresholds also move by about 21 mV, 8% of 250 mV, at VCM -+ 20 mV, so an offset of 37 mV at VCM reaches the limit.

Variants of the two outer flash comparators, the same 22 decks:

| Pairs | sd at VCM, -Vref/2 and +Vref/2 | Mean at VCM | Threshold at VCM - 20 mV over VCM | Largest error | decision_ns |
|---|---|---|---|---|---|
| W 7u L 0.6u (as built) | 8.2, 12.1 mV | -5.4, +5.9 mV | about 1.08 | 65 mV | 0.621 to 0.630 |
| W 14u L 0.6u, tail W 12u | 6.5, 9.7 mV | -11.8, +12.2 mV | about 1.10 | 67 mV | 0.613 to 0.627 |
| W 3.5u L 0.6u | 10.5, 15.4 mV | -2.0, +3.4 mV | not read | no figure (a window clipped) | 0.612 to 0.626 |
| W 3.5u L 1.2u | 8.0, 11.1 mV | -1.2, +2.7 mV | not read | no figure (the windows, centred at 1.08, clipped) | 0.700 to 0.715 |
| W 7u L 1.2u | 6.3, 8.7 mV | -4.8, +6.0 mV | 1.055 to 1.065 | 46 mV | 0.713 to 0.724 |

The flash's -Vref/2 and +Vref/2 comparators now have W 7u and L 1.2u pairs, and the bench centres their windows at VCM - 20 mV on 1.06 times the threshold at VCM. The middle comparator and the sub-ADC comparators keep L 0.6u. The longer pairs add about 19 fF of gate to each of OTA3's outputs for each of the two comparators.

## Gain bench on the phase path

The gain bench drove each phase and its complement from one instant with the tt timing at every corner, and read OTA1's output 0.5 ns before the first edge. At slow_hot the up-shifters' complements cross VDDA/2 about 1 ns before their true outputs, and stage 2 stores the move of OTA1's output in between (doc/failures/up_shifter-complement-lead.md). The bench of these runs ran the phase generator, its six up-shifters and the track gates of stages 1 and 2, the decoders of both stages, stage 3 and the comparators of stages 2 and 3 on OTA1's output, and read the voltage across stage 2's capacitors, bottom plates against top plates, where Phi2 and its complement have both crossed VDDA/2. Every figure is `signoff sim signoff/napel.toml gain --corner CORNER` on the extracted front core (the layout of 51cf8be with labels on stage 2's bottom plates), with `--samples 0` for the nominal sample. Variants of the phase path were run by plain ngspice on the deck that signoff wrote, with the variant's up-shifter as a second subcircuit. CPU times are on a machine that carried other runs.

### The bench, on the circuits of 51cf8be, slow_hot

| Run | Bench | Nominal gain error | 100 samples: worst, mean, sigma | CPU time of a run |
|---|---|---|---|---|
| G1 | phase path, no load on OTA1's output, read where Phi2 is below 10% and its complement above 90% of VDDA, 2 ns steps | -0.175% | 0.342% (sample 71) | 18 s |
| G2 | G1 with stage 3 and the comparators | -0.195% | not run | 27 s |
| G3 | G2 read at the VDDA/2 crossings | -0.186% | 0.348% (sample 71), -0.193%, 0.064% | 27 s |
| G4 | G3 at 0.25 ns steps (first committed) | -0.210% | 0.372% (sample 71), -0.217%, 0.064% | 31 s |
| G5 | G4 with Phi2's complement from an ideal mirror of Phi2 | -0.080% | not run | not timed |
| G6 | the bench with ideal drivers, at tt | -0.060% | not run | 12 s |

After the top plates open, every move of the bottom plates shifts the voltage across the capacitors by the top plates' share of parasitic capacitance, so the read point matters: at the 10% and 90% points the figure depended on when OTA1's output moved after the edge (G1, G2). With the committed design at slow_hot the nominal figure was -0.1130% at 2 ns steps, -0.1317% at 1 ns, -0.1363% at 0.5 ns and -0.1384% at 0.25 ns, in 27.7, 28.0, 29.0 and 30.8 s. The default solver at reltol 1e-4 gave -0.1130% at 2 ns and -0.1314% at 1 ns, in 106 and 91 s.

### Designs, slow_hot, nominal sample, bench G3 (2 ns steps)

| Run | Up-shifter complement | Non-overlap pairs | Gain error |
|---|---|---|---|
| D1 | from node b, as 51cf8be | L 1.3 um | -0.186% |
| D2 | as D1, Phi2's from an ideal mirror of Phi2 | L 1.3 um | -0.056% |
| D3 | from the true chain's second inverter, lagging by 0.12 to 0.26 ns, in all six up-shifters | L 1.3 um | -0.131% |
| D4 | as D3 in the Phi2 up-shifter alone | L 1.3 um | -0.075% |
| D5 | as D3 in the Phi1 and Phi2 up-shifters | L 1.3 um | -0.134% |
| D6 | from node a through a 1.2/3 um inverter, in all six | L 1.3 um | -0.101% |
| D7 | as D6 (committed) | L 1.7 um | -0.113% |
| D8 | as D7, Phi2's from an ideal mirror of Phi2 | L 1.7 um | -0.111% |
| D9 | as D7, without stage 3 and the comparators on OTA1's output | L 1.7 um | -0.079% |
| D10 | as D7, without stage 3 | L 1.7 um | -0.109% |

With 0.25 ns steps (bench G4) D7's nominal sample gives -0.015% (tt), -0.017% (slow_cold), -0.138% (slow_hot) and -0.016% (fast_cold). Over 100 samples at 2 ns steps D7 gave a worst of 0.302% (sample 64), a mean of -0.119% and a sigma of 0.056%. At 2 ns steps at the other corners D7 gave -0.011% (tt), -0.007% (slow_cold) and -0.011% (fast_cold), against -0.026%, -0.053% and -0.004% for D1.

### Schematic core, slow_hot, nominal sample, bench G3

| Run | Phase path | Gain error |
|---|---|---|
| S1 | as 51cf8be | +0.004% |
| S2 | Phi2's complement from an ideal mirror of Phi2 | +0.042% |
| S3 | complement as D3 in the Phi2 up-shifter | +0.021% |
| S4 | complement as D3 in the Phi1 and Phi2 up-shifters | -0.074% |
| S5 | complement as D3 in all six | -0.069% |
| S6 | as S4, with OTA1's Phi1 complement from a 51cf8be up-shifter | -0.072% |
| S7 | as S4, with stage 1's reset switches on a 51cf8be up-shifter's Phi1 complement | +0.011% |
| S8 | as S1, with OTA1's CMFB share switches on Phi1D and Phi2D and their complements | -0.011% |
| S9 | S8 with Phi2's complement from an ideal mirror of Phi2 | +0.003% |

Aligning Phi1's complement costs stage 1's gain about 0.09% on the schematic (S3 against S4), and all of it comes through stage 1's top-plate reset switches (S6, S7): their 8 um PMOS halves then open with the 2 um NMOS halves, where before the NMOS halves alone opened last. The lead of Phi2's complement costs 0.038% on the schematic (S1 against S2) and 0.014% with the CMFB share switches on the delayed phases (S8 against S9).

### Other rows with D7, against 51cf8be

| Bench | Corner | D7 | 51cf8be |
|---|---|---|---|
| startup | slow_hot | 0.895 us | 0.995 us |
| settling, VDDA 2.7 V | tt, slow_cold, slow_hot, fast_cold | 0.0054, 0.0179, 0.0370, 0.0010% FS | 0.0159, 0.0194, 0.0374, 0.0176% FS |
| settling's output common-mode offset | tt, slow_cold, slow_hot, fast_cold | 16.79, 23.25, 13.77, 21.13 mV | 16.89, 23.56, 13.99, 21.30 mV |
| crosstalk, VDDA 2.7 V | slow_cold, slow_hot | 0.0334, 0.0324% FS | 0.0365, 0.0329% FS |
| converter, 8 conversions | slow_hot | runs/converter.md, run 16 | run 15 |

The settling and crosstalk benches record up to 1456 ns and 1356 ns, 3 ns more than before, since their last holds now end after 1453 ns at slow_hot.

## Gain bench in the sign-off

The bench of the last section (G4, with D7's circuits) went into the clean-clone sign-off of 081e274, and 4 of its 400 runs gave no figure. The changes below make every run give one. Each figure is `signoff sim signoff/napel.toml gain` on the extracted front core of 179c6cc, with `--samples 0` for the nominal sample and `--corner` where one corner was run, except where a row says plain ngspice: those runs are of the deck that signoff wrote, edited as the row says. The mean and sigma are of the signed figures. R4's CPU times are user time of the whole `signoff sim` call, with the 8 cores carrying a 400-run sweep at the same time; the others are ngspice's user time.

| Run | Bench | Result |
|---|---|---|
| R1 | G4: stage 3's slice on OTA1's output, 0.25 ns steps, default trtol (the sign-off of 081e274) | no operating point at slow_cold samples 89 and 91; "timestep too small" at tt sample 45 and fast_cold sample 1; over the other 396, worst 0.329% at slow_hot, sample 64 (mean -0.144%, sigma 0.056%), 0.198% at tt, 0.197% at slow_cold and 0.188% at fast_cold |
| R2 | R1 without stage 3, with the phases' starting levels, trtol 1 and 0.5 ns steps | 399 of 400 gave a figure: fast_cold sample 40 stopped 0.708 ns in with "timestep too small" at IBIAS. Worst -0.3186% at slow_hot, sample 64 (mean -0.1338%, sigma 0.0562%); -0.1881% at tt, -0.1949% at slow_cold and -0.1736% at fast_cold over 99, all at sample 64 |
| R3 | R2's fast_cold sample 40 in plain ngspice, with 1 pF on IBIAS; without the shunts; with the default trtol; with 0.4 ns and 0.25 ns steps | -0.0477%; -0.0477%; -0.0337%; stopped at the same instant; stopped at the same instant |
| R4 | R2 at slow_hot, nominal, with 0.25, 0.5 and 1 ns steps | -0.1290%, -0.1279%, -0.1239%, in 57, 52 and 48 CPU-s |
| R5 | R2 with 1 pF on IBIAS, nominal | -0.0093% (tt), -0.0142% (slow_cold), -0.1277% (slow_hot), -0.0005% (fast_cold) |
| R6 | R5, 400 runs (committed) | every run gave a figure: worst -0.3183% at slow_hot, sample 64 (mean -0.1335%, sigma 0.0562%); -0.1880% at tt, -0.1944% at slow_cold and -0.1733% at fast_cold, all at sample 64; 3228 s on 8 workers, with other runs beside it at times |
| R7 | R5 with trtol 3, nominal, in plain ngspice | -0.0118% (tt), -0.0148% (slow_cold), -0.1288% (slow_hot), -0.0025% (fast_cold); 1480 steps at slow_hot against R5's 2051 |
| R8 | R3's deck in plain ngspice, with 1 pF on IBIAS and trtol 3 | -0.0459% |
| R9 | G4 rebuilt from R5's deck in plain ngspice, and R5, at the four corners in one batch of 8 | G4 gave -0.0152% (tt), -0.0169% (slow_cold), -0.1384% (slow_hot) and -0.0158% (fast_cold), as when it was committed, in 1653 to 1885 steps and 51 to 58 CPU-s; R5 took 2051 to 2418 steps and 72 to 85 CPU-s |
| R10 | R7, 400 runs | 399 of 400 gave a figure: fast_cold sample 71 stopped 50.9 ns in with "timestep too small" at IBIAS; 2499 s on 8 workers |

Between R1 and R2, sweeps of 400 runs tried the changes one at a time; their folders were not kept, and the bench's comments give the counts that were read from them. Without the phases' starting levels KLU found no operating point in up to 33 of the 400 decks, with the switches' gates between the rails. With the default trtol 2 to 7 of the 400 decks stopped with "timestep too small", and the figure moved by 0.009% at tt. With 0.25 ns steps and the default trtol the OTA output rang from step to step in 2 decks until the step control gave up. Stage 3's slice moved the nominal figure at slow_hot by 0.004% (D10 against D7).

The default trtol moved the figure of R3's deck by 0.014%, so a tighter trtol serves the figure as well as the step control. R5 takes about 1.5 times G4's CPU time (R9), which lengthens CI. trtol 3 took about 30% fewer steps and moved no nominal figure by more than 0.003% (R7), but one of its 400 decks stopped at IBIAS again (R10), where trtol 1 finished all 400 (R6); the bench keeps trtol 1. CPU times of single runs varied by up to a factor of two with the machine's load: R5's slow_hot deck took 74 CPU-s in one batch of 8 and about 52 s of a worker a run in the 400 runs of R2. IBIAS is fed by an ideal current source, and only the bias network's gates load it; why the step control gave up there 0.7 ns into the record was not read further.

## Gain bench with replayed edges

The gain bench on the phase path (R5, now benches/gain_path.sp) took 46 to 54 CPU-s a run on an otherwise idle machine, four runs side by side, so its 400 runs would hold CI's 8 workers for about 45 minutes. The sign-off's gain bench now replays the nets that the phase path drives into the core, recorded by gain_path on its nominal sample at the run's corner: the ten phase nets, the tracking and tap lines of stages 1 and 2, and both stages' DAC lines. Each run below is plain ngspice on decks that `signoff sim` wrote, edited as the row says, except E4 and E8, which are `signoff sim signoff/napel.toml gain` itself. CPU times are ngspice's user time with eight runs side by side unless a row says otherwise.

| Run | Bench | Result |
|---|---|---|
| E0 | gain_path, nominal, four runs side by side | -0.0093% (tt), -0.0142% (slow_cold), -0.1277% (slow_hot), -0.0005% (fast_cold); 46 to 54 CPU-s, 2051 to 2418 time points |
| E1 | E0's record replayed by PWL voltage sources, points kept within 1 mV | -0.0109%, -0.0127%, -0.1276%, -0.0010%; 49 to 64 CPU-s and 6375 to 7906 time points, since every PWL point is a breakpoint |
| E2 | the same record as sources of time (B-sources with pwl of time), tt and slow_hot | -0.0131% (tt), -0.1271% (slow_hot); 17 to 21 CPU-s, 1430 to 1657 time points |
| E3 | E2 within 0.5 mV at slow_hot, 100 mismatch samples, against the 100 of R10 | mean -0.1340%, sigma 0.0553%, worst -0.2915% (sample 4), against -0.1347%, 0.0565% and -0.3198% (sample 64) on the phase path; 12 to 26 CPU-s, mean 16 s |
| E4 | E3 with the four corners' edges in one file, picked by the run's VDDA and temperature | -0.0097%, -0.0107%, -0.1277%, +0.0004% |
| E5 | E4, 400 runs | 9 of 400 stopped with "timestep too small" at IBIAS: fast_cold samples 35, 38, 46, 54, 62, 84 and 88, tt samples 59 and 79. In tt sample 59 the solver had stepped 0.5 ns from 51.14 ns to 51.64 ns, into Phi1's edge, and found no solution after it |
| E6 | E5's tt sample 59 with 10 pF on IBIAS, reltol 1e-3, 0.25 ns steps, trtol 7, trapezoidal integration; the nine decks with reltol 1e-3 and with 0.25 ns steps | -0.0399%, -0.0393%, -0.0406%, -0.0780%, +0.0065%; 8 of the 9 decks gave a figure with each of the last two |
| E7 | E5's nine decks and the four nominal decks with a breakpoint 0.1 ns before each edge of the corner (37 to 50 breakpoints) | every deck gave a figure: nominal -0.0101%, -0.0136%, -0.1281%, -0.0003%; tt sample 59 -0.0404%; 16 to 27 CPU-s, 1508 to 1826 time points |
| E8 | E7 as committed (benches/gain.sp with build/gain_edges.inc from `make edges`), 400 runs | every run gave a figure: worst -0.2895% at slow_hot, sample 4 (mean -0.1332%, sigma 0.0549%); -0.1569% at tt (mean -0.0147%), -0.1661% at slow_cold (mean -0.0168%) and -0.1425% at fast_cold (mean -0.0042%), all at sample 4, sigma 0.052 to 0.054%; 830 s on 8 workers with nothing else on the machine, about 16.6 s of a worker a run |
| E9 | E8, nominal | -0.0100% (tt), -0.0114% (slow_cold), -0.1269% (slow_hot), -0.0003% (fast_cold) |
| E10 | the README's `make edges` and `signoff sim signoff/napel.toml gain --corner slow_hot --samples 0` in a fresh clone of 4406533 with an empty HOME | -0.1269%, as E9; the first try stopped in `make layout` while another clone drew the core (doc/failures/layout-pcell-temporary-clash.md), and the second passed |

The figures of one sample on the two benches are not comparable: the kit draws each device's mismatch with agauss as ngspice expands the device's subcircuit, from one seeded sequence, so without the phase path's devices a seed gives the core's devices other values. E3 and E8 therefore compare the distributions: at slow_hot their means are within 0.0015% and their sigmas within 0.0016% of R10's; the phase path's own mismatch, which the replay leaves out, shows in neither. trtol 7 and trapezoidal integration moved tt sample 59 by 0.04%, so the bench keeps gear and trtol 1.
