# Run times

The whole-IP benches simulate the sequencer on the kit's cell transistors, so they
set the length of a sign-off run. The times below are wall-clock seconds of each
ngspice run, read from the start and end of its run folder, in one
`signoff run signoff/snogmc.toml` by `.ci/run` in a clean clone of the commit
"Write the wakeup bench's waveforms for the datasheet" (0529105), with an empty
HOME, alone on 8 cores. Each ngspice run uses one thread, and signoff runs several
at once, so the runs share the machine. Every leaf and the routed sequencer
are simulated from their capacitance-extracted layouts.

| Bench | Time-out | tt | ss_cold | ff_hot | xs_cold_low | xs_hot_high |
|---|---|---|---|---|---|---|
| system (12 us) | 1800 | 359 | 361 | 410 | 359 | 351 |
| range (13.5 us) | 1800 | 539 | 511 | 496 | 511 | 462 |
| range_b2b (10.4 us) | 1800 | 411 | 403 | 430 | 397 | 355 |
| idd (6.5 us) | 1200 | 278 | | | | |
| ipd (7 us, two copies of the IP) | 1200 | | | 467 | | |
| wakeup (5 us, two sections) | default | 30 | 32 | 32 | 34 | 29 |
| hd3 | default | 42 | 42 | 42 | 39 | 35 |
| cmfb | default | 14 | 12 | 10 | 13 | 13 |
| ac | default | 6 | 7 | 6 | 7 | 7 |
| cmpsr | default | 4 | 5 | 3 | 4 | 3 |

The longest run, range at tt, took 30 % of its time-out, and ipd, at 39 %, took
the largest share of its own. Before, system and range took 914 to 1092 s a corner, 51 to
61 % of theirs (the sign-off run of 7680b94). Three changes shortened them: KLU in
every whole-IP deck, the sequencer's clock gated once ready has risen, so that the
flops no longer switch on every edge, and the back-to-back range changes in a deck
of their own. The system bench also stops at 12 us, where its analysis window ends.
The section benches keep signoff's default time-out, and none took over a minute.

The spec check took 1182 s and the planted faults 70 s. The whole of `.ci/run`
(netlists, the sequencer's OpenROAD flow, layout, tests and the five sign-off
configurations) took 22 min 36 s, from 09:49:16 to 10:11:52 UTC.

The records outside CI took:

| Target | Time |
|---|---|
| `make crossings` (twelve benches at the three fast crossings, three at a time) | 26 minutes on the netlists of 0529105, beside the burst record |
| `make model-records` (eight corners, two at a time) | 61 s on the netlists of 0529105, beside other simulations |
| `make burst-record` (system, range and range_b2b at five corners, three at a time) | 45 minutes on the netlists of 0529105, beside the crossings |
| `make opmargin-record` (eight corners) | about 30 s |
