# Run times

The whole-IP benches simulate the sequencer on the kit's cell transistors, so they
set the length of a sign-off run. The times below are wall-clock seconds of each
ngspice run, read from the start and end of its run folder, in one
`signoff run signoff/snogmc.toml` by `.ci/run` in a clean clone of the commit
"Judge ready rises after back-to-back range changes by the bound and check it
against the range bench, install scipy for make test, and record the burst, model
and crossings runs" (7680b94), alone on 8 cores. Each ngspice run uses one
thread, but the five corners of system and range and the other benches all run
at once, so the runs share the machine. Every leaf and the routed sequencer are
simulated from their capacitance-extracted layouts, and the range bench runs
17.4 us with its changes back to back.

| Bench | tt | ss_cold | ff_hot | xs_cold_low | xs_hot_high |
|---|---|---|---|---|---|
| system (14 us) | 945 | 944 | 914 | 920 | 914 |
| range (17.4 us) | 1071 | 1092 | 1014 | 992 | 943 |
| idd (6.5 us) | 483 | | | | |
| ipd (8 us) | | | 218 | | |
| cmfb | 11 | 12 | 12 | 12 | 13 |
| cmpsr | 4 | 5 | 4 | 4 | 4 |

The spec check took 1912 s and the planted faults 65 s. The whole of `.ci/run`
(netlists, the sequencer's OpenROAD flow, layout, tests and the five sign-off
configurations) took about 37 minutes, from 03:18 to 03:55 UTC, over the aim of
30 minutes. The whole-IP benches with the extracted sequencer set that length.

The routed sequencer has 74 cells and 877 transistors, against 52 cells and 694
transistors for the earlier synthesised netlist. The seq_spice bench, run alone at
tt, took 15 minutes on the routed netlist against 10 on the earlier one.

The records outside CI took:

| Target | Time |
|---|---|
| `make crossings` (ten benches at the three fast crossings, three at a time) | about 65 minutes, beside a run of `.ci/run` and the burst record |
| `make model-records` (eight corners, two at a time) | 56 s |
| `make burst-record` (system and range at five corners, two at a time) | 92 minutes, beside other simulations |
| `make opmargin-record` (eight corners) | about 30 s |
