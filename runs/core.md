# Drawn core runs

Each row is a run of signoff/core.toml on this branch, at the commit named, with the layout that `make layout` drew there. The settling rows are `signoff sim signoff/core.toml settling --corner tt` (VDDA 2.7 V), on the extracted core unless the row says schematic. CPU times are for one ngspice run on one thread, on an 8-core machine shared with other runs. Wiring figures are Magic's capacitance from `signoff extract signoff/core.toml core_front`, summed over every element on the net.

## Checks

| Commit | Run | Result | Time |
|---|---|---|---|
| 9af0482 | `--only drc,lvs` | DRC 0 errors; LVS match; area 54972 um2 | 10 s, 2 s |
| 7ce13f2 | `--only drc,lvs` | DRC 0 errors; LVS match; area 52706 um2, 123.8 x 425.9 um | 11 s, 3 s |
| 7ce13f2 | `--only lock,pex,lef` | pex passed; lock and lef not applicable (no ../shared/lock in the worktree, no LEF) | 2 s |

## Wiring capacitance

| Commit | Floorplan | Summing nodes (sop, son, sep, sen) | Outputs (outp, outn) | cmfb | Whole cell |
|---|---|---|---|---|---|
| 9af0482 | one row a kind, spines on the right | 199, 207, 176, 166 fF | 302, 309 fF | 143 fF | 3315 fF |
| 6f9511f | mirrored bands, shared channels | 55, 60, 56, 61 fF | 108, 111 fF | 68 fF | 2013 fF |
| 0869c76 | phases behind a supply track | 59, 62, 60, 64 fF | 115, 121 fF | 64 fF | 2131 fF |
| 7ce13f2 | spines near the rows, paired P and N tracks | 53, 56, 59, 60 fF | 109, 111 fF | 63 fF | 2170 fF |

The schematic estimated 8 fF on each summing node (4 fF a slice) and 25 fF on each output (5 fF in the OTA and 20 fF of wires outside the core).

## Settling

| Commit | Netlist | error_pct_fs | cm_offset_mv | cm_settle_us | CPU time |
|---|---|---|---|---|---|
| 9af0482 | extracted | 1.759 and 3.001 | 44.2 | 1.399 | 194 s |
| 6f9511f | extracted | 0.322 and 0.329 | 150.2 | none (still outside 20 mV) | 211 s |
| 0869c76 | extracted | 0.313 and 0.318 | 24.8 | 1.349 | 163 s |
| 0869c76 | schematic (`--schematic`) | 0.0934 and 0.0937 | 0.59 | 0.249 | 154 s |
| 7ce13f2 | extracted | 0.0817 and 0.0825 | 18.6 | 0.349 | 195 s |

The row's limit is 0.1% of full scale. At 7ce13f2 the falling step reached -0.47843 V against -0.47925 V settled, and the rising step 0.47557 V against 0.47639 V. The schematic reached -0.47934 V against -0.48028 V and 0.47934 V against 0.48028 V. The other corners have not been run on the extracted core.

The schematic run is the same deck on circuits/core_front.spice, which has no wire loads; the settling bench of signoff/napel.toml gave 0.0932 and 0.0934% at tt with the loads (runs/common_mode.md).
