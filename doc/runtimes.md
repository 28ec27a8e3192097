# Run times

The whole-IP benches simulate the sequencer on the kit's cell transistors, so they
set the length of a sign-off run. The times below are wall-clock seconds of each
ngspice run, read from the start and end of its run folder, in one
`signoff run signoff/snogmc.toml` by `.ci/run` in a clean clone of the commit
"Add the section's Python model and its bench, the sequencer's OpenROAD flow with
its routed netlist, two planted faults and the long records" (7f6336c). Each
ngspice run uses one thread, but the five corners of system and range and the
other benches all run at once, so the runs share the machine. Two simulations of
`make burst-record` shared the 8 cores with that run.

| Bench | tt | ss_cold | ff_hot | xs_cold_low | xs_hot_high |
|---|---|---|---|---|---|
| system (14 us) | 678 | 574 | 656 | 686 | 528 |
| range (13.5 us) | 738 | 723 | 749 | 711 | 633 |
| idd (6.5 us) | 292 | | | | |
| ipd (8 us) | | | 155 | | |
| model (four decks) | 9 | 10 | 11 | 10 | 10 |

The spec check of that run took 1222 s and the planted faults 65 s. The whole of
`.ci/run` (netlists, the sequencer's OpenROAD flow, layout, tests and both
sign-off configurations) took 1370 s, about 23 minutes.

The routed sequencer has 74 cells and 877 transistors, against 52 cells and 694
transistors for the earlier synthesised netlist. The seq_spice bench, run alone at
tt, took 15 minutes on the routed netlist against 10 on the earlier one.

The records outside CI took, alone or nearly alone on the machine:

| Target | Time |
|---|---|
| `make crossings` (nine benches at five crossings, three at a time) | about 80 minutes, beside two other simulations |
| `make model-records` (eight corners, two at a time) | 38 s |
| `make burst-record` (system and range at five corners, two at a time) | 48 minutes, alone on the machine |
