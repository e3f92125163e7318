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

Each figure names the run that made it and whether it comes from the schematic, an extracted layout or the model. No layout and no model exist yet, so every figure below is from the schematic.

| Row | Limit | Figure | Source and run |
|---|---|---|---|
| conversion_typical | 1.5 LSB | not yet measured | schematic, converter bench at tt |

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
