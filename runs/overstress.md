# Gate overstress and comparator common-mode runs

All figures are from the schematic. Each CPU time is the user time of one ngspice run on one thread, from `signoff sim`, on an 8-core machine that was shared with other runs. "Before" is commit 0159187; "after" is the design as committed with this file. A `vgs_max_v` is the largest gate-source voltage of any hv device that the bench probes, either diffusion counting as the source; the limit aimed at is VDDA + 0.1 V, 3.7 V at fast_cold.

## Comparator bench

`signoff sim signoff/napel.toml comparator --corner CORNER --samples 0` runs the nominal sample at the corner's own supply, so fast_cold runs at VDDA 3.6 V. The bench now clocks the sub-ADC pair and the flash through their own strobe blocks, finds every threshold at signal common modes of 1.5, 1.48 and 1.52 V, and prints the worst of the three as `threshold_error_mv`.

| Run | Design and bench | Corner | threshold_error_mv | decision_ns | vgs_max_v | Largest from | CPU time |
|---|---|---|---|---|---|---|---|
| C1 | before, bench at VCM only, clock from two hv inverters | fast_cold | -4.5 to 4.5 | 0.437 | 3.860 | latch node setn | 12 s |
| C2 | before, bench with the strobes and three common modes, phase net 20 fF | fast_cold | -19 to 19 | 0.452 | 3.871 | latch node setn | 31 s |
| C3 | after | fast_cold | -19 to 19 | 0.456 | 3.691 | latch node setn | 31 s |
| C4 | after | tt | -20 to 20 | 0.691 | 3.384 | latch node resetn | 27 s |
| C5 | after | slow_hot | -23 to 23 | 1.177 | 2.770 | latch node setn | 20 s |
| C6 | after, `--samples 100 -j 2`, VDDA 2.7 V, -40 C | slow_cold | -48 to 47 over 100 samples | 0.818 to 0.837 | 2.773 to 2.789 | | 2505 s for 100 runs, 1271 s on the clock |

Over 100 mismatch samples at slow_cold the worst threshold error over the three common modes is 48 mV, inside the threshold row's 60 mV (run C6). At VCM alone the whole sign-off of commit f0a22b0 gave 31.5 mV.

Without mismatch the thresholds move nearly in proportion to the signal common mode. At slow_hot the flash's ±250 mV thresholds sit at ±253.5 mV at VCM, ±273 mV at VCM - 20 mV and ±234.5 mV at VCM + 20 mV, and the sub-ADC's ±125 mV thresholds at ±126.5, ±136 and ±118.5 mV (run C5). Without mismatch the worst error over the common modes is 19 to 23 mV, against 4.5 mV at VCM alone (run C1). The threshold at 0 does not move.

Each run takes about 2.5 times as long as before, since it reads 21 strobes in place of 10 and runs the strobe blocks. At 300 runs in a sign-off this adds about 95 CPU-minutes.

## Phases bench

`signoff sim signoff/napel.toml phases --corner CORNER`. From run P6 on, the bench takes each hv gate of the up-shifters against its drain as well as against the rails. Runs P3 to P7 have the up-shifter of commit d528dcc, with 0.5 um keepers; runs P8 to P10 have the design as committed with this file, whose keepers are 0.8 um and whose node a drive has a 0.5 um pull-up.

