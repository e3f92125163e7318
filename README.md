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

No layout and no model exist yet, so every figure below is from the schematic. The figures come from the sign-off run of commit 82b6b44 on a clean clone (run "CI 82b6b44" below), unless the row names another run. A figure is the worst over the corners and, where the row takes them, over its 100 mismatch samples.

| Row | Limit | Figure | Status | Run |
|---|---|---|---|---|
| conversion_typical | 1.5 LSB | 2 LSB over 8 conversions (errors -1 to +2) | open | converter, tt, 8 conversions |
| conversion | 1.5 LSB, extracted core | not measured in CI | open | converter, every corner |
| power | 10 mW at tt | 1.75 mW (logic not included, since it runs in Icarus) | met | converter, tt, 8 conversions |
| settling | 0.1% FS, extracted | 0.114% at fast_cold; 0.077 to 0.096% elsewhere | open | CI 82b6b44 |
| crosstalk | 0.05% FS, extracted | 0.082 to 0.122% | open | CI 82b6b44 |
| gain_error | 0.4%, 100 samples | 0.47% at fast_cold, 0.41% at tt, 0.33% at slow corners | open | CI 82b6b44 |
| stability | 55 deg | 82.1 deg (pair 2 at fast_cold); DC gain 69.2 to 70.1 dB | met | CI 82b6b44 |
| threshold | 60 mV, 100 samples | 38.5 mV at fast_cold, 37.5 mV at tt, 36.5 mV at slow_cold | met | CI 82b6b44 |
| sndr, agreement | 44 dB, 1 LSB | model not built | open | |
| test_mode, logic, flow | | not built | open | |

In CI 82b6b44 the four converter runs each kept every node of the converter and ran out of memory at about 5.2 us of their 8.5 us record, so that run measured no converter figure. The deck now saves only the vectors that it needs. The power figure and the converter's figures come from an 8-conversion run at tt with that fix ("converter, tt, 8 conversions", `NAPEL_CONVERSIONS=8 make sine`, 1360 CPU-s). The stages resolve as designed, but the flash and the last sub-ADCs misread residues near their thresholds because the OTA output common mode sits below VCM, so codes come out up to 2 LSB off; doc/failures has the details.

One converter run takes about 70 CPU-minutes at one corner, so a whole sign-off takes an estimated 80 to 90 minutes on 8 cores. That estimate comes from the CPU times in runs/; the last whole run was stopped for memory and so was not timed to its end.

Rows that are not met, and parts that are not built, are listed with their reasons in signoff/pending, which CI prints.

## Setting up and running

You need the tools of this machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, Python 3 with NumPy and pytest, and the sign-off command `signoff`. `signoff` is required: it runs every bench at every corner and judges each figure against the specification's locked rows. Only a run whose last line reads SIGNOFF PASS is signed off.

Convert a 1 MHz sine on transistors at the typical corner:

```
make sine
```

Run the tests (the logic bench in Icarus and the measurement code's tests):

```
make test
```

`make check` runs the whole sign-off, as CI does with `.ci/run`.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | One SPICE subcircuit a block; circuits/napel.spice is the top |
| benches/ | ngspice decks and the converter bench script |
| rtl/ | Correction and test-mode logic in SystemVerilog |
| measure/ | Python measurement code (ideal quantizer, SNDR, gain) |
| scripts/ | Generators, such as the gm/ID and delay tables |
| tables/ | Generated sizing tables (`make tables`) |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| runs/ | Recorded runs and their CPU times |
| doc/ | Design review and failure notes |
| tests/ | Tests, their cases and planted faults |
