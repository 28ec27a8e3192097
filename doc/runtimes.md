# Run times

The whole-IP benches simulate the sequencer on the kit's cell transistors, so they
set the length of a sign-off run. The times below are wall-clock seconds of each
ngspice run, read from the start and end of its run folder, in one
`signoff run signoff/snogmc.toml` by `.ci/run` in a clean clone of the commit
"Make vcm and the folding-source bias from transistor drops that follow the tails,
keep the slow crossings as corners, simulate the extracted gm in the section", on
8 cores. Each ngspice run uses one thread. A `make crossings` run shared the
machine with that run on three more cores, so these times are about twice those
of an unloaded machine: the run before, alone on the machine at three corners,
took 209 to 270 s for system and 224 to 296 s for range.

| Bench | tt | ss_cold | ff_hot | xs_cold_low | xs_hot_high |
|---|---|---|---|---|---|
| system (14 us) | 729 | 585 | 749 | 616 | 612 |
| range (13.5 us) | 693 | 603 | 693 | 527 | 510 |
| idd (6.5 us) | 384 | | | | |
| ipd (8 us) | | | 248 | | |

The spec check of that run took 1186 s, and the whole of `.ci/run` (netlists,
layout, synthesis, tests and both sign-off configurations) took about 20 minutes.

`make crossings` runs nine benches at five crossings, three simulations at a time.
Alone on the machine it took 22 minutes.