| Run | Design | Corner | gap_12_ns | gap_21_ns | clk_to_phi1_ns | decode_ns | decode_off_ns | edge_max_ns | power_mw | vgs_max_v | CPU time |
|---|---|---|---|---|---|---|---|---|---|---|---|
| P1 | before | fast_cold | 0.658 | 0.635 | 1.042 | 0.552 | 0.957 | 0.345 | 2.147 | 3.828 | 98 s |
| P2 | before | slow_hot | 1.466 | 1.406 | 2.576 | 1.657 | 2.542 | 0.895 | 1.341 | 2.876 | 98 s |
| P3 | d528dcc | fast_cold | 0.644 | 0.631 | 1.053 | 0.578 | 0.938 | 0.345 | 2.150 | 3.698 | 133 s |
| P4 | d528dcc | tt | 0.969 | 0.948 | 1.589 | 0.964 | 1.453 | 0.533 | 1.907 | 3.407 | 151 s |
| P5 | d528dcc | slow_hot | 1.439 | 1.406 | 2.617 | 1.705 | 2.485 | 0.895 | 1.342 | 2.803 | 103 s |
| P6 | d528dcc, gates also against drains | fast_cold | 0.644 | 0.631 | 1.053 | 0.578 | 0.938 | 0.345 | 2.150 | 3.710 | 96 s |
| P7 | as P6 | tt | 0.969 | 0.948 | 1.589 | 0.964 | 1.453 | 0.533 | 1.907 | 3.407 | 88 s |
| P8 | after | fast_cold | 0.642 | 0.628 | 1.079 | 0.578 | 0.938 | 0.345 | 2.153 | 3.699 | 106 s |
| P9 | after | tt | 0.970 | 0.949 | 1.628 | 0.964 | 1.453 | 0.533 | 1.910 | 3.398 | 94 s |
| P10 | after | slow_hot | 1.445 | 1.412 | 2.681 | 1.705 | 2.485 | 0.895 | 1.343 | 2.798 | 93 s |
| K1 | d528dcc with keepers 1.2 um, not kept | fast_cold | 0.599 | 0.585 | 1.112 | 0.578 | 0.938 | 0.345 | 2.158 | 3.691 | 121 s |
| K2 | as K1 | tt | 0.903 | 0.882 | 1.680 | 0.965 | 1.453 | 0.533 | 1.913 | 3.388 | 103 s |
| K3 | as K1 | slow_hot | 1.336 | 1.303 | 2.770 | 1.705 | 2.485 | 0.895 | 1.346 | 2.788 | 101 s |

The gaps stay above the 0.5 ns that fast_cold needs, and at tt they are 0.97 and 0.95 ns against 1.0 ns nominal (run P9). The before design was not run at tt here; doc/failures/phase_generator-gap-skew.md gives 1.01 and 0.95 ns for it. The up-shifters delay the clock by up to 0.1 ns more than before (clk_to_phi1_ns), and the decode at slow_hot takes 0.05 ns longer.

With 0.5 um keepers the largest figure against the rails came from node a of the Phi2 up-shifter, 0.097 V above VDDA, in a design run with the same circuits as run P3, and the DAC up-shifters' nodes stayed within 0.08 V of the rails. Taken against the drains as well, it was 3.71 V, across the pull-up and keeper of the Phi1D and Phi2D up-shifters while their node a was kicked above VDDA and node b sat slightly below ground (run P6). Keepers of 1.2 um (K1 to K3) brought it to 3.69 V, but cost 0.05 to 0.1 ns of every gap and grew the sampling bench's stage-2 shortfall at slow_hot to 4.7 mV (run S3). Keepers of 0.8 um with a 0.5 um pull-up on node a's drive give 3.699 V at fast_cold, within VDDA + 0.1 V by 1 mV, with the gaps of the 0.5 um keepers (run P8).

## Sampling bench

`signoff sim signoff/napel.toml sampling --corner CORNER`. Runs S1 to S3 have the up-shifter of commit d528dcc (S3 with 1.2 um keepers), and runs S4 and S5 the design as committed with this file. Runs 11 and 14 in runs/sampling.md are the same bench before.

| Run | Corner | aperture_delay_ns | sample_lead_ns | stage2_shortfall_mv | strobe_after_open_ns | strobe_before_release_ns | decision_ns | CPU time |
|---|---|---|---|---|---|---|---|---|
| S1 | fast_cold | 0.092 | 0.219 | -0.81 | 0.257 | 0.317 | 1.027 | 170 s |
| S2 | slow_hot | 0.396 | 1.244 | -2.17 | 0.529 | 0.619 | 2.848 | 158 s |
| S3 | slow_hot, keepers 1.2 um, not kept | 0.396 | 1.334 | -4.67 | 0.531 | 0.619 | 2.860 | 149 s |
| S4 | slow_hot | 0.396 | 1.291 | -2.89 | 0.531 | 0.618 | 2.849 | 122 s |
| S5 | fast_cold | 0.092 | 0.219 | -0.51 | 0.258 | 0.315 | 1.027 | 145 s |

Stage 2's shortfall at slow_hot is 2.89 mV (run S4) against 0.72 mV before, beyond the 0.7 to 2.3 mV that the four corners showed before (runs 11 to 14 in runs/sampling.md). It follows the up-shifter's timing (2.17 mV with 0.5 um keepers, 4.67 mV with 1.2 um), and its cause was not looked into.

