# Design failures

Each entry says what failed, why, and what fixed it. Figures come from schematic
simulations at the corner named: plain ngspice runs of scratch copies of the block
benches (ota, bias, wake, seq_spice) while each block was built, and
`signoff sim signoff/snogmc.toml BENCH` runs of the named bench otherwise.

## Bias mirror ratios off by 10 %
A 4/2 NMOS mirrored from a 10/2 diode gave 3.59 uA in place of 4 uA at tt, and
17 % low at ss. The narrow-width effect below W = 8 um shifts the threshold. Every
tail-type device is now L = 4 with W of 8 um or more, and the error is under 2 %.

## CMFB without headroom at ss, 1.62 V
With pfet_01v8 for the CMFB diode and the steered sources, vst fell to about
0.35 V at ss, -40 C, 1.62 V, which left the CMFB sense pairs no drain-source
voltage. Both are pfet_01v8_lvt now.

## PMOS cascode gate near 0 V at ss
With pfet_01v8 cascodes, vcp had to sit near 0 V at ss, -40 C, 1.62 V. The
PMOS cascodes are pfet_01v8_lvt now.

## Cascode in the vcn branch out of saturation at ff
The cascode of the vcn reference branch kept only 13 mV of margin at ff, 85 C,
1.98 V. It was removed.

## Output common mode 11 to 19 mV below vcm
The lvt steered sources have a low output resistance and sit at a lower
drain-source voltage than the CMFB diode, so they carried less current than the
diode and pulled the common mode low (-11 mV at tt, -19 mV at ss). A longer
steered device gained little and cost 5 degrees of CMFB phase margin. The diode
is 4 % narrower than the steered sources instead.

## gmq output common mode 16 to 26 mV below vcm
gmq scales every width by 1.414. Its 3/8 sinks became 4.24/8 and carried 4.4 %
more current through the narrow-width effect. The sinks are 6/16 now in both
transconductors, and the error is 1.3 %.

## Netlisting from outside the schematic folder
xschem reported "ota IS MISSING" when gm.sch was netlisted from the project root,
because the cell symbols are found relative to the working folder. The Makefile
netlists from inside xschem/.

## Output common mode 75 mV off when ready rises after a range change
With the range bench at tt, ready rose 1 us after a change from 1 MHz to 2 MHz
with the output common mode 74.6 mV away from its final value. Slice B's gates
were switched onto the live bias lines, so their uncharged gate capacitance
pulled vsn from 0.82 V to 0.54 V and vtn from 0.66 V to 0.51 V. The lines then
recovered through their 4 uA diodes in about 2 us, and node A's common mode rose
to 1.65 V on the way. Slice B now keeps its gates on the slice-A lines at all
times and is switched by small series switches in its tail, sink and source
paths, so no bias line is ever switched.

After that change the lines were still kicked by about 60 mV at each range change,
because the channel charge of slice B's large sinks and tail moves onto vsn and vtn
as their series switches open and close, and the output took 1.1 to 1.4 us to come
within 10 mV. The faster vsn reference branch below brought this to 0.5 us.

## Series source switch dropping 26 mV
The first PMOS switch between slice B's folding sources and the fold node, W = 4 at
L = 0.35, dropped 26 mV at 8 uA and took that much off the sources' 0.36 V of
drain-source voltage. It is W = 10 now (14.14 in ota_q), about 10 mV.

## Precharge replica too weak
With 8 units in the vcm replica of the wake cell, nodes A and B were 44 to 78 mV
short of vcm when pre fell at tt, because 20 pF of node capacitance charged
through about 9 kOhm. The replica has 32 units now, with an output impedance of
about 2.3 kOhm.

## PMOS pass gates off at mid-rail
pfet_01v8 pass gates measured 340 kOhm um at vcm at tt and 3.6 MOhm um at ss,
-40 C, since their threshold is about 1 V. The precharge gates use
pfet_01v8_lvt, at 12 to 16 kOhm um at every corner.

## Bias lines slow to leave the rails
The bias lines took about 0.9 us to slew from their clamped rails, and vcm dipped
when pre ended. During pre, about 40 uA is now pushed into iref so that the whole
mirror tree slews about five times faster.

