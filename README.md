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

The front core pair is drawn (doc/core.md), but signoff/napel.toml still simulates its schematic, and no model exists yet, so every figure below is from the schematic. The figures come from the whole sign-off of commit f0a22b0 on a clean clone ("CI f0a22b0"), which took 2985 s on 8 cores, unless the row names another run. A figure is the worst over the corners and, where the row takes them, over its 100 mismatch samples.

| Row | Limit | Figure | Status | Run |
|---|---|---|---|---|
| conversion_typical | 1.5 LSB | 1 LSB over 64 conversions (+1 and -1 at +-0.359 V, every other code as ideal) | met | CI f0a22b0, tt |
| conversion | 1.5 LSB, extracted core | 1 LSB at every corner on the schematic; the core is not drawn yet | open | CI f0a22b0 |
| power | 10 mW at tt | 1.86 mW (logic not included, since it runs in Icarus) | met | CI f0a22b0 |
| settling | 0.1% FS, extracted | 0.0144% at fast_cold; 0.0016 to 0.0129% elsewhere; the core is not drawn yet | open | runs/neutralization.md, runs 11 to 14 |
| crosstalk | 0.05% FS, extracted | 0.0145% at slow_hot; 0.0027 to 0.0133% elsewhere; the core is not drawn yet | open | runs/neutralization.md, runs 7 to 10 |
| gain_error | 0.4%, 100 samples | 0.239% over 100 samples at slow_cold and 0.233% at fast_cold, whose samples were run; nominal 0.075 to 0.087% at every corner | met | runs/neutralization.md, runs 15 to 18, 23 and 24 |
| stability | 55 deg | 82.0 deg (common-mode loop at slow_cold) | met | runs/neutralization.md, runs 19 to 22 |
| threshold | 60 mV, 100 samples | 31.5 mV | met | CI f0a22b0 |
| sndr, agreement | 44 dB, 1 LSB | model not built | open | |
| test_mode, logic, flow | | not built | open | |

Each OTA has cross-coupled neutralization capacitors that cancel the input devices' gate-drain overlap to the shared cascode nodes. Before them, that overlap carried about 0.1% of the sharing stage's residue into each hold, which missed the crosstalk row at every corner and the settling row at fast_cold (doc/failures/ota-cascode-coupling.md). The converter rows are from CI f0a22b0, before the capacitors; with them, only a 16-conversion record at tt has been run (1 LSB, runs/converter.md, run 8).

The converter meets its row because of three repairs. Each sub-ADC and the flash is now clocked by a strobe that rises only after the top plates of the stage sampling the same node are open (doc/failures/comparator-latch-edge.md). The OTA's common-mode feedback has a refresh set for each phase and holds the outputs within about 5 mV of VCM (doc/failures/ota-common-mode.md). Stage 1's reset switches are wider, and the bench takes the ideal quantizer's input where stage 1's charge is actually frozen, found from the summing node, and prints the tracking lag as `aperture_delay_ns`, 0.09 to 0.40 ns (doc/failures/sampling-instant.md). A power-up path in the ladder brings the taps and VCM within 1 mV by 0.9 us after the supply ramp at every corner (startup bench, runs/startup.md).

One 64-conversion converter run took 2343 to 2668 CPU-s at one corner in CI f0a22b0 (2502 CPU-s at tt), and those four runs set the length of the whole sign-off. `signoff run` runs only the benches that a row uses, so the startup, phases and sampling benches are not run in CI. Run them with `signoff sim signoff/napel.toml BENCH --corner CORNER`, and find their last figures under runs/.

Rows that are not met, and parts that are not built, are listed with their reasons in signoff/pending, which CI prints.

## Setting up and running

You need the tools of this machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, KLayout, Magic and netgen, Python 3 with NumPy, pytest and gdstk, and the sign-off command `signoff`. `signoff` is required: it runs every bench at every corner and judges each figure against the specification's locked rows. Only a run whose last line reads SIGNOFF PASS is signed off.

Convert a 1 MHz sine on transistors at the typical corner:

```
make sine
```

Run the tests (the logic bench in Icarus and the measurement code's tests):

```
make test
```

Draw the front core pair (needs gdstk and KLayout with the kit), then check it:

```
make layout
signoff run signoff/core.toml --only drc,lvs
```

`make check` runs the whole sign-off, as CI does with `.ci/run`.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | One SPICE subcircuit a block; circuits/napel.spice is the top |
| benches/ | ngspice decks and the converter bench script |
| layout/ | The layout script of the front core pair and its picture script |
| rtl/ | Correction and test-mode logic in SystemVerilog |
| measure/ | Python measurement code (ideal quantizer, SNDR, gain) |
| scripts/ | Generators, such as the gm/ID and delay tables |
| tables/ | Generated sizing tables (`make tables`) |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| runs/ | Recorded runs and their CPU times |
| doc/ | Design review and failure notes |
| tests/ | Tests, their cases and planted faults |