The weaker strobe pull-up makes the strobe rise about 0.1 to 0.2 ns later. It now rises 0.26 to 0.53 ns after both top-plate devices are off, and 0.32 to 0.62 ns before the odd stage's hold ends, where it was 0.43 to 0.86 ns (runs S4 and S5). The decision from the strobe to a DAC line takes 2.849 ns at slow_hot against 2.705 ns before, inside its 3 ns budget.

## Design runs

Plain ngspice on copies of the benches' decks at fast_cold, with every probed node printed, in /work/scratch (not kept). Each row changes the row before it unless it says otherwise.

| Bench | Change | vgs_max_v | Limited by | CPU time |
|---|---|---|---|---|
| comparator, clock from two hv inverters | latch node equalizer 1 um | 3.696 | NOR outputs, clock rise into the latch nodes | 11 s |
| comparator, strobes | before | 3.871 | winning latch node at reset | 28 s |
| comparator, strobes | equalizer 1 um | 3.902 | clock rise through the equalizer's and reset switches' overlap | 33 s |
| comparator, strobes | equalizer 1 um, strobe output 3/1 um | 3.710 | clock rise | 29 s |
| comparator, strobes, phase net 130 fF | equalizer 0.5 um | 3.699 | NOR output at a repeated decision | 32 s |
| comparator, strobes, phase net 130 fF | rising-edge pull-ups 1 um | 3.693 | clock rise | 30 s |
| comparator, strobes, phase net 130 fF | strobe output N 4 um again, for the reset at slow_hot | 3.691 | clock rise | 38 s |
| phases | complement inverter 0.3/3 um in the up-shifter | 3.828 | DAC up-shifter node a below ground | 136 s |
| phases | node a driven through two inverters, the second 0.3/3 um | 3.757 | up-shifter node b below ground | 151 s |
| phases | complement pull-down 0.3/0.5 um, node a's pull-up 1.12 um | 3.729 | up-shifter node a below ground | 175 s |
| phases | node a's pull-down 0.3/0.4 um, complement pull-up 2 um, node a's pull-up 0.8 um, complement pull-down 0.3/0.7 um, then 1.6 um | 3.709 | node b above VDDA | 152 s |
| phases | complement pull-up 1 um, node a's pull-up 0.6 um, node a's pull-down 0.3/0.5 um | 3.699 | node b above VDDA; the decode took 1.96 ns at slow_hot | 118 s |
| phases | DAC up-shifter's pull-ups doubled to 2 and 1.2 um | 3.700 | node b above VDDA | 141 s |
| phases | up-shifter complement pull-up 0.8 um, node a's pull-down 0.3/0.6 um | 3.698 | node b above VDDA | 107 s |
| phases, gates also against drains | as the row before (the committed design) | 3.710 | pull-up and keeper, node a above VDDA against node b below ground | 168 s |
| phases, gates also against drains | node a's pull-up 0.45 um | 3.710 | node b above VDDA | 129 s |
| phases, gates also against drains | node a's pull-up 0.45 um, complement pull-up 0.6 um, node a's pull-down 0.3/0.7 um | 3.715 | node b above VDDA | 126 s |
| phases, gates also against drains | committed design without keepers | 3.729 | pull-up, node a against node b | 159 s |
| phases, gates also against drains | committed design, keepers 0.8 um | 3.701 | pull-up and keeper, node a against node b | 108 s |
| phases, gates also against drains | committed design, keepers 1.2 um | 3.691 | pull-up and keeper, node a against node b | 109 s |
| phases, gates also against drains | committed design of d528dcc, keepers 0.9 um | 3.698 | pull-up and keeper, node a against node b; gaps 0.618 and 0.604 ns | 113 s |
| phases, gates also against drains | keepers 0.8 um, node a's pull-up 0.5 um (committed) | 3.699 | node b above VDDA; gaps 0.642 and 0.628 ns | 111 s |

## Rated lengths and VDDA track gates

Every latch pull-down of the shifters now has the kit's rated length (runs/hv_lengths.md), each stage's tracking lines come from a VDDA track gate on the shared Phi1D or Phi2D, and the phase nets carry their counted loads (runs/phase_loads.md) in place of 1 pF. `signoff sim signoff/napel.toml phases --corner CORNER` and `signoff sim signoff/napel.toml comparator --corner CORNER --samples 0`; "slow_cold 3.6 V" is `--corner slow_cold --at vdd=3.6` (ss, -40 C, VDDA 3.6 V, VDDD 1.08 V). All figures are from the schematic. The CPU time is user plus system time of the `signoff sim` command, on a machine shared with other runs.

