# Run times

The whole-IP benches simulate the sequencer on the kit's cell transistors, so they
set the length of a sign-off run. The times below are wall-clock seconds of each
ngspice run, read from the start and end of its run folder, in one
`signoff run signoff/snogmc.toml` by `.ci/run` in a clean clone of the commit
"Speed the sink bias line, return to the planned settle counts, add cascode and
vcm rows", on 8 cores. Each ngspice run uses one thread, so its wall time is close
to its CPU time, though runs at the same time share the machine.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| system (14 us) | 270 | 209 | 255 |
| range (13.5 us) | 278 | 224 | 296 |
| idd (6.5 us) | 145 | | |
| ipd (8 us) | | | 88 |

The spec check of that run took 321 s, and the whole of `.ci/run` (netlists,
synthesis, tests and sign-off) took about 5.5 minutes.