## Reference boost held too long
A boost that lasted the whole of pre left the tree relaxing after pre, and the
excess current drove the high-impedance vcm line up to 1.17 V. The boost now ends
when vtn passes about 0.49 V.

## Boost trip point too high
A 0.42/2 pull-up against a 0.42/0.5 sense device tripped only at vtn = 0.86 V.
An L = 8 pull-up and an lvt 4/0.5 sense device trip at about 0.49 V.

## Leakage through short lvt switches
The lvt iref switch at L = 0.15 leaked 3.8 nA from irefin in power-down at ff,
85 C, and lvt NMOS pass gates at L = 0.15 leaked 0.85 nA a node while running.
Both are L = 0.5 now, 0.075 nA for the iref switch.

## Isolation cells mapped as plain gates
ABC mapped part of the sequencer onto the kit's lpflow isolation buffers. The
Yosys script keeps the lpflow and probe cells out of dfflibmap and abc, as the
stock OpenROAD platform does.

## One power-down gate a flop
dfflibmap added a reset inverter to every flop and abc kept 14 separate copies of
the power-down gate. An opt -purge between dfflibmap and abc merges them, and the
sequencer went from 65 to 52 cells.

## Unknowns counted that were not there
The testbench counted 958 unknown outputs on a clean design, because $isunknown of
a concatenation returns 1 in Icarus 13 even when every bit is known. The bench
tests an XOR reduction against 1'bx instead.

## Wrong logic at ff with a coarse time step
The sequencer's transistor netlist, alone at ff, 85 C with a 2 ns largest step,
skipped counter states, and pre lasted 6 or 7 cycles. A 0.05 ns step gave correct
logic. The sequencer deck runs with trtol=1, which agrees with the fine step within
about 0.02 ns.

## Offset stretch row missed
The offset bench first gave an output offset sigma of 7.27 mV over its 30 fixed
seeds at tt, and 12.2 mV after slice B moved to series switches, although the
1 MHz range is electrically the same in both designs. Forty further seeds (31 to
70, plain ngspice on the sign-off decks) gave 12.2 mV for the first design and
11.4 mV for the second, so the first figure was a low draw of its 30 seeds and
not a property of the design. In the 2 MHz range, where both slices average, the
same 30 seeds give 7.8 mV. The 1 MHz figure is above the 8 mV stretch row. The
largest contributors by hand estimate are the pfet_01v8_lvt steered sources,
whose mismatch coefficient is about twice that of pfet_01v8. No fix is made yet.

## ready close to an unsettled output at ss, -40 C
With a wake-up count of 48 cycles, the system bench at ss, -40 C, 1.62 V in the
1 MHz range raised ready 3.13 us after release, when the output common mode was
still 9.6 mV from its final value, and settled to 10 mV only at 3.11 us. The slice-B
gates now load vtn, vsn and vsp in both ranges, which slows the lines after the
clamps release. The wake-up count is 64 cycles (4 us) now.

## Wake-up slowed to 2.9 us by the sink bias line
Once slice B's gates stayed on the slice-A lines, the system bench woke in 2.93 us
at tt and 3.13 us at ss, -40 C, against 1.84 us before. The vsn line carries
about 10 pF of sink gates (96 um^2 each, both slices of every transconductor) and
was charged by one 4 uA reference branch, with a time constant of about 0.4 us
after the precharge boost ended. The vsn reference branch runs at 16 uA now, four
fingers of the sink geometry, so the mirror ratio keeps the sinks' narrow-width
behaviour. Wake-up is 1.39 us at tt and 1.49 us at ss, -40 C, for 12 uA more
supply current.
With the faster vsn line the counts went back to 40 cycles at wake-up and 16 at a
range change, which the system and range benches check at every corner.

## Range bench measures that found no crossing
At ss, -40 C the change from 2 MHz to 1 MHz never moved the output common mode out
of the 10 mV band, so the measure of its last crossing found nothing and voided the
run. Each error is now held high up to its own event, so a step that stays inside
the band reads as settled at once.