Runs D1 to D4 are design steps, not kept. Runs P11 to P14 have commit 95dc90e, and P15 to P17 commit ab714f7, whose DAC up-shifter input inverters have longer pull-downs.

| Run | Design | Corner | gap_12_ns | gap_21_ns | track_after_top_ns | clk_to_phi1_ns | decode_ns | decode_off_ns | edge_max_ns | power_mw | vgs_max_v | CPU time |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D1 | old up-shifters, pass-gate track gates, counted loads | tt | 0.810 | 0.834 | | 1.455 | 0.965 | 1.453 | 0.578 | 0.832 | 4.576 | not timed |
| D2 | as D1 | fast_cold | 0.542 | 0.556 | | 0.966 | 0.578 | 0.938 | 0.367 | 1.020 | 5.028 | not timed |
| D3 | rated lengths, output chains for the counted loads, gate-driven track gates | fast_cold | 0.642 | 0.631 | | 1.005 | 0.518 | 0.859 | 0.593 | 0.702 | 3.746 | not timed |
| D4 | D3 with the MIM capacitors against the pull-downs' overlap | fast_cold | 0.625 | 0.615 | 0.439 | 1.068 | 0.562 | 0.922 | 0.593 | 0.710 | 3.725 | 137 s |
| P11 | 95dc90e | tt | 0.983 | 0.966 | 0.658 | 1.668 | 0.957 | 1.467 | 1.326 | 0.573 | 3.379 | 107 s |
| P12 | 95dc90e | fast_cold | 0.647 | 0.635 | 0.458 | 1.068 | 0.561 | 0.922 | 0.819 | 0.663 | 3.688 | 122 s |
| P13 | 95dc90e | slow_hot | 1.442 | 1.417 | 0.899 | 2.786 | 1.638 | 2.508 | 2.319 | 0.391 | 2.771 | 107 s |
| P14 | 95dc90e | slow_cold 3.6 V | 1.176 | 1.146 | 0.537 | 2.985 | 2.700 | 2.995 | 1.480 | 0.806 | 3.726 | 132 s |
| P15 | ab714f7 | slow_cold 3.6 V | 1.176 | 1.146 | 0.537 | 2.985 | 2.676 | 2.971 | 1.480 | 0.806 | 3.669 | 111 s |
| P16 | ab714f7 | fast_cold | 0.647 | 0.635 | 0.458 | 1.068 | 0.570 | 1.016 | 0.819 | 0.663 | 3.688 | 130 s |

Copies of the deck that print every probed pair found the largest figures here. In D1 and D2 the test enables of the track gates went 1.1 V beyond the rails (doc/failures/track_gate-enable-bootstrap.md). In D3 the up-shifters' latch nodes went 0.13 V above VDDA (doc/failures/up_shifter-rated-length-kick.md). In D4 the track gates' enable lines still moved 0.1 V under the phase edges and a stage-3 tracking line went 0.14 V above VDDA as the NOR's phase PMOS turned off and gave it its channel charge; a 0.5/1 um pull-up and 4 um pull-downs in the static up-shifter and a 3 um phase PMOS in the NOR brought it to 3.688 V (P12). In P14 node b of the DAC up-shifters went 0.13 V below ground; a 0.3/1.2 um pull-down in the input inverter and a 0.3/0.9 um one in node a's drive keep each latch pull-down on while the other node falls, and P15 gives 3.669 V.

The gaps stay above the 0.5 ns that fast_cold needs (P16), and at tt they are 0.98 and 0.97 ns. Each stage's tracking line falls 0.46 to 0.90 ns after the top-plate phase (track_after_top_ns), so the bottom plates open after the top plates at every corner run. It falls before the shared delayed phase, by 0.19 to 0.28 ns at fast_cold and 0.46 to 0.68 ns at slow_hot in a deck of one up-shifter and the track gates of stages 1 and 3 (not kept), since the NOR follows the up-shifter's complement, which leads the true phase. The slowest edge of the phase and tracking nets (edge_max_ns, 2.3 ns at slow_hot) is the rise of a tracking line through the NOR's two PMOS in series, which starts the 45 ns of tracking; the phase nets themselves have 0.2 to 0.3 ns edges at fast_cold.

