# Run times

The whole-IP benches simulate the sequencer on the kit's cell transistors, so they
set the length of a sign-off run. The times below are wall-clock seconds of each
ngspice run, read from the start and end of its run folder, in one
`signoff run signoff/snogmc.toml` by `.ci/run` in a clean clone of the commit
"Name the response files' columns and read them one way, fold the flow's repeated
tests and renames, and name the runs behind quoted figures" (3e613e1), alone on 8
cores. Each ngspice run uses one thread, but the five corners of system and range
and the other benches all run at once, so the runs share the machine.

| Bench | tt | ss_cold | ff_hot | xs_cold_low | xs_hot_high |
|---|---|---|---|---|---|
| system (14 us) | 693 | 702 | 773 | 627 | 590 |
| range (13.5 us) | 716 | 686 | 774 | 676 | 634 |
| idd (6.5 us) | 340 | | | | |
| ipd (8 us) | | | 197 | | |
| model (four decks) | 10 | 8 | 10 | 10 | 9 |

The spec check took 1268 s and the planted faults 72 s. The whole of
`.ci/run` (netlists, the sequencer's OpenROAD flow, layout, tests and both
sign-off configurations) took 1432 s, about 24 minutes.

The routed sequencer has 74 cells and 877 transistors, against 52 cells and 694
transistors for the earlier synthesised netlist. The seq_spice bench, run alone at
tt, took 15 minutes on the routed netlist against 10 on the earlier one.

The records outside CI took, alone or nearly alone on the machine:

| Target | Time |
|---|---|
| `make crossings` (nine benches at five crossings, three at a time) | about 80 minutes, beside two other simulations |
| `make model-records` (eight corners, two at a time) | 38 s |
| `make burst-record` (system and range at five corners, two at a time) | 48 minutes, alone on the machine |
