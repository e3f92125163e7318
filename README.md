# Napel

Napel is an 8-bit, 10 MS/s pipelined ADC hard macro for a general-purpose microcontroller on IHP SG13G2. Six 1.5-bit MDAC stages and a 2-bit flash convert a 1.0 V differential input. The stages share three OTAs in pairs (1 and 2, 3 and 4, 5 and 6). Each OTA is a telescopic cascode with two NMOS input pairs, and each pair has its own switch in series with the shared tail, so the pair of the stage that samples is switched off and reset to common mode while the other stage amplifies. The first MDAC samples the input directly. StrongARM comparators resolve each stage, down-shifters bring their codes into the 1.2 V logic, and SystemVerilog logic aligns the codes and applies redundant-signed-digit correction.

```
 INP/INN ─► [MDAC1]─►[MDAC2]─►[MDAC3]─►[MDAC4]─►[MDAC5]─►[MDAC6]─►[flash 2b]
             └─OTA1─┘          └─OTA2─┘          └─OTA3─┘
             sub-ADC 1 ...                        sub-ADC 6        3 comparators
                 │ down-shifters (VDDA → VDDD)        │                 │
                 ▼                                    ▼                 ▼
            [logic: alignment, RSD correction, test mode] ─► DOUT[7:0], RAW[13:0]
 CLK ─► [phase generator, 1.2 V] ─► up-shifters ─► every switch (VDDA)
 IBIAS ─► [bias network] ─► OTA tails and cascodes
 VREFP/VREFN ─► [reference ladder, decoupling] ─► VCM, comparator thresholds
```

## Results

The front core pair (OTA1 with the networks of stages 1 and 2, and their test-tap switches) is drawn, and both sign-off configurations simulate it from its extracted layout (doc/core.md). Every other analog block is simulated from its schematic. The real-number model (doc/model.md) takes its parameters from block decks that its bench runs at each corner. The logic (doc/logic.md) has its own bench around the model and goes through the stock OpenROAD flow. doc/datasheet.rst is the user's guide. Each figure names the run that made it; runs/ holds them. A figure is the worst over the corners and, where the row takes them, over its 100 mismatch samples.

| Row | Limit | Figure | Netlist | Status | Run |
|---|---|---|---|---|---|
| conversion_typical, conversion | 1.5 LSB | 1 LSB at every corner over 64 conversions, against an ideal quantizer at each record's fitted sampling instant | extracted core | met | CI 8b09782 |
| test_mode | 1 LSB | 1 LSB at every corner | extracted core and schematic | met, at the limit | CI 8b09782 |
| power | 10 mW at tt | 1.76 mW over 64 conversions, 0.52 mW of it in the phase generator and shifters; the logic 0.22 to 0.33 mW in the flow's report | extracted core; routed logic | met | CI 8b09782; runs/flow.md, run 11 |
| settling | 0.1% FS, extracted, 2.7 V | 0.0370% at slow_hot | extracted core | met | CI 8b09782 |
| crosstalk | 0.05% FS, extracted, 2.7 V | 0.0372% at tt | extracted core | met | CI 8b09782 |
| gain_error | 0.4%, 100 samples | 0.290% at slow_hot, sample 4, worst of 400 samples, with the edges that the phase generator and its up-shifters give at each corner | extracted core | met | CI 8b09782 |
| stability | 55 deg | 74.0 deg, OTA3's common-mode loop in phase 1 at slow_cold; twelve loops of the three OTAs | schematic | met | CI 8b09782 |
| startup | 1.0 us | 0.895 us at the worst corner, in the bench's 0.1 us steps, with the references applied no later than the supplies and a 200 ns supply ramp; a slower ramp or later references take longer than 1 us | schematic | met, 105 ns to spare | CI 8b09782 |
| threshold | 60 mV, 100 samples, 2.7 V, -40 C | 47 mV at tt, sample 21, over VCM and VCM +- 20 mV | schematic | met | CI 8b09782 |
| sndr | 44 dB (47 dB stretch) | 48.54 to 48.68 dB at the four corners, 4096 codes of a 4.89 MHz -1 dBFS sine | model from extracted-core decks | met | CI 8b09782 |
| agreement | 1 LSB | 1 LSB at every corner over 64 conversions | model against extracted core | met, at the limit | CI 8b09782 |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | logic and model in Icarus | met | CI 8b09782 |
| flow_slack_slow, flow_slack_fast | 0 ns | 0.2745 ns and 0.1160 ns (hold) | routed logic | met | CI 8b09782 |
| flow_violations | 0 | 3 global density markers (Metal1 to Metal3 at 28 to 32% against 35%) after the kit's filler; 0 routing and 0 antenna | routed logic | open, three attempts recorded | CI 8b09782; runs/flow.md |