The clock power, from the phases bench's VDDA and VDDD branches that feed only the phase generator, its six up-shifters, the six track gates and their enable shifters, is 0.573 mW at tt (P11), against 2.78 mW with 1 pF loads, the twelve tracking up-shifters and the VDDD track gates before, and the plan's 0.7 mW.

| Run | Design | Corner | threshold_error_mv | decision_ns | vgs_max_v | Largest from | CPU time |
|---|---|---|---|---|---|---|---|
| C7 | 95dc90e | fast_cold | 0.5 to 19 | 0.462 | 3.690 | latch node setn of comparator 1 | 13 s |
| C8 | 95dc90e | slow_cold 3.6 V | 0.5 to 20 | 0.615 | 3.722 | buffer node reset of comparator 3 | 12 s |
| C9 | d97e6ed | slow_cold 3.6 V | 0.5 to 20 | 0.627 | 3.687 | | 13 s |
| C10 | d97e6ed | fast_cold | 0.5 to 19 | 0.480 | 3.690 | | 15 s |
| C11 | d97e6ed | slow_hot | 0.5 to 23 | 1.209 | 2.770 | | 12 s |

The comparator bench itself is unchanged, and its blocks are the comparator, the strobe, the down-shifter and the ladder. At slow_cold 3.6 V its largest figure, 3.722 V, was the buffer node reset, which the rising-edge pull-up xm26 lifted above VDDA through its channel as the output followed it (doc/failures/comparator-buffer-bootstrap.md). With the followers at 0.7 um in place of 1 um (commit d97e6ed) both corners are within VDDA + 0.1 V, and the decision at slow_hot takes 0.03 ns longer.

## Strobe inner node

With the phase nets at their counted loads the phase rises in about 0.3 ns, and its edge, through the strobe's first inverter and the second inverter's gate-drain overlap, pulled the strobe's inner node about 0.10 V below ground (doc/failures/strobe-inner-undershoot.md). Runs S1 to S6 are plain ngspice on copies of the comparator bench's deck at fast_cold (VDDA 3.6 V, nominal sample) that `signoff sim signoff/napel.toml comparator --corner fast_cold --samples 0` wrote at commit c056ee4, with only the strobe changed. Runs S7 to S13 are `signoff sim` at commit 071dc14, which has the S5 strobe; "3.6 V" is `--at vdd=3.6` and "2.7 V" `--at vdd=2.7`. All figures are from the schematic, and each CPU time is that of one run on a machine that carried 10 to 14 other ngspice runs.

| Run | Strobe | Bench and corner | vgs_max_v | Largest from | Other figures | CPU time |
|---|---|---|---|---|---|---|
| S1 | as committed before | comparator, fast_cold | 3.706 | inner node of the sub-ADC strobe | decision_ns 0.477 | about 14 s |
| S2 | 10 fF wire element on the inner node | comparator, fast_cold | 3.699 | inner node of the sub-ADC strobe | decision_ns 0.476 | about 14 s |
| S3 | 20 fF wire element on the inner node | comparator, fast_cold | 3.692 | inner node of the flash strobe | decision_ns 0.477 | about 14 s |
| S4 | first NMOS 3 um | comparator, fast_cold | 3.695 | inner node of the sub-ADC strobe | decision_ns 0.476 | about 14 s |
| S5 | first NMOS 3 um, 2.5 x 2.5 um MIM on the inner node | comparator, fast_cold | 3.691 | latch node setn of comparator 0 | decision_ns 0.477 | about 14 s |
| S6 | 3.6 x 3.6 um MIM on the inner node | comparator, fast_cold | 3.691 | inner node of the sub-ADC strobe | decision_ns 0.477 | about 14 s |
| S7 | S5 | comparator, fast_cold | 3.691 | | threshold_error_mv 0.5 to 19, decision_ns 0.478 | 15 s |
| S8 | S5 | comparator, fast_cold 2.7 V | 2.783 | | threshold_error_mv 0.5 to 26, decision_ns 0.624 | not timed |
| S9 | S5 | comparator, slow_cold 3.6 V | 3.687 | | threshold_error_mv 0.5 to 20, decision_ns 0.631 | 16 s |
| S10 | S5 | comparator, tt | 3.384 | | threshold_error_mv 0.5 to 20, decision_ns 0.718 | 13 s |
| S11 | S5 | comparator, slow_hot | 2.772 | | threshold_error_mv 0.5 to 23, decision_ns 1.214 | 11 s |
| S12 | S5 | sampling, slow_hot | | | aperture_delay_ns 0.394, sample_lead_ns 0.906, strobe 0.643 ns after the top plate opens and 0.594 ns before the hold ends, decision_ns 2.733 | 172 s |
| S13 | S5 | sampling, fast_cold | | | aperture_delay_ns 0.093, sample_lead_ns 0.090, strobe 0.290 and 0.296 ns, decision_ns 1.007 | 183 s |

