# Run times

The whole-IP benches simulate the sequencer on the kit's cell transistors, so they
set the length of a sign-off run. The times below are wall-clock seconds of each
ngspice run, read from the start and end of its run folder, in one `.ci/run` in a
clean clone of the commit "Retype the cascade's planted GmQ swap on the present
core" (71bc15b), with an empty HOME, on 8 cores. `make crossings` (three ngspice
runs at a time) ran beside it for its first 19 minutes, while the leaves and the
first snogmc benches ran, so those took longer than they would alone. Each ngspice
run uses one thread, and signoff runs several at once, so the runs share the
machine. Every leaf and the routed sequencer are simulated from their
capacitance-extracted layouts.

The whole `.ci/run` took 89.5 minutes, three times the aim of 30 minutes. Fewer whole-IP
decks a corner would shorten it.

## snogmc

| Bench | Time-out | tt | ss_cold | ff_hot | xs_cold_low | xs_hot_high |
|---|---|---|---|---|---|---|
| system (12 us) | 1800 | 860 | 884 | 897 | 901 | 829 |
| range (13.5 us) | 1800 | 878 | 876 | 948 | 888 | 839 |
| range_b2b (10.4 us) | 1800 | 726 | 725 | 747 | 698 | 629 |
| idd (6.5 us) | 1200 | 567 | | | | |
| ipd (7 us, two copies of the IP) | 1200 | | | 749 | | |
| wakeup (5 us, two sections) | 1800 | 80 | 85 | 78 | 77 | 73 |
| cmfb (sixteen loops, eight ac runs) | 1800 | 243 | 276 | 200 | 260 | 228 |
| hd3 | 1800 | 113 | 159 | 138 | 138 | 186 |
| ac | 1800 | 15 | 19 | 17 | 22 | 14 |

The longest run, range at ff_hot, took 53 % of its time-out, and ipd 62 % of its
own. The spec check of snogmc took 2388 s and its planted faults 99 s.

## snogmc4

| Bench | Time-out | tt | ss_cold | ff_hot | xs_cold_low | xs_hot_high |
|---|---|---|---|---|---|---|
| system (9.8 us) | 1800 | 1119 | 1067 | 1112 | 1084 | 1011 |
| wake2m (12.5 us) | 1800 | 992 | 992 | 990 | 772 | 715 |
| cmfb_a1 (eight loops, eight ac runs) | 1800 | 165 | 363 | 163 | 433 | 189 |
| cmfb_b1 | 1800 | 189 | 345 | 173 | 305 | 213 |
| cmfb_a2 | 1800 | 204 | 422 | 176 | 279 | 195 |
| cmfb_b2 | 1800 | 173 | 254 | 140 | 246 | 157 |
| hd3 | 1800 | 264 | 252 | 250 | 274 | 236 |
| ac | 1800 | 47 | 146 | 39 | 53 | 49 |
| noise | 1800 | 20 | 17 | 14 | 47 | 22 |

The longest run, system at tt, took 62 % of its time-out. The spec check of
snogmc4 took 2617 s and its planted fault 70 s.

## Longest benches alone

The longest decks ran again at their slowest corner of the CI run, on 316a43d, by
`signoff sim CONFIG BENCH --corner CORNER`, three or four at a time on an otherwise
idle 8-core machine, one core each.

| Bench | Corner | Time-out | Seconds | Share of the time-out |
|---|---|---|---|---|
| snogmc4 system (9.8 us) | tt | 1800 | 1000 | 56 % |
| snogmc range (13.5 us) | ff_hot | 1800 | 979 | 54 % |
| snogmc4 wake2m (12.5 us) | tt | 1800 | 889 | 49 % |
| snogmc range_b2b (10.4 us) | ff_hot | 1800 | 781 | 43 % |
| snogmc system (12 us) | xs_cold_low | 1800 | 626 | 35 % |
| snogmc ipd (7 us, two copies of the IP) | ff_hot | 1200 | 746 | 62 % |
| snogmc idd (6.5 us) | tt | 1200 | 486 | 41 % |

Three decks need more than half of their time-out alone: snogmc4's system, the
section's range and ipd. On a machine loaded twice over they could time out.
Shorter decks would mend it (the event sequence of system and range split in two,
ipd's two copies of the IP in two decks). That is not done yet, and the locked
ipd row reads one figure from one bench, so its split needs more than a new deck.

## Records

The records outside CI took:

| Target | Time |
|---|---|
| `make crossings` (twelve benches at the three fast crossings, three at a time) | 57 min 36 s on the netlists of 20b5157, the last 19 minutes beside the CI run above |
| `make cmfb-record` (five CMFB benches at fifteen corners and crossings, eight at a time) | 41 min 10 s on the netlists of 20b5157, the last 8 minutes beside `make model-records` |
| `make model-records` (section and cascade, eight corners each, two at a time) | 8 min 13 s on the netlists of 20b5157, beside `make cmfb-record` |
| `make burst-record` (system, range and range_b2b at five corners, three at a time) | 45 minutes on the netlists of 0529105, beside the crossings |
| `make opmargin-record` (eight corners) | 44 s on the schematics of 20b5157, beside the CI run above |
