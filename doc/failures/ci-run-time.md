# Whole sign-off over CI's two hours

The first clean-clone .ci/run with the test-mode bench did not end within CI's 120 minutes. Its log stops in signoff/napel.toml's sign-off, after signoff/core.toml had passed in about 8 minutes.

Two causes add up (runs/cpu_times.md, section "Sign-off run time with the test mode"):

- The test-mode circuits made the converter deck 1.7 times slower: 11% more time points and 50% more CPU time a point. A 64-conversion run now takes about 4000 CPU-s, and each test-mode run about 2900 CPU-s.
- signoff gives each run one core and starts the runs in the order of the specification's rows. With one worker a core, the four converter runs hold half the workers for over an hour. The 400 gain runs (35 to 38 CPU-s each) and the 300 threshold runs (20 to 22 CPU-s each) queue on the other half, and the four test-mode runs start only after them and end alone on four cores.

The fix has four parts:

- The gain bench reads its holds 0.35 us after the supply ramp instead of 0.85 us, which halves its run. The figure moved by at most 0.003% of gain at four corners and two samples.
- The comparator bench uses trapezoidal integration, a quarter faster. Over 12 samples at three corners, 3 of 60 thresholds moved by the bisection's 1 mV step.
- The test-mode record starts 0.2 us earlier and reads its first readout about two periods after TEST_DONE, not five, which saves 0.5 us of its 5.2 us.
- .ci/run gives the sign-off twice as many workers as cores, so that every core stays busy until the last run ends, and runs signoff/core.toml beside it.

The clean-clone .ci/run of c1ed438 then passed in 5700 s (runs/cpu_times.md, section "Whole sign-off of c1ed438"). The sign-off still takes about 41000 CPU-s, so it cannot take much less on 8 cores. The plan's 30 minutes stays open in signoff/pending as ci-time. The converter and test-mode benches have time-outs of 150 and 120 minutes, since their runs share cores while the sampled rows run.

## Twice as many workers as cores

With the lean shifters and the counted phase loads, a converter run took 2716 CPU-s at tt through `signoff sim` on a machine that carried six to fourteen other runs, 390 CPU-s a microsecond of record. In a clean-clone .ci/run of a4ae528 with 16 workers on 8 cores, the four converter runs had taken about 1800 CPU-s each after 65 minutes and were only 3.0 to 3.5 us into their 7.8 us record: 550 CPU-s a microsecond, about 40% more CPU time for the same work, at half a core each. That run was stopped there and did not end (runs/cpu_times.md, section "Sign-off with one worker a core").

Each ngspice run of this deck works through a large matrix and model data set, so sixteen of them on eight cores slow each other beyond the share of a core that each gets. .ci/run now gives the sign-off one worker a core. The converter and test-mode rows stand first, so their eight runs start at once with a core each, and the sampled runs follow as the test-mode runs end.

## Gain bench on the phase path

Once the gain bench ran the phase generator, its six up-shifters, the track gates and the DAC decoders (doc/failures/up_shifter-complement-lead.md), a gain run took about 80 s of a worker in CI, and the clean-clone .ci/run of 391f80d was stopped 83 minutes in with 55 of its 400 gain runs done (runs/cpu_times.md, section "Whole sign-off of 391f80d, stopped"). A deck with those blocks replaced by PWL sources of their recorded outputs was no faster, since every PWL point is a breakpoint.

`make edges` now runs that deck, gain_path, on the nominal sample at each sign-off corner and records the nets that the phase path drives into the core, and the gain bench replays them as sources of time, with a breakpoint just before each edge. Its nominal figures are within 0.003% of gain_path's at the four corners, and over 100 samples at slow_hot it gives a mean of -0.133% and a sigma of 0.055%, against -0.135% and 0.057% on gain_path. Its 400 runs took 830 s on 8 workers, about 16.6 s of a worker a run (runs/sampled.md, section "Gain bench with replayed edges").