The narrower first NMOS moves the strobe's edges by a few tens of picoseconds: the decision from the strobe to a DAC line at slow_hot takes 2.733 ns, inside its 3 ns budget.

With the strobe of S5 in place, Phi1 and Phi2 carry 11 fF and 8 fF less gate (runs/phase_loads.md), and the benches' loads follow (commit bafac59). The phases bench there, from `signoff sim signoff/napel.toml phases`, and the comparator bench (`--samples 0`), on a machine with six to ten other runs:

| Run | Bench | Corner | gap_12_ns | gap_21_ns | track_after_top_ns | decode_ns | decode_off_ns | edge_max_ns | power_mw | vgs_max_v | CPU time |
|---|---|---|---|---|---|---|---|---|---|---|---|
| P18 | phases | tt | 0.979 | 0.960 | 0.663 | 0.969 | 1.532 | 1.326 | 0.571 | 3.378 | 158 s |
| P19 | phases | fast_cold | 0.644 | 0.631 | 0.461 | 0.570 | 1.016 | 0.819 | 0.661 | 3.688 | 171 s |
| P20 | phases | slow_hot | 1.435 | 1.406 | 0.906 | 1.650 | 2.543 | 2.319 | 0.389 | 2.771 | 149 s |
| P21 | phases | slow_cold 3.6 V | 1.171 | 1.139 | 0.541 | 2.676 | 2.971 | 1.480 | 0.803 | 3.669 | 161 s |
| C12 | comparator | fast_cold | | | | | | | | 3.691 | 14 s |
| C13 | comparator | slow_cold 3.6 V | | | | | | | | 3.687 | 13 s |

Every figure of vgs_max_v is within VDDA + 0.1 V, at fast_cold and at the 3.6 V slow_cold crossing.

## Flash pairs at L 1.2u

With the flash's outer comparators at L 1.2u (commit faa347f, runs/sampled.md, section "Flash comparators at L 1.2u"), the comparator bench with `--samples 0`, on a machine that carried a whole sign-off:

| Run | Corner | threshold_error_mv | decision_ns | vgs_max_v | CPU time |
|---|---|---|---|---|---|
| C14 | fast_cold | 0.5 to 16 | 0.559 | 3.691 | not timed |
| C15 | slow_cold 3.6 V | 0.5 to 16 | 0.729 | 3.687 | not timed |
| C16 | slow_hot | 0.5 to 19 | none: 8 of 10 edges | 2.772 | not timed |

