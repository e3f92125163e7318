# Real-number model

model/napel_model.sv models the converter's analog part in SystemVerilog: the six MDAC stages, their sub-ADC comparators and the flash. With rtl/napel_logic.sv it forms the whole converter in Icarus, thousands of times faster than the transistor converter, so you can take a spectrum of a long record at each corner.

## How a stage is modelled

Each stage samples at its CLK edge (stage 1 as CLK falls, stage 2 as it rises, and so on) and holds for the next half period. Its comparators decide on the sampled input with their offsets, and their outputs change 3 ns after the edge. The stage then takes its code d from the comparators, or from the force lines 2 ns after the edge, and ends its hold at

    target = a (v + o + n) - (a / 2) d Vref
    r      = target + (s - target) exp(-t_hold / tau) + x s

where a is the stage's gain (ideally 2), o its input-referred offset, n a seeded normal draw of its input-referred noise, s the shared OTA's output at the start of the hold, t_hold 47.5 ns, tau the settling time constant and x the crosstalk. The OTA output is never reset, so s is the residue of the stage that shares the OTA: stage 1's hold starts from stage 2's residue of the previous conversion, and stage 2's from stage 1's residue. The flash samples stage 6's residue as CLK falls and compares it with -Vref/2, 0 and +Vref/2, each with its offset.

In test mode, a high tap_enable line makes its stage sample +Vref/4 (tap_sign high) or -Vref/4 in place of its input, and the force lines set d as the DAC decode does (plus wins).

## Parameters

The model reads its parameters at time zero from the file that `+params=FILE` names, one `name value` a line; `#` starts a comment line. A missing, repeated or unknown name, or a line that is not a name and a number, stops the run with `$fatal`.

| Name | Unit | Meaning |
|---|---|---|
| stageK_gain | V/V | residue over input at code 0, K = 1 to 6 |
| stageK_offset_hi_v, stageK_offset_lo_v | V | threshold errors of the +Vref/4 and -Vref/4 comparators, at the stage input; +-10 V is a stuck comparator |
| stageK_tau_ns | ns | settling time constant of the hold |
| stageK_crosstalk | | share of the starting OTA output that stays in a settled residue |
| stageK_noise_v | V rms | input-referred noise of the stage |
| stageK_offset_v | V | input-referred offset of the residue |
| flash_offset_low_v, flash_offset_middle_v, flash_offset_high_v | V | flash threshold errors at -Vref/2, 0 and +Vref/2 |
| seed | | seed of the noise draws |

## Where the parameters come from

measure/model_parameters.py writes and runs the block decks at one corner, through the sign-off's header and netlist, and turns their figures into a parameter file.

| Deck | Circuit | Gives |
|---|---|---|
| pair_front | core_front (extracted), ideal phase drivers at the tt timing, decoder and bias | stage 1 and 2 gains and offsets, tau and crosstalk of OTA1 |
| pair_back | core_back, the same drivers | stage 3 and 4 gains and offsets, tau and crosstalk; stages 5 and 6 are the same circuit and take these values |
| comparators | 15 comparators, a strobe for each stage's pair and one for the flash, down-shifters and loads, as the comparator bench | each comparator's threshold error, by a 9-strobe bisection at VCM |

Each pair deck samples +100 mV, then -100 mV twice, at code 0. The first two holds start from the same residue of the sharing stage, so they give the odd stage's gain; the last two have the same input and start from residues of opposite sign, so they give the carry-over from the sharing stage. The even stage's residues over the odd stage's give its gain, and what the gains leave of each stage's mean residue gives its offset. Tau comes from two points of one hold's tail, 32 and 24 ns before its end, and the crosstalk is the carry-over less exp(-t_hold / tau).

The noise is an estimate: 2kT/C of the sampling capacitance per side (216 fF for stages 1 and 2, 108 fF for stages 3 to 6) at the corner's temperature, doubled for the OTA and the hold as the plan's budget has it. ngspice devices make no noise in a transient, and no .noise run of the OTA backs the doubling yet. The comparator decks run the nominal sample, so each offset is the systematic one; mismatch is not modelled.

## Running it

`make logic` compiles the model, its run harness and the logic into build/napel_model_run.vvp. Convert a list of inputs, one differential voltage a line, with

    vvp -n build/napel_model_run.vvp +params=PARAMETERS +inputs=INPUTS +codes=CODES

The harness holds each input over its conversion's stage-1 edge, runs eight conversions at zero input first, and writes one code a line, aligned with the inputs, each read four periods after its stage-1 edge. The logic has no tap outputs yet, so the harness ties the model's tap inputs low.

Two benches run the model:

| Bench | Record | Figure |
|---|---|---|
| model (benches/model.py) | 4096 samples of a -1 dBFS sine at 2003/4096 of 10 MHz (4.89 MHz) | sndr_db |
| converter (benches/converter.py) | the transistor converter's own inputs at the sampling instant fitted to its record | model_error_lsb, the largest difference from the transistor codes |

Each runs its own block decks at its corner, so the two share no results. The block decks take 75 to 90 CPU-s a corner (runs/model.md).

## Limits of the model

- The DAC term is scaled with the gain, as for a finite OTA gain. A capacitor mismatch scales it as Cs/Cf = a - 1 instead, which the decks do not measure.
- The reference ladder's taps are ideal, in test mode too.