Every failure of a row and every part that is still open stands with its reason in signoff/pending, which CI prints. The open items that are not rows are the converter's CPU time and the sign-off's, the logic power against the plan's budget, the extracted core's output common mode, the charge that the stage under test draws from the ladder taps, the extracted settling at slow_hot with the tap switches, the comparator bench's decision time at slow_hot, and the model's OTA noise, which is the plan's estimate and not a .noise figure.

Three planted faults in circuits and layout and one in the logic check that the benches catch a designer's slips: a short NMOS cascode (stability), two swapped capacitor slices in the drawn array (settling on the drawn core), a small stage-1 feedback unit (the model's SNDR, through the gain that its decks measure), and a stage code aligned a conversion late (the logic bench).

`make crossings` runs each block's shortest bench at four corners where process, supply, temperature and passives cross, outside CI; runs/crossings.md has the results.

Every row's figure comes from the last whole clean-clone .ci/run, of 8b09782, on 8 cores with an empty HOME. It took 5318 s (89 minutes) and about 38,900 CPU-s of user time, and ended SIGNOFF OPEN for napel, which is not signed off: its one failing row, flow_violations, stands in signoff/pending. signoff/core.toml ended SIGNOFF PASS. A converter run took 3,115 to 3,350 CPU-s there and a test-mode run 1,978 to 2,252 with its residue decks (runs/cpu_times.md, section "Whole sign-off of 8b09782"). A clean-clone .ci/run of d8ae3e1, the same design, gave the same figures in 4910 s (82 minutes). signoff/pending lists the gap to the plan's 30 minutes and to 20,000 CPU-s as ci-time. `signoff run` runs only the benches that a row uses, so the phases, sampling and gain_path benches are not part of the sign-off; CI runs gain_path's nominal sample at each corner through `make edges` before it. Run them with `signoff sim signoff/napel.toml BENCH --corner CORNER`, and find their last figures under runs/.

## Setting up and running

You need a machine with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`, Yosys and OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (for `make flow`), and the sign-off command `signoff`. `signoff` is required: it runs every bench at every corner and judges each figure against the specification's locked rows. Only a run whose last line reads SIGNOFF PASS is signed off.

Every make target first runs `scripts/setup.sh`. It installs any missing Debian package (ngspice, Icarus Verilog, KLayout, Magic, netgen) when you are root, and puts NumPy, pytest, gdstk and matplotlib into the project's own venv, build/venv. Make puts that venv first on the PATH, so you need no packages in your home folder.

Convert a 1 MHz sine on transistors at the typical corner, with the drawn core extracted:

```
make sine
```

It compiles the logic, draws the core, and converts 8 samples (`make sine CONVERSIONS=64` runs the sign-off's record, `CORNER=slow_cold` another corner). The bench prints its progress as it runs, then the code error, the power and the model's agreement.

Run the tests (the logic bench around the model and the reset test in Icarus, and the measurement code's tests):

```
make test
```

Draw the front core pair (needs gdstk and KLayout with the kit), then check it:

```
make layout
signoff run signoff/core.toml --only drc,lvs
```

Run the logic through the stock OpenROAD flow, with the kit's fill and DRC (about 5 minutes):

```
make flow
```

The sign-off's gain bench replays the edges that the phase generator and its up-shifters give at each sign-off corner. `make edges` records them from the drawn core, and records them again when a circuit or the layout changes (about a minute on four cores):

```
make edges
signoff sim signoff/napel.toml gain --corner slow_hot --samples 0
```

At a VDDA and temperature of no sign-off corner the gain bench prints no figure, and at a corner that shares a sign-off corner's VDDA and temperature but not its process or passives it replays that sign-off corner's edges. Outside the sign-off's corners, run its phase-path form, `gain_path`, as `make crossings` does.

`make check` runs the whole sign-off, as CI does with `.ci/run`. The datasheet's plots come from scripts/plot_*.py and the electrical table from scripts/electrical_table.py, each on a run that it names.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | One SPICE subcircuit a block; circuits/napel.spice is the top |
| benches/ | ngspice decks and the command benches (converter, test mode, model, logic) |
| layout/ | The layout script of the front core pair and its picture script |
| rtl/ | Correction and test-mode logic in SystemVerilog |
| model/ | Real-number model of the analog part and its Icarus harness |
| flow/ | OpenROAD flow script and configuration of the logic |
| measure/ | Python measurement code (ideal quantizer, SNDR, gain) |
| scripts/ | Generators, such as the gm/ID and delay tables |
| tables/ | Generated sizing tables (`make tables`) |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| runs/ | Recorded runs and their CPU times |
| doc/ | Datasheet, design review, block notes and failure notes |
| tests/ | Tests, their cases and planted faults |
