# Up-shifter complement leading the true phase

Each phase up-shifter drove its true output from latch node a and its complement from node b, through three inverters each. A phase turns off on the fast pull-down of node b and the slow pull-up of node a, so the complement crossed VDDA/2 0.38 ns (fast_cold) to 0.97 ns (slow_hot) before the true output, in a deck of one up-shifter into 246 and 196 fF. In that time the PMOS halves of every switch on the complement opened while the NMOS halves still conducted, and OTA1's output moved while stage 2 still tracked it. Stage 2 stored that move: at slow_hot the first-stage gain error was -0.210%, against -0.080% with Phi2's complement moved onto Phi2's own edge (gain bench, nominal, extracted core). On the schematic the move came mostly through OTA1's CMFB share switches, whose CMFB side sits near VDDA - 0.8 V where only the PMOS conducts: with those switches on the delayed phases, the lead cost a third as much.

The gain bench had not shown it. It drove every phase and its complement from one instant with the tt timing at every corner, and read OTA1's output 0.5 ns before the first edge. It now drives the core with the edges that the phase generator, its up-shifters and the track gates give at the run's corner, carries the comparators of stages 2 and 3 on OTA1's output, and reads the residue across stage 2's capacitors where both halves of stage 2's top-plate switches have opened. A deck that runs those blocks themselves (gain_path) took 50 to 85 CPU-s a run, too long for 400 runs in CI; the sign-off's bench replays the edges that it records at each corner, in 12 to 26 CPU-s (runs/sampled.md, sections "Gain bench in the sign-off" and "Gain bench with replayed edges").

## Fix

Both outputs now come from node a: the true output through three inverters and the complement through two, the first of which, 1.2/3 um, is slow enough to stand for the true chain's first two stages. The complement crosses VDDA/2 within 0.05 ns of the true output at the four corners in the one-shifter deck, and 0.07 ns ahead of it at slow_hot in the gain bench.

Each stage's tracking line, a gate behind its delayed phase, no longer opens early with the complement, and the shortest gap at fast_cold fell to 0.28 ns. The phase generator's non-overlap pairs are lengthened from L 1.3 um to 1.7 um, which gives 1.01 ns at tt and 0.64 ns at fast_cold again (runs/overstress.md, section "Aligned up-shifter outputs").

At slow_hot the nominal gain error on the sign-off's bench is now -0.128%, and moving Phi2's complement onto Phi2's own edge changed it by 0.002% (run D8 against D7, at 2 ns steps), so stage 2 no longer loses gain to that edge. It does not reach the -0.080% of the earlier circuits with Phi2's complement aligned alone (run G5, on the bench with stage 3), because Phi1's complement is aligned as well. Stage 1's top-plate reset switches then open their 8 um PMOS halves together with the 2 um NMOS halves, where before the NMOS halves alone opened last, about 1 ns after them; that costs stage 1's sampling about 0.06% of gain at slow_hot. On the schematic that loss follows the complement on the reset switches and not the one on the OTA. A leading complement for the reset switches alone would need phase nets of its own into the drawn core, and was not tried.

## Other attempts

Each is recorded in runs/sampled.md or runs/overstress.md:

| Attempt | Result |
|---|---|
| Complement from the true chain's second inverter | lagged by 0.12 to 0.26 ns; -0.131% at slow_hot (2 ns steps) |
| Non-overlap pairs of L 1.5 um | 0.45 ns at fast_cold, under the 0.5 ns the plan holds |
| Non-overlap pairs of L 1.9 um | 1.31 ns at tt against 1.0 ns nominal |
| OTA1's CMFB share switches on the delayed phases, schematic only | the lead cost a third as much, but the gain error moved by -0.015%; it would have changed the drawn core |
