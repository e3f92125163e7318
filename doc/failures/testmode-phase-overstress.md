# Gate overstress at fast_cold with the track gates on the delayed phases

With the six track gates and their up-shifters in the phases bench (commit 292b5b1), `signoff sim signoff/napel.toml phases --corner fast_cold` gave vgs_max_v 3.711 V, over VDDA + 0.1 V = 3.7 V; before them it gave 3.699 V (runs/overstress.md, run P8). The gaps stay at 0.64 and 0.63 ns.

A copy of the deck that prints each up-shifter's largest gate voltage shows that the largest figures come from the shared Phi1D and Phi2D up-shifters (xsp1d, xsp2d: 3.711 V against the rails, node a above VDDA) and then from the gated tracking lines' up-shifters (3.706 V). Each delayed phase at VDDD now also drives three track gates and, through them, the inputs of three more up-shifters, which slows its edges, and a slower input edge is what lifted node a above VDDA before (doc/failures/up_shifter-gate-overshoot.md).

This is not fixed yet. Candidates are a buffer for each delayed phase at VDDD ahead of the track gates, so that the phase generator's own edges are those of before, or a lighter input for the tracking up-shifters.

## Outcome

The tracking lines are now gated at VDDA from the shared Phi1D and Phi2D up-shifters' outputs, so each delayed phase at VDDD drives only its up-shifter and the three decoders again, and the twelve tracking up-shifters are gone (doc/failures/track_gate-enable-bootstrap.md). The latch pull-downs moved to the rated length at the same time, which needed capacitors against their gate overlap (doc/failures/up_shifter-rated-length-kick.md). With the counted phase loads, the phases bench at fast_cold prints 3.688 V (runs/overstress.md, section "Rated lengths and VDDA track gates").
