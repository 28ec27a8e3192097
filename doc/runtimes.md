# Run times

The whole-IP benches simulate the sequencer on the kit's cell transistors, so they
set the length of a sign-off run. The times below are wall-clock seconds of each
ngspice run, read from the start and end of its run folder, in one
`signoff run signoff/snogmc.toml` by `.ci/run` in a clean clone of the commit
"Add the cascade's datasheet page, T2 and T3 in the design review, and clear the
pending rows that the merged cells close" (9d33143), with an empty HOME, on 8
cores. `make model-records` (two ngspice runs at a time) ran beside it from 15:58
to 16:06 UTC, while the snogmc whole-IP benches ran, so those took longer than
they would alone. Each ngspice run uses one thread, and signoff runs several at
once, so the runs share the machine. Every leaf and the routed sequencer are
simulated from their capacitance-extracted layouts.

| Bench | Time-out | tt | ss_cold | ff_hot | xs_cold_low | xs_hot_high |
|---|---|---|---|---|---|---|
| system (12 us) | 1800 | 576 | 587 | 664 | 575 | 562 |
| range (13.5 us) | 1800 | 941 | 951 | 1001 | 939 | 908 |
| range_b2b (10.4 us) | 1800 | 807 | 827 | 742 | 681 | 620 |
| idd (6.5 us) | 1200 | 425 | | | | |
| ipd (7 us, two copies of the IP) | 1200 | | | 740 | | |
| wakeup (5 us, two sections) | default | 86 | 80 | 81 | 94 | 71 |
| hd3 | default | 58 | 58 | 70 | 75 | 69 |
| cmfb | default | 20 | 19 | 17 | 21 | 20 |
| ac | default | 14 | 15 | 10 | 12 | 9 |

The longest run, range at ff_hot,
took 56 % of its time-out, and ipd 62 % of its own. The spec check of snogmc took
2027 s and its planted faults 101 s.

In the same `.ci/run`, `signoff run signoff/snogmc4.toml` was still running when
this was written (16:46 UTC). Its finished runs took:

| Bench | tt | ss_cold | ff_hot | xs_cold_low | xs_hot_high |
|---|---|---|---|---|---|
| ac | 41 | 66 | 34 | 53 | 33 |
| hd3 | 187 | 179 | 183 | 214 | 157 |
| noise | 17 | 15 | 11 | 41 | 13 |
| system (9.8 us) | 1057 | 1085 | 1109 | 1093 | 1014 |

The cmfb deck of all eight loops (5.0 GB each) was killed for want of memory at
tt and ff_hot after about 2 minutes, and the deck is now split by node. Each
split deck takes about a minute alone. The wake2m runs (12.5 us) take about 11
minutes each when five run at once. The whole run of snogmc4 is expected to take
about 35 minutes, so `.ci/run` takes about 75 minutes on 8 cores, over the aim of
45 minutes; fewer whole-IP decks a corner would shorten it.

The records outside CI took:

| Target | Time |
|---|---|
| `make crossings` (twelve benches at the three fast crossings, three at a time) | 26 minutes on the netlists of 0529105, beside the burst record |
| `make model-records` (section and cascade, eight corners each, two at a time) | 7 min 43 s on the netlists of 9d33143, beside the CI run above |
| `make burst-record` (system, range and range_b2b at five corners, three at a time) | 45 minutes on the netlists of 0529105, beside the crossings |
| `make opmargin-record` (eight corners) | 37 s on the schematics of 9d33143 |