At slow_hot the -Vref/2 and +Vref/2 comparators each kept their held decision at one of the two decision strobes, 3.9 mV past the threshold, so the bench printed no decision time. The same deck with 7.8 mV of overdrive timed all ten edges, the two flash comparators at 1.23 to 1.33 ns, and with ideal sources on tap2 and tap6 the two edges were still missed, so the memory is the comparators' own and not the taps' kickback. It lies between 3.4 mV (the overdrive less the bisection's 0.5 mV) and 7.8 mV. It comes from the bench's 2 ns reset, against about 50 ns between strobes in the converter. With 8 mismatch samples at slow_hot (VDDA 2.7 V, 85 C), 8 of 8 runs missed edges at L 1.2u, 3 of 8 at L 1.0u and 2 of 8 with the L 0.6u pairs of commit 39a6073 (comparators 3 and 4). The threshold at L 1.0u reached 50 mV in samples 0 to 21 at fast_cold, against 46 mV at 1.2u, so the flash keeps 1.2u. At the flash's input one LSB of the converter is 250 mV, so a memory of a few mV there moves no code.


## Aligned up-shifter outputs

The phase up-shifter now drives its complement from node a through a 1.2/3 um inverter and the output stage, in place of node b's three inverters (doc/failures/up_shifter-complement-lead.md). `signoff sim signoff/napel.toml phases --corner CORNER`, on the schematic, on a machine that carried other runs; "slow_cold 3.6 V" is `--corner slow_cold --at vdd=3.6`. Runs P22 to P25 are the circuits of commit 51cf8be. The CPU times were not taken.

| Run | Design | Corner | gap_12_ns | gap_21_ns | track_after_top_ns | clk_to_phi1_ns | decode_ns | decode_off_ns | edge_max_ns | power_mw | vgs_max_v |
|---|---|---|---|---|---|---|---|---|---|---|---|
| P22 | 51cf8be | fast_cold | 0.644 | 0.631 | 0.461 | 1.064 | 0.570 | 1.016 | 0.819 | 0.661 | 3.688 |
| P23 | 51cf8be | tt | 0.979 | 0.960 | 0.662 | 1.662 | 0.969 | 1.532 | 1.325 | 0.571 | 3.378 |
| P24 | 51cf8be | slow_hot | 1.435 | 1.406 | 0.906 | 2.776 | 1.650 | 2.543 | 2.319 | 0.389 | 2.771 |
| P25 | 51cf8be | slow_cold 3.6 V | 1.171 | 1.139 | 0.541 | 2.979 | 2.676 | 2.971 | 1.480 | 0.803 | 3.669 |
| P26 | aligned complement, non-overlap pairs L 1.3 um | fast_cold | 0.282 | 0.369 | 0.821 | 1.190 | 0.570 | 1.016 | 0.820 | 0.669 | 3.688 |
| P27 | as P26 | tt | 0.480 | 0.619 | 1.210 | 1.823 | 0.969 | 1.532 | 1.326 | 0.575 | 3.377 |
| P28 | as P26 | slow_hot | 0.636 | 0.880 | 1.843 | 3.015 | 1.651 | 2.544 | 2.320 | 0.388 | 2.771 |
| P29 | aligned complement, L 1.5 um | fast_cold | 0.454 | 0.542 | 0.820 | 1.190 | 0.570 | 1.016 | 0.820 | 0.669 | 3.688 |
| P30 | as P29 | tt | 0.736 | 0.875 | 1.210 | 1.823 | 0.969 | 1.532 | 1.326 | 0.576 | 3.377 |
| P31 | as P29 | slow_hot | 1.022 | 1.266 | 1.843 | 3.015 | 1.650 | 2.544 | 2.320 | 0.388 | 2.771 |
| P32 | aligned complement, L 1.9 um | fast_cold | 0.847 | 0.933 | 0.820 | 1.190 | 0.571 | 1.016 | 0.820 | 0.670 | 3.688 |
| P33 | as P32 | tt | 1.313 | 1.452 | 1.210 | 1.823 | 0.970 | 1.532 | 1.326 | 0.576 | 3.377 |
| P34 | as P32 | slow_hot | 1.888 | 2.132 | 1.843 | 3.015 | 1.651 | 2.544 | 2.320 | 0.388 | 2.771 |
| P35 | aligned complement, L 1.7 um (committed) | fast_cold | 0.642 | 0.729 | 0.820 | 1.190 | 0.571 | 1.016 | 0.820 | 0.670 | 3.688 |
| P36 | as P35 | tt | 1.014 | 1.153 | 1.210 | 1.823 | 0.969 | 1.532 | 1.326 | 0.576 | 3.377 |
| P37 | as P35 | slow_hot | 1.439 | 1.684 | 1.843 | 3.015 | 1.651 | 2.544 | 2.320 | 0.388 | 2.771 |
| P38 | as P35 | slow_cold | 1.325 | 1.508 | 1.404 | 2.483 | 1.778 | 2.411 | 1.843 | 0.385 | 2.763 |
| P39 | as P35 | slow_cold 3.6 V | 1.990 | 2.024 | 1.344 | 2.814 | 2.676 | 2.971 | 1.481 | 0.852 | 3.666 |

With the complement aligned, the shortest gap is from a stage's tracking complement (trackb, which the NAND raises a gate after its delayed phase falls) to the next phase's complement, which no longer falls late: 0.28 ns at fast_cold with the pairs of L 1.3 um (P26). L 1.7 um restores 0.64 ns at fast_cold and 1.01 ns at tt (P35, P36). Each tracking line now falls 0.82 to 1.84 ns after its top-plate phase, a gate after the delayed phase, where it fell up to 0.68 ns before the delayed phase with the leading complement. The DAC path's figures and the largest gate voltage do not move, and the clock power rises by 0.005 mW at tt. The phase nets' loads are unchanged (runs/phase_loads.md).
