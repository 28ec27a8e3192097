# Run times

The whole-IP benches simulate the sequencer on the kit's cell transistors, so they
set the length of a sign-off run. The times below are wall-clock seconds of each
ngspice run, read from the start and end of its run folder, in one
`signoff run signoff/snogmc.toml` by `.ci/run` in a clean clone of the commit
"Leave the transconductance to the gm bench, and note this work's remaining
failures", alone on 8 cores. Each ngspice run uses one thread, but the five
corners of system and range and the other benches all run at once, so the runs
share the machine. With the extracted gm and five corners these runs take two to
three times as long as they did with the schematic gm at three corners (209 to
270 s for system, 224 to 296 s for range).

| Bench | tt | ss_cold | ff_hot | xs_cold_low | xs_hot_high |
|---|---|---|---|---|---|
| system (14 us) | 669 | 542 | 715 | 570 | 567 |
| range (13.5 us) | 785 | 701 | 863 | 773 | 677 |
| idd (6.5 us) | 361 | | | | |
| ipd (8 us) | | | 224 | | |

The spec check of that run took 1317 s, and the whole of `.ci/run` (netlists,
layout, synthesis, tests and both sign-off configurations) took about 23 minutes.

`make crossings` runs nine benches at five crossings, three simulations at a time.
It took about 22 minutes alone on the machine, and about an hour when it shared
the machine with a sign-off run.
