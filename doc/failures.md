# Design failures

Each entry says what failed, why, and what fixed it. Figures come from schematic
simulations at the corner named: plain ngspice runs of scratch copies of the block
benches (ota, bias, wake, seq_spice) while each block was built, and
`signoff sim signoff/snogmc.toml BENCH` runs of the named bench otherwise, with
the extracted gm in the section once it was drawn. The entries from the model on
are model figures from the model bench against its own transistor .ac, flow figures
from the seq_flow bench, and burst figures from `make burst-record` and, where
named, one transistor run from a scratch deck.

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
whose mismatch coefficient is about twice that of pfet_01v8. The next entry
finds the shares and gives the fix.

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

## Offset shares and the folding sources

The differential output offset sigma read 12.2 mV on the schematic against the stretch limit of 8 mV (`signoff sim signoff/snogmc.toml offset --samples 30`, tt, 30 fixed-seed samples).

The cause was found with a series gate source on every transistor of the section, one at a time, with mismatch off. Each sensitivity was multiplied by the kit's threshold sigma for that device (matching constant over the square root of W L, in mV um: nfet_01v8 3.36, nfet_01v8_lvt 5.46, pfet_01v8 5.86, pfet_01v8_lvt 10.89). The root sum of squares was 11.3 mV, in line with the 30 samples. Gm3 and GmQ weigh 1.42 times as much as Gm1 and Gm4.

| Part of every transconductor | Device | Vth sigma | Share of the output offset |
|---|---|---|---|
| Steered folding sources | pfet_01v8_lvt 10/2 | 2.44 mV | 9.1 mV (64 %) |
| Fixed folding sources | pfet_01v8 10/2 | 1.31 mV | 5.6 mV (25 %) |
| Input pair | nfet_01v8_lvt 4/6 | 1.11 mV | 3.7 mV (10 %) |
| Cascode sinks | nfet_01v8 6/16 | 0.34 mV | 0.9 mV (1 %) |

Each folding source had more transconductance than the pair (1.31 and 1.13 times), so its threshold error reached the output at full weight. The attempts below each ran the offset bench with 30 samples (same command). Wake-up, phase margin and corner figures inside the table come from the signoff decks run again in plain ngspice on the attempt netlist.

| Attempt | Change | Offset sigma | Why it was not kept |
|---|---|---|---|
| 1, area of the fixed sources | Mfp*, Mfn* 10/2 to 20/4 | 11.3 mV | The fixed share falls to 2.6 mV but the steered lvt part still gives 9.8 mV. The longer device carries 11 % less than its L 2 replica in the bias, so the output common mode sat 26 mV low. Restoring the current (22.6/4) made vsp so heavy that wake-up took 2.47 us at ss_cold (1.49 us before). |
| 2, less gm in the steered part | Msp*, Msn* 10/2 to 10/6, Md to 9.6/6, still lvt | 8.66 mV | The longer steered gates slow vst, and the CMFB phase margin fell to 39.5 deg at ff_hot (limit 50). |
| 3, type of the steered part | Msp*, Msn* and Md to pfet_01v8, sizes kept | 10.1 mV | Halves the steered threshold sigma, but the fixed sources and the pair still sum to 6.8 mV. vst falls to 0.37 V at ss_cold, which still holds Mrp and Mrn in saturation. |
| 4, share of the steered part | steered pfet_01v8 10/4 at 2 uA, fixed 34.3/4 at 6 uA, Md 19.2/4 | 6.25 mV | The fixed sources then load vsp with about six times the gate area. Wake-up took 3.9 us at ss_cold, beyond the 2 us stretch, and the output common mode moved from -13 to +31 mV over the corners because the L 4 fixed sources do not track their L 2 replica. |
| 5, kept | fixed 12/3 at 3 uA, steered pfet_01v8 22/3.5 at 4.8 uA, Md pfet_01v8 34/3.5, CMFB tails Mtp, Mtn 8/4 to 16/4 | 6.91 mV | |

Attempt 5 combines the three levers within the two limits that the attempts found. The gate area on vsp may grow by less than about 1.7 times before wake-up slows, so the fixed sources carry less current (3 uA) at 1.8 times their old area. The steered sources take the rest on regular VT at 3.8 times their old area. Their gate capacitance on vst was paid for by doubling the CMFB tail current, which doubles the current in Md and keeps the vst pole above the loop crossover. The linear estimate of the output offset is 6.1 mV (pair 3.7, steered 3.6, fixed 3.2, sinks 0.9). The cost is 32 uA of supply current (four CMFBs at 8 uA more each) and about 2.8 times the folding-source area in every transconductor (Md six times).

The row read 6.91 mV right after the change and 5.53 mV once the bias and wake
cells of the vcm entry below were netlisted with it. Their device count changed,
which redraws every sample, and both readings lie within the spread that 30
samples give around the linear 6.1 mV.

Note that vst sits at 0.36 V at ss_cold with regular VT in Md, 15 mV above the saturation edge of Mrp and Mrn. At ff, 85 C and 1.62 V Mrp enters triode by 16 mV. The loop still holds there (phase margin 67.7 deg and the output common mode 8 mV low, from the cmfb and offset decks rerun in plain ngspice at 1.62 V), but a smaller W/L in Md or more current in the CMFB pairs must be checked at both crossings first.

## Extracted gm 6 % low with the tails drawn in 4 um units
The first layout of gm drew the tails (Mta, Mtb) and the CMFB tails as units of
W = 4. The extracted gm gave gm_2m_us = 63.3 against 67.2 on the schematic at tt
(`signoff sim signoff/gm.toml gm --corner tt`, with and without `--schematic`).
A scratch schematic run with only the tails split into the same units lost 4.3 %
of gm, because the narrow-width effect lowers the current of a W = 4 unit that
mirrors the W = 8 bias diode. Every tail unit is now W = 8, the width of the bias
diode. The extracted gm_2m_us is now 65.85 against 67.16 (-1.9 %). Most of what
remains comes from the input pair's W = 2 units, which cost 1.6 % in the same
scratch run. gm_ratio is 1.990 on both.

## Output common-mode current off by 0.8 uA with the folding sources in 5 um units
Drawing the folding sources (W = 10) as two units of W = 5 moved the
common-mode current of each output by +0.78 uA in a scratch schematic run of the
gm bench at tt (outputs held at vcm), against -0.02 uA without the split. The
units no longer match the W = 10 bias device that they mirror. The folding
sources, the steered sources and the CMFB diode are now drawn as one unit of
the schematic's width each. The extracted gm then gives +0.04 uA.

## vcm above its window at the hot crossings with high resistors
vcm was the VGS of an input-device replica standing on Rcm (res_high_po) that
carried the PTAT reference, so its drop was the product of the current and the
sheet resistance. The bias bench gave vcm = 1.111 V at xs_hot_high and 1.117 V at
xf_hot_high, above the 1.05 V of the vcm row, and 0.852 V at xs_cold_low.

The drop is now made from transistors that track the tails. Mgcm, an nfet_01v8
diode at a fifth of the tail replica's W/L, carries 4 uA. Mfcm, an
nfet_01v8_lvt follower, takes its gate and sets ycm, the source of the
input-device replica Mcm. Mtcm, a replica of one tail, sinks both branches at
8 uA. ycm is the VGS difference of Mgcm and Mfcm. It holds about one tail
overdrive from the 5:1 ratio, plus the threshold step between the two device
types, which stays near 0.1 V at every corner. After the change, the bias bench
(schematic, `signoff sim crossings/snogmc_crossings.toml bias` at the eight
corners) gives vcm from 0.881 V (xf_cold_high) to 1.013 V (xs_hot_high).

The tables give the least saturation margin (VDS minus the simulator's vdsat, in
volts) over gm1, gm3 and gmq in both ranges. They come from an operating-point
deck of the section at the eight corners (schematic, run through signoff sim with
the crossings corners, with the OTA and CMFB sizes of the offset entry above). The corners are, in
order, tt, ss_cold, ff_hot, xs_cold_low, xs_hot_high, xf_hot_lowv, xf_cold_high
and xf_hot_high.

| Figure | tt | ss_c | ff_h | xs_cl | xs_hh | xf_hl | xf_ch | xf_hh |
|---|---|---|---|---|---|---|---|---|
| Before: vcm (V) | 0.969 | 0.916 | 0.999 | 0.852 | 1.111 | 0.992 | 0.909 | 1.117 |
| Before: tail | 0.135 | 0.113 | 0.133 | 0.053 | 0.164 | 0.117 | 0.147 | 0.236 |
| Before: folding sources | 0.215 | 0.176 | 0.230 | 0.107 | 0.267 | 0.219 | 0.216 | 0.355 |
| Before: PMOS cascodes | 0.332 | 0.324 | 0.402 | 0.466 | -0.100 | 0.067 | 0.639 | 0.150 |
| After: vcm (V) | 0.945 | 0.913 | 0.978 | 0.913 | 1.013 | 0.972 | 0.881 | 0.978 |
| After: tail | 0.113 | 0.110 | 0.112 | 0.110 | 0.090 | 0.100 | 0.123 | 0.112 |
| After: folding sources | 0.159 | 0.106 | 0.208 | 0.106 | 0.174 | 0.200 | 0.138 | 0.208 |
| After: PMOS cascodes | 0.415 | 0.397 | 0.449 | 0.398 | 0.107 | 0.107 | 0.746 | 0.448 |

Three attempts came before the kept one, each run at the eight corners with the
same deck.

1. A diode at a quarter of the tail's W/L (nfet_01v8 W=2 L=4) with a follower at
   the tail density (nfet_01v8 W=8 L=4), and the same pair in pfet_01v8 for vcp.
   vcm was 0.743 to 0.868 V and the tails were 0.044 to 0.095 V into triode.
   In moderate inversion, and with the body effect of the follower, the VGS
   difference came to about one saturation voltage and left no margin.
2. The same with a sixteenth of the W/L (L=16, and L=8 for the pfet diode). The
   drop grows with the overdrive, so the spread came back: vcm 0.918 to 1.197 V.
   The pfet_01v8 diode needed a VSG near 1.6 V, so its current sink was 0.080 V
   into triode at xs_hot_high, and the PMOS cascodes were 0.038 V into triode.
3. An nfet_01v8_lvt follower over the nfet_01v8 diode at a fifth of the W/L,
   which is the kept NMOS side: vcm 0.881 to 1.013 V, tails 0.088 to 0.121 V
   above saturation. On the PMOS side a pfet_01v8 diode at an eighth of the W/L
   gave the folding sources 0.057 to 0.102 V, but left the diode's current sink
   only 0.029 V at xs_hot_high. A pfet_01v8 diode under a pfet_01v8_lvt follower
   made the threshold step depend on temperature, and the folding sources ranged
   from 0.066 V to 0.296 V.

The kept PMOS side has both devices in pfet_01v8_lvt. Mgcp, the diode, has a
ninth of the follower's W/L (W=2.5 L=4.5 against W=10 L=2), and Mscp, a
folding-source replica at 8 uA, feeds Mcp and the follower. This replaces Rcp.

## PMOS output cascodes in triode at ss, 1.62 V, 85 C, high resistors
The folding sources stood on the drop of Rcp, so at xs_hot_high their VSD grew to
0.43 V while vcm rose to 1.11 V, and the PMOS cascodes were 0.100 V into triode.
The VGS-difference drop above fixes both. The cascodes now keep 0.107 V at
xs_hot_high and xf_hot_lowv. With the change, the DC gain of the section (ac
bench) is within 0.01 dB of 0 dB at the eight corners, and the CMFB loop gain of
node B (cmfb bench) is 49.7 dB in the 1 MHz range at xs_hot_high. The crossings
run before the change, with the earlier OTA sizes, gave -0.196 dB and 32 to
33 dB there.

## Precharge level off vcm at the crossings
The precharge replica in the wake cell was an lvt input-device copy on Rreplica,
fed from vdda through Rfeed, so its level followed the supply. Rreplica is
removed, and the 32 units are nfet_01v8_lvt diodes (W=1 L=10) on vssa. A copy of
the new vcm generator was not used, because it needs the reference current,
which is still settling during pre. With the new bias, the replica level (an
operating-point deck of the wake cell held in pre on its own bias cell) stands
from -15 mV to +143 mV off vcm, against -67 mV to +197 mV for the old replica.

A first size (W=1 L=7.5) put the level within 71 mV of vcm on both sides, but
wake-up at xs_hot_high (system bench) took 2.044 us, over the 2 us stretch row.
The old replica gave 1.952 us there. The outputs fall by 0.1 to 0.2 V when pre
ends, until the CMFB turns the steered sources back on, so a level slightly above
vcm settles sooner. With L=10 the system bench at xs_hot_high gives 1.736 us.

## Thin CMFB sense margin at ss, 1.62 V, 85 C, high resistors
With the sizes of the offset entry and the vcm generator above, a scratch
operating-point deck of the section at xs_hot_high (schematic, run through
`signoff sim` with the crossings configuration) leaves the CMFB tail 9 mV above saturation and puts the
vcm-side sense device Mrp 21 mV into triode. The sense pairs run at twice the input
pair's density and the vst diode is a regular pfet, so vst sits low there. No row
fails: cmfb_pm is at least 61 deg at every corner and crossing. No fix is made yet.

## gm netlisting failed once its wire loads were removed
With the wire capacitors taken out of gm.sch for LVS, xschem exited with status 10
and logged "undriven node: vst", because vst was an input pin of both the ota and
the cmfb symbols and nothing else touched it. vst is the cmfb's output, so its pin
in cmfb.sch and cmfb.sym is an output now.

## Sink current from a differential sweep
The first replacement of the @m reads in the ota bench took each sink current as
the output current with its cascode cut off by a large differential input. It
matched the @m figure at tt (4.537 uA) but read 6.36 uA against 6.57 uA at ff_hot,
where half the tail current is less than the sink current, so the cascode never
cuts off. The bench reads each PMOS cascode through a replica driven by its net
voltages instead, which gives 4.538 uA and 6.566 uA (`signoff sim` of the ota
bench, schematic).

## gm configuration failing on an undrawn bias cell
Listing the bias cell in signoff/gm.toml with an empty layout, so that the gm bench
could use it, failed the gm_ratio row with "bias has no layout yet". The bench now
includes the bias cell's netlist as a subcircuit that the Makefile writes from
xschem's, and gm is the configuration's only cell.

## Model a quarter of a decibel low at 10 MHz with a one-pole gm
With y21 = -gm / (1 + s tau), fitted from 0.2 to 6 MHz, the model fell 0.25 dB
below the transistor section at 10 MHz and 1.3 dB at 20 MHz at tt, so the
alternate-channel figure of the 2 MHz range was 1.4 dB low. The extracted gm's
y21 keeps a flat magnitude up to 30 MHz while its phase lag grows in proportion
to frequency (12 degrees at 10 MHz), which is a delay rather than a pole. The
model uses y21 = -gm exp(-s tau), fitted from 0.2 to 20 MHz, and agrees within
0.36 dB at every corner and crossing. fc_err_pct was below 0.7 % with either form.

## Transfer sweep slow under the sign-off settings
A `dc` sweep of a transconductor's input took 65 to 100 s at the hot corners
under `signoff sim`, against 1.6 s in a plain ngspice run, because with
ngbehavior=hsa every point started over with gmin stepping (165 times in 161
points). The model bench now sweeps the input by a 200 us ramp in a transient,
slow enough to be quasi-static. It gives the same first- and third-order
coefficients within 0.05 % and takes about 3 s.

## Model Q of an overdamped section
With GmQ's range wires crossed (the planted fault gmq_range_crossed), the model
printed Q = 0.50 and f0 = 0.40 MHz in the 1 MHz range, where the section has
Q = 0.35 and f0 = 0.97 MHz. The pole search looked for one complex pair and
stopped on the first of two real poles. It now deflates that pole, finds its
partner, and takes w0 = sqrt(p1 p2) and Q = w0 / -(p1 + p2). A known-answer test
at Q = 1/3 holds it.

## Metal 3 below minimum area at a side pin of the routed sequencer
The kit's KLayout deck found one m3.6 at the ready pin on the right edge. The
flow writes a met3 pin on a side edge to the GDS as pin purpose only, without
drawn metal, and the via landing and the short stub into the pin came to
0.13 um^2. The pins are now placed on the top and bottom edges in met2, and the
kit's DRC is part of the seq_flow violation count.

## Delay cells as port buffers
buffer_ports picked sky130_fd_sc_hd__clkdlybuf4s15_1 for all seven ports, about
1 ns at ss on the outputs and 8 transistors each. BUFFER_PORTS_ARGS names
sky130_fd_sc_hd__buf_2 now.

## Hold at the range synchroniser input
With the input budget's minimum of 0 ns, rng_req reached range_meta with 0.069 ns
of hold slack at the fast corner, under the 0.1 ns margin. The flow's repair
after the clock tree added one dlygate4sd3_1, and the worst hold slack is now
0.157 ns at the fast corner.

## Gate netlist with supply pins
Yosys write_spice orders a kit cell's pins as its Verilog model does (Y, A, B, C,
VPWR, VGND, VPB, VNB), not as the kit's SPICE subcircuit (A, B, C, VGND, VNB,
VPB, VPWR, Y), so it cannot write the netlist over the kit's cells. OpenROAD's
write_cdl with the kit's SPICE as masters orders the cell pins right, but lists
the block's ports alphabetically, names the supplies VDD and VSS, keeps escaped
bus names (settle_count\[3\]) and the tap cells. flow/netlist.tcl renames the
supplies to vccd and vssd, makes every name SPICE-safe, drops the tap and filler
cells and remakes the ports in the order clk rst_n pd_req rng_req pd pre rng ready
vccd vssd before write_cdl, and checks the order it gets. write_verilog after
those edits listed every port twice, because the timer's view of the block is
not updated, so the Verilog is written first. The project's own gate netlist
writer and its tests are retired.

## Burst testbench stimulus fell through its case
A `case` on a `string` variable matched no branch in Icarus 13, so every stimulus
line of the burst testbench fell through. Icarus compares string variables wrongly
in a case. The name is read into a 64-bit vector now, which compares correctly.

## Sequencer preset unseen at time zero in the burst testbench
With pd_req and rst_n set in their declarations, the sequencer's preset saw no
edge, and pd stayed unknown until the first clock edge, because declaration
assignments raise no event at time zero. The testbench drives rst_n, pd_req and
rng_req from x at 1 ns.

## Clock restart drawn before its stop
A clock restart drawn one cycle after the stop could fall before the stop itself,
which left the clock stopped over several cycles (7 of 1200 in the first draw).
The stop is up to 85 ns into its cycle and the restart as early as 66 ns into the
next. A restart now comes at least two cycles after the stop, and a test checks
that clock, pd_req and rng_req events alternate.

## Settling fits that missed the bench at ready
A single exponential fitted from the event on missed the range change down by
0.35 mV at ready (4.03 against 4.37 mV at tt), and the wake-up fits missed the
ringing of the differential output by 55 mV, because the early hump and ringing
are not exponential and a relative weighting favoured the tail. The fit now starts
at half the bench's own ready age, is judged from 0.9 of it, and takes two
exponentials when one misses by more than 0.1 mV. At ss_cold the two-exponential
fit of the change down then stopped in a local minimum (0.20 mV residual). A 10 mV
weighting floor and a full start grid with five refined starts give 0.014 mV.

## Burst record misses after back-to-back range changes
At xs_hot_high the burst record put 5 of 1734 ready rises over 10 mV (worst
10.98 mV, cycle 466, with range changes down, up and down 22, 20 and 16 cycles
before ready). The record sums each change's own fitted response, which for
changes back to back counts the early, unfitted part of each and does not let the
later range speed up the earlier change. A one-off transistor run of cycle 466
from a scratch deck, not kept in the project, gave 7.23 mV at xs_hot_high and
3.46 mV at tt, against 10.98 and 5.44 mV from the summed fits at the same ready
time. Nothing in the design was changed. The record flags such changes, every miss
is one, the target fails on them, and signoff/pending lists the record.

## CMFB vcm-side sense devices in triode
With a regular-VT CMFB diode (Md, pfet_01v8 34/3.5) vst sat at vdda less about
1.2 V of VSG, 0.36 V at ss_cold and 0.50 V at xs_hot_high. The vcm-side sense
devices (Mrp, Mrn) drain into vst, so they stood 15 mV above their saturation edge
at ss_cold and 21 mV into triode at xs_hot_high, and the CMFB tails only 8 mV
above theirs (opmargin bench, eight corners, schematic). Widening the sense
devices to W 8 alone moved the margin from the tails to Mrp and Mrn and cost the
CMFB 15 degrees of phase margin. Md and the steered folding sources are now
pfet_01v8_lvt at the same sizes, which lifts vst by 0.46 V at ss_cold, and the
sense devices are W 3, which lowers their VGS enough to give the tails 84 mV. The
least margin of the signal path is now 78 mV (the sinks at xs_cold_low,
doc/opmargin.md). CMFB phase margin fell from 65.2 to 55.7 degrees at ff_hot on
the schematic. Offset sigma read 5.32 mV in 30 samples at tt on the schematic,
against 5.53 mV with the regular-VT diode, but 8.34 mV with only gm extracted and
7.18 mV in the sign-off run with every leaf extracted, against 5.20 mV before the
change. Each count of devices redraws every sample, so the spread between these
readings is partly that of 30 samples, and the lvt steered sources' larger
threshold mismatch was not separated from it. The offset row is a stretch row
and stays met, with 0.8 mV of margin.

## Output common mode riding on the supply
At ss_cold the output common mode moved 80 mV per volt of supply ripple at 100 kHz
(cmpsr bench), four times the figure at tt. A probe of the section at ss_cold gave
the bias lines the same ripple as at tt, and a single gm with its outputs held at
vcm gave the same common-mode current from the supply at both corners. The
difference was the drain conductance of Mrp and Mrn near triode, 1.95 uS at
ss_cold against 0.25 uS at tt: their drains sit on vst, which follows vdda, so
every volt of ripple reached the CMFB as 86 mV of sensed error. With the sense
devices back in saturation (entry above) the output common mode moves 16 to 21 mV
per volt, of which vcm itself moves 14 to 18, and the new row holds 32 dB at
xs_hot_high against 30.

## Wake-up common-mode overshoot
During the precharge the output common mode rose to 1.22 V at tt and 1.35 V at
ff_hot, 0.28 and 0.37 V above its final value. A probe of the precharge currents
showed the replica taking 198 uA at 1.3 us against 94 uA from its feed: about
100 uA flowed into it from the integrator nodes, because the boost pulls vsp down
to full current in the fixed folding sources about 100 ns before the sink and
tail lines (10 pF on vsn) come up, while the steered sources are still off. The
32-unit replica at 4 uA a unit, in strong inversion, rose 0.27 V under it. Less
boost made it worse (0.55 V at ff_hot with no boost), because the imbalance then
lasts past the end of pre. The replica now runs at 1 mA in 128 units of 2/8, so
the same current moves it by about 35 mV, and its level sits between 0.12 V
under and 0.04 V over vcm instead of up to 0.15 V over. On the way, 128 units
of 1/10 at a quarter of the feed resistance gave a rise of 0.21 V at ff_hot, and
the same units at L 7 gave 0.105 V. The largest rise is now 79 mV at ff_hot (scratch section deck, eight
corners, schematic), and wake-up takes 1.51 us at xs_hot_high against 1.19 us
before, because the level there starts 0.12 V under vcm.

## Back-to-back range changes summed as settled steps
The burst record of 84ac397 put 5 of 1734 ready rises over 10 mV at xs_hot_high
(worst 10.98 mV in cycle 466), each after range changes down, up and down within 6
cycles, which no transistor run covered. The range bench now makes that pattern after
its change up (down, up 2 cycles later and down 4 cycles after that) and prints the
error when ready rises as b2b_ready_err_mv. On 84ac397, rebuilt in a scratch copy, it
gave 7.09 mV at xs_hot_high against 9.45 mV for a single change down
(`signoff sim signoff/snogmc.toml range --corner xs_hot_high`), while the record's sum
of fits at the same ready time gave 10.98 mV. A scratch deck of ten patterns at
xs_hot_high on the netlists of 13043c8 (single changes each way, and groups of two to
four changes 1 to 14 cycles apart) gave at most 3.33 mV after changes back to back,
against 3.35 mV for a single change down and 1.01 mV for a single change up. The
signed sum of the fits was up to 3.5 mV off in those patterns, had the wrong sign in
four of them and was too small in two.

The section was not at fault. Each fit starts from a settled section, but a change
that the next one follows within its fit's delay has not settled when slice B is
switched back. A change down kicks vtn, vsn, vcp and vcn by 22 to 97 mV at
xs_hot_high, and they take about 750 ns to come within 1 mV, so the second change
takes back part of the first one's kick and the responses do not add. A first mend
left such a change out of the sum. It matched the range bench, but with the fits
listed in the record of 84ac397 it gave 8 misses in place of 5 (12.7 mV in cycle 812),
because it kept a change whose reversal it dropped. A ready rise after changes back to
back is now judged by the bound instead, which adds the magnitudes of every part and
was not below the transistor error by more than the fits' residuals in any of the ten
patterns, and the record checks the bound against the range bench's pattern at every
corner. The sequencer and the circuit were not changed for this. With the netlists of
13043c8 a single change down gives 3.35 mV at xs_hot_high in place of 9.45 mV, and the
record has no miss (worst 5.59 mV, the bound of cycle 648).

## Routed sequencer unmatched in LVS
Given the routed GDS as its layout, the sequencer failed signoff's LVS, first
because its supply labels read VDD and VSS against vccd and vssd in the gate
netlist, then because every signal port lacked its devices. The flow draws each
port's label on a pin-purpose shape that reaches past the end of its wire, and the
extraction reads drawn metal only, so the labels floated. flow/supply_labels.py
now writes build/seq/snogmc_seq.gds with the supply labels renamed and the pin
shapes copied onto their drawing layers, and the sequencer extracts and matches
(`signoff extract signoff/snogmc.toml snogmc_seq`).

## Planted GmQ range fault unseen once GmQ was drawn
The gmq_range_crossed fault crossed the range wires in xschem/gmq.sch. With GmQ
simulated from its layout, the schematic no longer reaches the section, and a
first layout version that only swapped the order of the rng and rng_n ports left
fc_1m met (0.817 MHz at xs_hot_high), because signoff joins ports by name. The
patch now takes the slice-B switch gates of the drawn GmQ from the opposite range
line in layout/gmq.tcl, and fc_1m catches it.

## Rows unread in the first runs
The dynamic-range goal was written as 20 log10 of a ratio, and signoff's goal
formulas take no logarithm, so the first .ci/run of e189703 failed on goals. It is
now recorded as the plain ratio. The first crossings run read wake_cm_rise as
unmeasured at xf_hot_lowv, where the rise is 0.18 mV and signoff took the small
value for a missing unit prefix. The system bench now lists ocm_rise_mv as printed
in mV, as the range bench does for its errors.

## Whole-IP benches near their time-outs
Alone on 8 cores the system and range benches took 914 to 1092 s a corner against
their 30-minute time-outs, and on a machine loaded about twice over they missed
them. Almost all of that time goes to the sequencer's clock edges: in a 3 us scratch
copy of the system deck at tt each edge took about 50 accepted and 16 rejected time
points, and with the clock held the same deck ran ten times faster. No single edge
can be skipped, so each deck now solves with KLU, which took the scratch run from
195 s to 125 s with the same time points, and saves only the nets it measures. The
range bench's back-to-back changes moved into a deck of their own (range_b2b) that
wakes up in the 2 MHz range and starts them after the same settled interval, and the
system bench stops at 12 us, where its analysis window ends. At tt with the
extracted leaves of 8cbdc22 (`signoff sim`), system took 504 s, range 575 s and
range_b2b 446 s, each run beside other simulations, and their figures matched those
of the default solver in the sign-off run of 7680b94 to the digits that the README
prints (function -0.015 dB, wake 1.10 us, wake_cm_rise 35.4 mV, range_ready_b2b
1.92 mV).

## Source line ahead of the sinks during pre
The iref boost pulled vsp, the folding sources' line, to five times its current
about 100 ns before vsn (about 10 pF of gates) and vtn had started to rise. The
fixed folding sources then pushed up to a few hundred uA into the nodes, so the
replica needed 1 mA in 128 units, and the output common mode still rose 121 mV
above its final value at ff_hot in the 2 MHz range, with a 1.71 mA peak in the
supply (wakeup bench on the schematic of 8cbdc22's wake cell). Each of vsn and vtn
now has its own lift, a PMOS and a res_high_po from vdda that runs from the start
of pre and stops once a sense device of the line's own type outruns a 1.4 uA
pull-up, at about a third of the line's current. The boost now ends on a vsp
sense. The replica is 32 units at about 250 uA, the worst rise is 38 mV
(xf_cold_high, 2 MHz range) and the worst supply peak 0.75 mA (ff_hot), both from
the wakeup bench with the extracted leaves.

## Lifts started late at ss, -40 C
In the first cut each lift's trip node was pulled up by a 0.42/16 PMOS only, so
with the extracted wiring the lift began about 0.2 us after pre rose at
xs_cold_low, and the 2 MHz rise was 72.6 mV against 0.4 mV on the schematic. The
trip node is now set during power-down and the lift is gated with pre, which gives
3.1 mV there.

## Latch-up rule on wide sense devices
The lifts' sense devices, W 8 and W 10 as single units, broke Magic's LU.2 and
LU.3 tap-distance rules. Each is now two units.

## Resistor density sets the wake cell's width
A res_high_po that drops the whole supply at 100 uA/um or less must be about 53 um
long or more. The old feed (W 2.85, up to 0.9 mA/um) and boost (W 0.35, about
250 uA/um) resistors were past the preferred limit of the kit's documentation of
its P+ poly resistors, and their replacements (feed W 5.73 L 64.5 at up to
91 uA/um, boost W 1.41 L 82 at 63 uA/um, lifts W 1.41 L 93 at 79 uA/um, peaks
at ff, 85 C from 0 V probes in a scratch copy of the wakeup deck on the schematic)
set the cell's width. The wake cell shrank only from 15135 to 13637 um^2.

## Offset held up by the lvt steered sources
The offset sigma read 7.18 mV in the sign-off run of 7680b94 and 6.75 mV over 200
samples on the schematic at tt. Runs with one group's area quadrupled at a time
split the variance into about 4.7 mV from the lvt steered folding sources, 2.7 mV
from the fixed sources and 4.1 mV from the pair and the sinks. The steered area
could not simply grow, because the vst pole sets the CMFB's phase margin, and at
four times the area it fell to 27.5 degrees at ff_hot. Moving part of each source's
current from the steered to the fixed part (4.9 and 2.95 uA to 4.2 and 3.65 uA)
lowers the loop gain, which freed room for a larger steered device (23/4.18,
96 um^2, with the CMFB diode at 41/4.18). With the pairs at 72 um^2 the default
seed read 4.15 mV, and seeds 2 and 3 read 5.07 and 4.60 mV (`signoff sim
signoff/snogmc.toml offset --corner tt`, 30 samples, extracted leaves of 43ab355
with the wake cell of 8cbdc22), at the same supply current. Over 200 extracted
samples the sigma is 5.25 mV, so a 30-sample reading varies by about 13 %. With
the final wake cell the sign-off run of 0529105 reads 5.26 mV, and seeds 2 and 3
read 4.79 and 4.56 mV (`signoff sim`, the same netlists). The
larger pairs lower fc by about 4 % at tt and cost 1.25 dB of HD3 at xs_cold_low
(-35.75 dBc), and gm and gmq grew by 19 and 21 % in area. They also raise the
section's Q: the model puts it at 0.763 and 0.803 at tt in the 1 and 2 MHz ranges,
against 0.718 and 0.735 before, and at 0.827 at ff_hot in the 2 MHz range, about
0.33 dB of passband peaking (`make model-records` on the netlists of 0529105 and
of e189703). The transistor section's .ac now lies up to 1.8 dB under the model's
attenuation at the alternate channels, against 0.2 dB before, while the cutoffs
still agree within 0.62 %. Neither is a row of the section, and the cascade's Q
row will have to mend the first.

These attempts were not kept (schematic, 200 samples, phase margin at ff_hot): a
steered share of 2.3 uA gave 5.92 mV but left the output common mode 42 mV under
vcm, outside the ocm row; CMFB tails at 10 uA gave 5.15 mV at 52.0 degrees for
16 uA more supply; steered sources at a higher overdrive gave 5.16 mV at 50.8
degrees; pairs of 144 um^2 gave 5.24 mV but moved fc by 6 to 9 % and HD3 at
xs_cold_low to -35.1 dBc.

## Fixed folding sources limited by the vsp load
A larger fixed part lowers the offset further, but every bias line is mirrored
through vsp, so more gate area on vsp delays vsn and vtn at wake-up. In a scratch
section deck at ss_cold, fixed sources of 21.6/3.5 gave 4.98 mV but a 2.68 us
wake-up and a 229 mV common-mode rise, against 1.15 us before; 18.3/3 gave 1.55 us
and 17.3/3.46 gave 1.73 us with a 56 mV rise. 15/3, 1.25 times the old area, gave
1.02 us and is kept.

## Pair width off the device grid
A pair of W 6.93 drawn as two units came out at 3.47 um a unit, on the layout
grid, so the layout held W 6.94 against 6.93 in the schematic. The schematic now
uses 6.94.

## Power-down current with the clock running
With the 16 MHz clock running through power-down, the IP drew 13.9 uA at ff_hot,
13.83 uA of it on vccd, because every flop of the sequencer was clocked straight
from clk, and the ipd bench stopped the clock 35 ns after pd_req, so it never saw
this. Every flop now takes its clock from the kit's gate cell
(sky130_fd_sc_hd__dlclkp_1). The gate opens whenever a flop can change (pd, the
precharge count, a settle count or ready still low, or a range request not yet in
rng) and is shut otherwise, in power-down and while the section is awake and
settled. The enable moves between clock edges only through power-down or rng_req,
when every flop that the outputs show already holds its next value, so the outputs
move on the same edges as with a free clock. The ipd bench now runs a copy of the IP
with the clock stopped and a copy with it running, and takes the larger: 0.492 uA
with the clock running and 0.084 uA stopped at ff_hot (ipd bench, extracted, run
of e10fc90). Shutting the gate while the section is awake and settled also takes
the sequencer's share of idd from 11.9 to 0.87 uA at tt (idd bench, extracted, run
of e10fc90).

## Two-copy ipd deck too slow
With both clock cases on the old 8 us schedule, the ipd deck took 16 min 15 s at
ff_hot, over half of its 20-minute time-out, because each step costs twice as much
with two copies and the running clock holds about 50 steps a period. With KLU the
7 us deck, which averages from 4 to 6 us after pd_req where the section's leakage
has settled, took 468 s. A 4 us deck averaged too early: the section's vdda
current is still falling 1 to 3 us after pd_req, and the stopped case read
0.151 uA against 0.084 uA settled.

## ngspice reads > as a redirection
In a .control block, `let z = a > b ? a : b` treats `>` as output redirection: it
wrote empty files named after the operands and returned the wrong value without an
error. The ipd bench takes the larger of its two cases as (a + b + abs(a - b)) / 2.

## Precharge level apart from vcm
With the line lifts in place the replica was still an lvt diode fed through a
resistor, so its level fell with supply and resistor spread while vcm rises about
0.9 mV/K with the PTAT reference. When pre ended the nodes sat 23 mV under their
final common mode at tt, 48 to 56 mV at ss_cold and 130 mV at xs_hot_high (wakeup
bench, extracted, ec8d561), and the CMFB took about 0.3 us to pull them up, which
lengthened the wake-up at ss_cold from 1.09 to 1.36 us. The level is now a
regular-VT diode at the length of the vcm generator's input replica, fed with
48 uA mirrored from iref, and an lvt five-transistor buffer drives the nodes from
it. While the boost runs, iref carries the boost, so the mirror is held off and a
res_high_po (W 1.41, L 93) feeds the level, and the feeds change over about 35 ns
after the boost ends. The nodes now sit at most 31.6 mV under final when pre ends
(ss_cold, 2 MHz range) and the wake-up takes 1.22 us at ss_cold and 0.70 us at
xs_hot_high (wakeup and system benches, extracted, runs of 9abb08f). Two earlier
tries were not kept: a level copied from the vsp line settled too slowly (56 mV
under final at xs_hot_high, schematic), and an iref mirror held at one eighth
during the boost left the level 128 mV low at ss_cold in the wake_level bench,
where the boost ends late. The level generator and buffer make wake larger, 18525
um^2 against 13637 um^2 with the resistor-fed replica, and they cost power-down
current: the wake cell alone draws 0.22 uA at ff_hot in power-down against 0.26 nA
before (wake bench, extracted), which raises the ipd row from 0.492 to 0.724 uA
(sign-off run of 0529105). The source is most likely the leakage of the lvt
devices of the level generator and buffer, and was not traced further.

## Level switch in triode at 1.62 V
A pfet_01v8 series switch (W 2, L 0.35) carrying the 48 uA level current pushed the
mirror's outputs into triode at ss, 1.62 V, because of its threshold near 1 V, and
the level sat 27 mV low at ss_cold. An lvt switch of W 8 mends it.

## Feed overlap and kicks at the hand-over
The delayed node drove the mirror's switch directly while the resistor's switch
went through an inverter, so both fed the level for a while, which gave a 110 mV
spike on the level and a 95 mV rise of the output common mode at tt (extracted).
A second inverter now switches both on one sharp edge. Mirror units of L 2 put
2.3 pF of gate on the switching node, and their drains kicked the level about
80 mV over for 30 ns, so they are L 1. A 15 ns delay handed over before iref had
settled at ff, with a 46 mV rise at ff_hot on the schematic, so the delay device
is L 3, about 22 ns at ff and 35 ns at tt.

## Buffer tail from a resistor
A res_high_po tail starved the buffer at ss_cold (45 mV under final in the 2 MHz
range) and overfed it at ff (0.86 mA supply peak). The tail is now an nfet whose
gate sits on the level, with the buffer sourcing up to twice its tail.

## Wake layout rules
A res_high_po of W 0.35 connected to none of its nets and broke the metal1 spacing
in the resistor lanes, and W 1.41, as the lifts use, routes cleanly. The latch-up
rules failed twice, on P diffusion too far from an N tap in the PMOS row that
carries the most tracks, and on N diffusion at the far end of the logic row once
it became the longest. The level mirror has its own PMOS row, and the buffer's
tail switch moved into the buffer row.

## False glitches in a scratch sequencer run
A scratch run of the routed sequencer alone at ff with ngspice's default
integration showed a false dip on pd and a 2 V spike on ready at clock edges. Both
went away with `method=gear trtol=1`, which the seq_spice bench already uses, so
the scratch figures of the clock gate were taken with those settings. The
whole-IP benches were not inspected for such spikes; their ready edges fall where
the RTL puts them (range_ready_low 3.02 to 3.04 cycles in the sign-off run of
0529105).

## Idle gate case started too early
The testbench's first idle case counted 3 of 20 cycles with the gate shut in
place of 20, because it began while a range request was still on its way and
wait_ready returned before ready fell. The case, and the range loops, now wait for
the range change to finish first. The clock-gate patches of the planted faults
stopped applying after the RTL moved and were regenerated from edited copies.

## Q above 0.707 from the transconductors' delay
With the F4 input pairs (6.94/10.4) the extracted gm has an excess delay of 6.2 ns,
against 3.3 ns before. Most of it is the pair's own transcapacitance, about
(4/15) W L Cox = 0.16 pF over the device's 34 uS, because the drain charge follows
the gate through the long channel. A scratch copy of the schematic gm with 0.16 pF
more from each gate to its own drain raised the fitted delay by 4.7 ns, as that
estimate predicts. The ac bench's Q (the magnitude at the -90 degree point over
the DC gain) read 0.74 to 0.83 over the sign-off corners, and the delay lifts the
2 MHz range most.

A first repair put a 2 kOhm res_high_po in series with every integrating
capacitor and took 0.5 pF off node A's capacitor. Q then read 0.675 to 0.741 in
the 1 MHz range and 0.677 to 0.768 in the 2 MHz range (ac bench, extracted
leaves, five corners), so the 2 MHz range still missed 0.7425 at ff_hot and
xs_cold_low. The model, fitted at each corner, shows why: with the resistors and
capacitors held at their typical values the spread over the corners is 0.708 to
0.724, so nearly all of it is the kit's resistor and MIM corners, which move the
resistor's phase lead by about 25 % each way, paired against Q at ff_hot and
xs_cold_low. The resistor's zero near 16 MHz also costs 7 dB of attenuation at
20 MHz in the 2 MHz range. The gmq/gm ratio of the extracted cells adds 1.5 %
each way (1.404 at ff_hot to 1.447 at ss_cold, against 1.413 to 1.419 on the
schematics), from the narrow-width effect on gmq's wider units.

## Hand-typed ota_q widths off the grid
ota_q.sch is now typed out from ota.sch by scripts/scale_ota.py. The hand copy held
22.624 (tails and PMOS cascodes) and 11.312 (NMOS cascodes), which are off the
0.005 um grid, 8.484 for the sinks and 9.8 for the pair (9.813 by the factor). The
script rounds each width so that every unit that the layout may draw lands on the
grid, and gives 22.62, 11.31, 8.485 and 9.81. The gmq netlist changed in these
widths only, by at most 0.1 %, and gm_2m_us moved from 94.793 to 94.830 at tt
(gmq bench, schematic, before and after). `signoff extract signoff/gmq.toml gmq`
still matches the drawn gmq, whose layout/gmq.tcl keeps the old widths within the
1 % that LVS allows. The table in layout/gmq.tcl should take the new widths when
gmq is next drawn.

## GmQ sinks of the Q 1.307 section narrower than their unit
At 0.765 times the widths, the cascode sinks of ota_q1307 (Mkpa, Mkna, Mkpb, Mknb)
come out at W 4.59, L 16, against the 6 um unit of Msn in the bias cell that they
mirror, so they break the narrow-width rule. The script types them out as scaled
and says so beside each sink. Against 0.765 times the current of a 6/16 unit at the
bias cell's vsn and the sinks' VDS of 0.43 V (plain ngspice deck, corner models),
4.59/16 carries 2.6 % less at tt, 3.8 % less at ss, -40 C and 1.9 % less at ff, 85 C.
In the gmq1307 bench (schematic, build/scratch configuration) the output
common-mode current with the sense at vcm, icm_2m_na, reads +208, -24 and +416 nA
at tt, ss_cold and ff_hot. gm reads -41, -351 and +239 nA in a scratch copy of its
bench with the same measure.

Holding W at 6 um and stretching L to 20.915 keeps W/L, but the kit's models end
at L = 20.2 um and ngspice finds no model for it. The other candidates, each run
the same way:

| Sinks | Unit rule | Current against 0.765 x 6/16 (tt, ss_cold, ff_hot) | icm_2m_na (tt, ss_cold, ff_hot) |
|---|---|---|---|
| 4.59/16, as typed out | broken | -2.6, -3.8, -1.9 % | +208, -24, +416 |
| 6/20 | kept | +4.8, +4.9, +4.8 % | not run |
| 5.74/20 | 4 % narrower than the unit | -0.2, -0.3, -0.1 % | +60, -183, +280 |
| two 6/10.46 in series | kept | -5.5, -4.8, -6.0 % | not run |
| 6/16 at 4 uA, folding sources and their switches at 0.8825, cascodes and sink switches unscaled | kept | one unit | -1, -272, +241 |

The last is the smallest change that keeps the rule: the sinks stay one Msn unit at
their 4 uA, and the folding sources carry the pair's 3.06 uA on top, so only the
pair and the tails scale by 0.765. gm_2m_us is 51.34 against 51.21 uS at tt. It
costs about 4 uA of supply in the 2 MHz range (from the branch currents, not
simulated) and about 30 % more noise power from the sinks. It is not applied, because it
changes what gmq1307 is (no longer the section's OTA at scaled widths), and the
variants stay a plain width scaling until that is chosen.

## Reference splitter copies low at ss, -40 C
The first cut of refsplit copied the input with an nfet_01v8 10/8 pair into a
pfet_01v8 20/4 mirror. Over the pin sweep of 0.55 to 0.85 V the worse copy error
was 0.81 % at tt and 0.09 % at ff_hot but 2.33 % at ss_cold (refsplit bench on
scratch netlists, schematic). The PMOS diode needed 1.34 V of VSG at ss, -40 C and
1.62 V, which left the NMOS copy 0.28 V of VDS against 0.78 V on its diode, and the
NMOS copy alone was 1.95 % low. The attempts, each run the same way:

| Attempt | Worse copy error (tt, ss_cold, ff_hot) | Power-down at ff_hot | Why it was not kept |
|---|---|---|---|
| pfet_01v8 40/4 mirror | 0.58, 1.90, 0.29 % | 0.07 nA | VSG still 1.28 V at ss_cold |
| pfet_01v8_lvt 40/8 mirror | 1.07, 0.37, 1.67 % | 4.8 nA | Copies at 1.35 V of VSD against 0.66 V on the diode at ff_hot, and the off lvt outputs leak with their pins at 0 V |
| and NMOS self-cascode (10/8 under 20/2) | 0.83, 0.35, 1.29 % | 4.8 nA | Leakage as above |
| and pfet_01v8 4/0.5 output switches | 0.09, 1.63, 0.66 % | 0.03 nA | The switches ran saturated, as cascodes with their gates at 0 V, and left the copies less VSD than their diode at ss_cold |
| kept: 8/0.5 switches, lvt 80/1 cascodes biased by 23 kOhm of res_high_po, self-cascode top 20/4 | 0.06, 0.67, 0.22 % | 0.05 nA | |

Each copy now runs at the VSD of the diode whatever its pin voltage, and the
self-cascode holds the two NMOS at one VDS while the cascode bias node moves from
0.53 V at ss_cold to 1.07 V at ff_hot. At the pin level of the precharge boost
(1.2 V) the copy is 0.74 % low at ss_cold. Over 30 mismatch samples at tt the
worse copy error is at most 1.47 %. The cost is wake-up: about 8 pF of gate on the
mirror line (three 40/8 devices, estimated) give 0.56 to 0.67 us from pd falling until both copies are within 2 %,
which the cascade's wake-up must absorb.

## Point-to-point ringing in the refsplit transient
In one of 30 mismatch samples at tt, the input current of the refsplit bench
alternated between 4.9 and 14.8 uA from one time step to the next until the end of
the transient, so its settling time read 3 us. The small-signal transfer from the
input to a copy is flat up to its -3 dB point of 1.8 to 2.1 MHz at tt, ss_cold and
ff_hot (scratch .ac deck, schematic), and gear integration gives a steady 9.89 uA
in the same sample, so the ringing came from trapezoidal integration. The bench
runs with method=gear, and all 30 samples settle in 585 to 597 ns.

## Section HD3 short of the cascade's budget
The fourth-order cascade needs each section at -39 dBc or better at fc/4 (2 MHz
range, 200 mVpp), with margin at the cold crossing xf_cold_high. The section read
-35.9 dBc at ss_cold and -35.7 dBc at xs_cold_low (hd3 bench, extracted leaves).
A scratch bench of one gm and one gmq with their outputs held at vcm gave the
same third harmonic in the output current as the section gave at its output,
within 0.3 dB at tt, ss_cold and ff_hot, so the attempts below were screened on
it (schematic gm and gmq, `signoff sim` of a scratch configuration) and checked
on the hd3 bench. The cause is the pair's overdrive at -40 C. The PTAT reference
gives 22 % less current there while the mobility rises, so the pair ran at
gm/Id 12.1 at xs_cold_low against 8.8 at tt, close to weak inversion. Every
attempt held the transconductance at tt within 3 %, and attempts 1 to 4 ran on
the schematic gm and gmq.

| Attempt | Change | Scratch bench, xs_cold_low / xf_cold_high | Why it was not kept |
|---|---|---|---|
| 1, degeneration alone | split tails and a res_high_po between the sources, pair W/L 2.7 and 10 at 72 um^2 and 4 uA | -36.1 and -37.1 / -40.1 dBc | At equal current the resistor helps least where the budget is tightest, at low resistance and -40 C. The -39.2 dBc at ss_cold came mostly from 9 % less transconductance at high resistance. |
| 2, cascode current to the pair | 0.9 uA of each sink moved to the pair, no added supply | -39.4 / not run | The least cascode current over the tone fell to 0.93 uA at ss_cold, under the 1 uA row. |
| 3, triode degeneration | nfet_01v8 in triode between the sources, gate on vdda, pair at 5 uA | -40.1 / -38.8 dBc | The device's resistance falls with vdda and at -40 C, so the output current spread from 5.76 to 7.64 uA over xs_hot_high to xf_cold_high (6.75 uA at tt). |
| 4, current alone | pair at 5 uA and W/L 0.49, fixed folding sources 4.5 uA, sinks 3.7 uA | -41.5 / -41.4 dBc | The pair's VGS rose by 64 to 82 mV, and vcm still copies the old density, so the least tail margin fell from 117 to 34 mV at xs_hot_high (opmargin bench, schematic). |
| 5, kept | attempt 4 with the pair at W/L 0.79 and 9.6 kOhm between split tails, about a quarter of the pair's gm fed back, pair area 48 um^2 | -41.5 / -43.3 dBc, extracted | |

The kept design runs the pair at 5 uA and gm/Id 8.5 at tt (6.16/7.79), each
source on its own tail (10.4/4), with five res_high_po stripes (0.35/47.5) from
source to source in gm and seven in gmq. The sinks give 0.3 uA to the pair
(6/17.3, the replica's width), and the fixed folding sources give the rest
(18.65/3). The degeneration keeps the pair's VGS near its old value, so the tail
margin stays at 111 to 122 mV over the eight corners and crossings (opmargin
bench, schematic). The figures below come from the section with the extracted gm
and gmq (`signoff sim signoff/snogmc.toml hd3 ac noise cmfb ota --corner X`, and
crossings/snogmc_crossings.toml for xf_cold_high). The earlier figures come from
the sign-off run and `make crossings` of 0529105, whose leaves are those of
3fd37be.

| Corner | hd3 (dBc) | before | fc_1m / fc_2m (MHz) | noise (uVrms) | cmfb_pm (deg) | cascode_current (uA) |
|---|---|---|---|---|---|---|
| tt | -49.0 | -42.4 | 0.979 / 1.953 | 169.9 | 60.4 | 4.04 |
| ss_cold | -42.7 | -35.9 | 0.887 / 1.761 | 139.4 | 66.1 | 1.98 |
| ff_hot | -53.4 | -47.2 | 1.087 / 2.176 | 196.9 | 56.3 | 5.82 |
| xs_cold_low | -41.7 | -35.7 | 1.150 / 2.283 | 151.1 | 62.9 | 1.81 |
| xs_hot_high | -54.5 | -47.7 | 0.822 / 1.637 | 182.2 | 64.4 | 5.96 |
| xf_cold_high | -43.0 | -35.7 | 0.905 / 1.806 | 140.1 | 60.8 | 2.05 |

The repair buys linearity with current and area. The idd row reads 269.0 uA at
tt against 253.5 uA (idd bench, extracted). gm and gmq grow from 9550 and 11361
um^2 to 11641 and 14312 um^2, for the resistor blocks, the wider folding sources
and, in gmq, the folding sources split in two. The offset row reads 5.60 mV
against 5.26 mV (30 fixed seeds, extracted). Over 200 schematic samples the sigma
rose from 5.63 to 6.34 mV, of which a pair area of 72 um^2 would have saved
0.23 mV. The smaller pair was kept because it lowers the model's excess delay at
tt from 5.5 to 4.0 ns on the schematic. On the extracted cells the delay falls
from 5.7 to 6.4 ns to 4.7 to 5.2 ns over tt, ss_cold and ff_hot in both ranges,
and the model's Q from 0.743 to 0.827 to 0.745 to 0.788 (model bench, extracted
leaves of this design and of 3fd37be).

gm now follows the resistor corner. Over tt, ss_cold and ff_hot it stays within
0.7 % against 4.7 % before (model bench, extracted), but at low resistance and
-40 C it rises 4 % over tt (scratch bench, extracted). With the lighter gate load
of the pair, fc_2m runs from 1.637 to 2.283 MHz against 1.59 to 2.05 MHz, and
reads 1.953 MHz at tt against 1.847 MHz.

The 2 MHz wake-up at tt doubles in a scratch section deck of the wakeup bench
(1.05 us against 0.52 us, extracted gm of both designs). About 175 ns after pre
ends, the output common mode dips 17.6 mV below final against 9.4 mV before
(schematic gm), and so leaves the 10 mV band once more. vtn settles from above,
and the wider tails both load it more and turn its error into more current. The
slowest wake-up is still at ss_cold, 1.33 us in the 1 MHz range and 1.25 us in
the 2 MHz range, and the system bench at tt reads 0.456 us against 0.448 us.

## Multiplier of the degeneration stripes lost in a transient
A first scratch netlist gave each degeneration resistor as one instance of
res_high_po_0p35 with m=5. ngspice applied the multiplier in one operating-point
test and ignored it in a transient, where a 500 kHz sine across the instance drew
the current of one stripe. The stripes are separate instances in ota and ota_q
now, as the tool notes ask for mismatch, and the netlist matches the drawn
stripes in LVS by parallel merging.

## Resistor guard and folding-source units in the drawn gm and gmq
The degeneration stripes sit below the bottom rail, each slice's block in its own
guard ring. With 0.5 um between the rail and the ring, the ring's first metal came
0.2 um from the rail's, under the 0.28 um spacing of wide metal (m1.3ab, met1.3b),
so the blocks sit 0.8 um down. In gmq one folding-source unit of 26.4 um left the
middle of its diffusion more than 15 um from the n-well taps (LU.3), so gmq draws
each folding source as two units of 13.2 um, still wider than the 10 um bias
replica. gmq also draws the pair and both cascodes in three units a device, each
about as wide as the two units of gm, and the pair order keeps each pair's two
centroids equal. The extracted gmq/gm ratio is now 1.4134 to 1.4144 in both
ranges over tt, ss_cold and ff_hot, against 1.404 at ff_hot to 1.447 at ss_cold
before (transconductances of the model bench, extracted leaves of this design and
of 3fd37be).

## Model HD3 off after the degeneration
With the degenerated pairs the model's HD3 read -46.9 dBc at ss_cold and -47.7 at
xs_cold_low against -44.0 and -42.5 from the transistor hd3 bench (extracted
leaves of df82b12). The model takes a3 from a fit of a1 v + a3 v^3 + a5 v^5 to the
transfer over 100 mV a side, and at -40 C the degenerated pair compresses hard
past about 70 mV, so the fit traded a3 against a large a5. Over 70 mV a side the
model reads -50.4, -44.7 and -43.5 dBc at tt, ss_cold and xs_cold_low against
-50.1, -44.0 and -42.5 from the transistors.

## Scaled degeneration stripes under the kit's minimum width
Once ota.sch carried five 0.35/47.5 stripes a slice, scripts/scale_ota.py scaled
their width like a transistor's and typed out stripes of W 0.27 in ota_q1307, under
the 0.35 um minimum of res_high_po. The tails came out at 7.955 um against their
8 um Mtn unit and the sinks at 4.59 um against their 6 um Msn unit. The script now
scales the stripes by count (round(5 x factor), at least one, each a copy of the
first with its own name and place), widens a mirror device that falls at most 2 %
under its unit to the unit, and holds the sink branch of ota_q1307 at ota's size
(next note). The counts are 7, 4 and 9 stripes for 1.414, 0.765 and 1.848, and
each output says what the count gives against the factor. The regenerated ota_q
matches the hand-typed one in its fourteen stripes and in every width within
0.06 % (netlists compared device by device), and `signoff run signoff/gmq.toml`
still passes on the drawn gmq.

## Stripe count off the factor in gmq1307
With four stripes for 3.825 (+4.6 % of conductance) and the tails widened by
0.6 %, gmq1307 ran 1.0 to 1.6 % over 0.765 times gm. Scratch copies of the
gmq1307 netlist split the cause (gmq1307 and gm benches, schematic, 2 MHz range):

| gmq1307 | tt | ss_cold | ff_hot |
|---|---|---|---|
| 4 stripes of L 47.5, tails 8 um | +1.27 % | +1.58 % | +0.96 % |
| 4 stripes of L 47.5, tails 7.955 um | +1.03 % | +1.32 % | +0.73 % |
| 4 stripes of L 49.675, tails 8 um (kept) | +0.44 % | +0.67 % | +0.20 % |

The stripes' conductance enters gm at about a fifth, so the count's +4.6 % cost
0.8 to 0.9 %. With exact stripes and 7.955 um tails, gmq1307 still reads 0.0 to
0.4 % over its factor, from the pair itself. The script
now lengthens every stripe for the factor's conductance where the count misses it
by more than 3 % (L 49.675 in ota_q1307). ota_q (-1.0 %) and ota_q541 (-2.6 %)
keep L 47.5, so the drawn gmq still matches. Over tt, ss_cold and ff_hot every
variant's transconductance over gm's stays within 1 % of its factor in both
ranges (gm, gmq, gmq1307 and gmq541 benches, schematic):

| Cell | Factor | tt (2 MHz / 1 MHz) | ss_cold | ff_hot |
|---|---|---|---|---|
| gmq | 1.414 | -0.07 / -0.09 % | -0.14 / -0.16 % | -0.08 / -0.09 % |
| gmq1307 | 0.765 | +0.44 / +0.33 % | +0.67 / +0.53 % | +0.20 / +0.12 % |
| gmq541 | 1.848 | -0.27 / -0.29 % | -0.21 / -0.25 % | -0.38 / -0.39 % |

## Held sink branch of ota_q1307
The candidate of the note on the GmQ sinks of the Q 1.307 section is now applied,
in the form of a rule of the script. Where a sink falls more than 2 % under its
unit, the sinks, the cascodes that carry their current (Mcpp, Mcpn, Mcnp, Mcnn)
and the sink switches keep ota's widths, and the folding sources (fixed and
steered) and their slice-B switches scale by (0.765 x 5 + 3.7) / (5 + 3.7) =
0.8649, read from the currents written beside the pair and the sinks in ota.sch.
The pair and the tails still scale by 0.765, and every mirror unit stays at least
as wide as the device it copies. The cost is supply current, 3.41 uA in the 2 MHz
range and 1.71 uA in the 1 MHz range at tt (scratch deck of one gmq1307 against a
copy with its sink branch and folding sources at 0.765, schematic), and sink noise power about 1/0.765 of
a plain scaling's (estimated, not simulated).

The output common-mode current with the sense at vcm stays within the CMFB's
range. That range was read from a scratch copy of each bench that holds the
outputs at vcm and sweeps the sense inputs 0.3 V about it (schematic, 2 MHz range):

| Cell | icm at vcm (tt, ss_cold, ff_hot) | CMFB range at ss_cold | Sense offset that nulls it |
|---|---|---|---|
| gm | -13, -329, +263 nA | -5.48 to +5.10 uA | -10.7 to +8.7 mV |
| gmq | -326, -808, +103 nA | -7.93 to +6.90 uA | -18.5 to +2.4 mV |
| gmq1307 | +32, -233, +257 nA | -5.32 to +4.50 uA | -8.7 to +9.8 mV |
| gmq541 | -589, -1238, 0 nA | -10.42 to +8.85 uA | -21.7 to 0.0 mV |

In the 1 MHz range icm is at most 559 nA (gmq541 at ss_cold), against a range of
-5.22 to +4.79 uA there.

## LU.3 in the refsplit cascode row
A first refsplit floorplan of five rows was 144.7 by 83.5 um, with the output
mirror in four units of 10 um a device. Two units of 20 um and the small devices
moved into the mirror rows brought it to 117.4 by 77.6 um, but Magic then reported 28 LU.3
errors along the middle of the 80/1 cascodes' 20 um units. The switch and inverter
devices beside them added five drain tracks, which put the middle of each unit
15.0 um from the n-taps of both rails. The cascodes now take units of 10 um, eight
a device, and the cell is 117.4 by 67.6 um (7937 um^2). `signoff run
signoff/refsplit.toml` passes. On the extracted cell, against the schematic, the
refsplit bench reads:

| Corner | Worse copy error, extracted / schematic | Wake-up, extracted / schematic |
|---|---|---|
| tt | 0.063 / 0.060 % | 617 / 593 ns |
| ss_cold | 0.658 / 0.670 % | 703 / 669 ns |
| ff_hot | 0.211 / 0.216 % | 580 / 560 ns |

The extracted wiring adds about 1 pF over the cell, which slows the mirror line's
wake-up by 20 to 34 ns.

## Cascade whole-IP deck too long for CI
The first whole-IP deck of snogmc4 ran the 1 MHz wake-up, the tone, a range change
each way and the idd interval in one 15.5 us transient. It took 1092 s at tt
(scratch stand-ins for the GmQ variants and refsplit, two runs side by side), while
the whole configuration has about 20 minutes in CI. A time point of the cascade
costs about 63 ms, twice the section's, and the clock edges set about 700 points a
microsecond while ready is high and 1750 while the sequencer counts. The rows now
come from two decks: system (1 MHz wake-up, tone, range change up, 9.8 us) and
wake2m (2 MHz wake-up, idd, range change down, power-down, 12.51 us). Both release
at 0.3 us, and the clock of the power-down interval is stopped by a pulse count, so
that its breakpoints end there. At tt they took 718 and 628 s on the schematic GmQ
variants and refsplit, two runs side by side beside other work, and 646 to 726 s
and 553 to 671 s over the five corners. The 2 MHz wake-up needs a deck of its own,
because the common-mode rise is a row in both ranges.

## First section's w0 below the section's
Each node A MIM of the cascade was sized so that node A's whole capacitance equals
the section's, from the half-circuit capacitances that the model bench's fit gives
at tt (gmq extracted, the variants schematic):

| GmQ | c_in + c_out, 1 MHz range | 2 MHz range | Node A MIM a side |
|---|---|---|---|
| gmq | 0.902 pF | 1.296 pF | 4.71 pF (48.4 um) |
| gmq1307 | 0.453 pF | 0.665 pF | 5.25 pF (51.09 um) |
| gmq541 | 1.028 pF | 1.544 pF | 4.53 pF (47.41 um) |

The -90 degree frequency of section 2 is then 0.7 % (1 MHz range) and 2.1 % (2 MHz
range) below the section's 0.8406 and 1.5353 MHz, but section 1's is 2.5 and 2.6 %
below (snogmc4 ac bench and a scratch copy of it on snogmc_section, tt). Section 1's
node B drives section 2's Gm1, whose input is 0.54 and 0.81 pF a side, where the
section's node B allows for a 0.2 pF next stage. The two sections lie within 1.8 %
of each other at tt, 2.1 % at ss_cold, 1.3 % at ff_hot, 1.3 % at xs_cold_low and
2.2 % at xs_hot_high. Nothing is changed yet.
A node B MIM 0.34 to 0.61 pF smaller in section 1 would mend it at its cause, and
needs node B's capacitors outside snogmc_biquad as node A's are. A smaller node A
MIM in section 1 would move w0 back too, but lowers Q1 by the same ratio.

## First section's Q and the cascade's peaking
Read at the -90 degree point, Q1 is 1.482 and 1.588 at tt (1 MHz and 2 MHz ranges),
1.444 and 1.532 at ss_cold and 1.521 and 1.631 at ff_hot, against 1.307 within 10 %,
and 1.44 to 1.63 over all five corners. The cascade's peaking is 0.88 and 1.54 dB
at tt, 0.61 and 1.17 dB at ss_cold and 1.14 and 1.87 dB at ff_hot, against 0.5 dB. The section itself reads 0.798 and 0.860
against 0.707 by the same measure at tt, so the excess phase of the transconductors
(tau of 5 to 6 ns) raises every Q by about 13 % in the 1 MHz range and 22 % in the
2 MHz range. The series resistor of about tau / C with each integrating capacitor,
planned for the tuning loop, is the fix. Until it is in, the q_first row fails
without the planted GmQ swap too, so the fault check cannot pass.

## CMFB phase margin of node A in the second section
The common-mode loop of node A in section 2 has 49.1 deg of phase margin at tt,
55.5 at ss_cold, 44.8 at ff_hot, 51.6 at xs_cold_low and 53.3 at xs_hot_high in
the 2 MHz range, against 50 (snogmc4 cmfb bench). It crosses unity at 2.58 MHz at tt, where node A of section 1 crosses at
1.97 MHz with 65.8 deg. gmq541 carries its CMFB at 1.848 times the widths, so its
share of the loop gain on node A grows while node A's capacitance stays the
section's. Every other loop of the cascade keeps 58.7 deg or more at these corners.
The fix belongs in gmq541, for example its common-mode correction held at gmq's
strength, and is not made yet.

## Cascade HD3 at ss_cold
The cascade's HD3 at 200 mVpp and 500 kHz in the 2 MHz range is -37.0 dBc at tt,
-30.9 at ss_cold, -41.7 at ff_hot, -30.2 at xs_cold_low and -42.8 at xs_hot_high,
against -34 (snogmc4 hd3 bench). At the middle node, section 1 alone gives -40.5,
-33.9, -45.6, -33.8 and -45.9 dBc. This is the miss
that design review item T2 foresaw with today's sections, and it waits for their
more linear Gm1 and Gm4.

## CMFB phase margin of node A in the second section, mended
The cause was gmq541's steered folding sources, which scale_ota.py had drawn 1.848
times wider with every other width, so the CMFB of node A in section 2 drove 1.848
times the steered transconductance of gm's. Above a width factor of 1.5 the script
now keeps the steered sources (gate vst) at ota's 23 um and 4.2 uA, and gives the
fixed sources (gate vsp) the rest of the scaled source current. Their W is 18.65 um
x (1.848 x 8.7 - 4.2) / 4.5 = 49.2 um, four units of the 10 um bias device at
most. The total source current and the pair are unchanged, and the gate area of the
four folding-source pairs falls from 1124 to 975 um^2. ota_q (x 1.414) is untouched.

After the change the cascade's cmfb bench (scratch copy of snogmc4.toml, gm, bias
and wake extracted, the GmQ cells and refsplit from their schematics) gives these
phase margins in degrees.

| Node | tt 1 MHz | tt 2 MHz | ff_hot 1 MHz | ff_hot 2 MHz |
|---|---|---|---|---|
| A, section 1 | 76.3 | 66.9 | 73.7 | 63.1 |
| B, section 1 | 84.0 | 78.8 | 82.6 | 76.2 |
| A, section 2 | 75.2 | 64.0 | 72.1 | 59.4 |
| B, section 2 | 83.5 | 77.8 | 82.0 | 75.0 |

Node A of section 2 in the 2 MHz range rose from 49.1 to 64.0 deg at tt and from
44.8 to 59.4 deg at ff_hot. The gmq541 bench on the schematic gives 123.88, 125.23
and 123.12 uS at tt, ss_cold and ff_hot in the 2 MHz range against gm's 66.96,
67.55 and 66.66 uS, so the ratio is 1.850, 1.854 and 1.847 for 1.848. The
common-mode current of each output with both held at vcm is -0.80, -1.38 and
-0.27 uA in the 2 MHz range and -0.36, -0.65 and -0.10 uA in the 1 MHz range,
well inside the range of the steered sources, which the CMFB's 8 uA tails set at about 4 uA a device either way.

## Unit widths of the drawn GmQ cells
gmq1307 and gmq541 are drawn with units about as wide as gm's, except where a
unit of that width would be narrower than the device that it mirrors. In
gmq1307 two steered units of 9.95 um would fall under the 10.25 um diode unit of
the CMFB, so each steered source is one unit of 19.895 um, with slice A's pair
placed next to each other in the middle of the diode units. In gmq541 two sink
units of 5.545 um would fall under the 6 um replica unit, so each sink is one unit
of 11.09 um. The folding sources of gmq541 (49.2 um) take three units of 16.4 um,
because one unit would leave its diffusion more than 15 um from the n-well taps
(LU.3).

With the extracted cells, the model bench on a scratch copy of snogmc4.toml
(every leaf extracted) gives these transconductance ratios to gm.

| Ratio | Range | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gmq1307 / gm (0.765) | 1 MHz | 0.7628 | 0.7591 | 0.7668 |
| gmq1307 / gm (0.765) | 2 MHz | 0.7637 | 0.7602 | 0.7676 |
| gmq541 / gm (1.848) | 1 MHz | 1.8399 | 1.8373 | 1.8439 |
| gmq541 / gm (1.848) | 2 MHz | 1.8434 | 1.8412 | 1.8471 |

Every ratio lies within 0.8 % of its factor. No layout attempt failed DRC or LVS.

## Q cancelled inside the transconductors
The 2 kOhm resistors in series with the integrating capacitors cancelled the
transconductors' delay from outside, and their lead followed the kit's resistor
and MIM corners. With the linearized gm and gmq (fitted delay 5.1 ns in the 1 MHz
range and 4.7 ns in the 2 MHz range at tt, model bench, extracted) they
overcancelled, and Q read 0.680 and 0.671 at tt (ac bench, extracted leaves of
df82b12), under 0.6718 in the 2 MHz range.

Most of the delay is the input pair's drain charge, which lags the gate. A MIM
capacitor from each input to the branch that the opposite input's device drains
into injects a current that leads by as much, so the resistors are removed. The
sign was checked first: the capacitor goes from inn to the branch of Mipa (gate
inp). Slice B's capacitors go to slice B's own nodes, so that they reach the
shared branch only through the slice-B switches in the 2 MHz range. The attempts
below ran the ac and model benches at the five sign-off corners unless the table
says otherwise. The size is the side of one capacitor in gm, and gmq has 1.414
times its W at the same L.

| Attempt | Cross capacitors | Node A / node B MIM (um) | Netlist | Fitted delay at tt, 1 / 2 MHz (ns) | q_1m | q_2m | Why it was not kept |
|---|---|---|---|---|---|---|---|
| 1 | fold nodes, 11.5 um (0.27 pF) | 45.75 / 49.4 | schematic | 0.02 / 0.47 | 0.714 to 0.735 | 0.715 to 0.756 | q_2m over 0.7425 at xs_cold_low |
| 2 | fold nodes, slice B 12.3 um | 45.75 / 49.4 | schematic, tt and the xs corners | 0.02 / 0.28 | 0.717 to 0.737 | 0.712 to 0.753 | see attempt 3 |
| 3 | as attempt 2 | 45.75 / 49.4 | extracted, tt and the xs corners | 0.79 / 0.80 | 0.743 to 0.767 | 0.742 to 0.786 | the drawn cells add 0.8 ns |
| 4 | fold nodes, 12.5 and 13.6 um (0.32 and 0.38 pF) | 35.3 / 45.1 | extracted | 0.17 / 0.23 | 0.694 to 0.722 | 0.680 to 0.733 | cmfb_pm 47.6 deg at ff_hot, cm_supply_rejection 29.8 dB at xs_hot_high |
| 5 | sink nodes, 10 um (0.21 pF) | 39.5 / 45.4 | extracted | -0.80 / -1.05 | 0.697 to 0.724 | 0.684 to 0.728 | delay not centred over the MIM corners |
| 6, kept | sink nodes, 9.3 um (0.18 pF) | 39.1 / 45.9 | extracted | -0.15 / -0.46 | 0.691 to 0.717 | 0.686 to 0.729 | |

On the fold nodes only about half of each capacitor's current acted (54 % in the
1 MHz range and 45 % in the 2 MHz range, from the fitted delays with and without
the capacitors). The capacitor also loads its fold node, whose pole, the node's
capacitance over the gm of the PMOS cascode at its 3.7 uA, delays the injected
current by about C / gm_cascode against a lead of C / Gm. Attempt 4 showed two faults in
the common-mode benches. Node A's CMFB loop, which steers the fold nodes, lost 12
deg at ff_hot against 59.9 deg at df82b12 (cmfb bench, extracted). In the 1 MHz
range slice B's fold nodes are pulled to vdda by their disconnected sources, so
slice B's capacitors coupled supply ripple into every input, and the rejection in
the 1 MHz range fell from 33.4 to 29.8 dB at xs_hot_high (cmpsr bench, extracted,
df82b12 against attempt 4). A screen on the schematics with the capacitors of
attempt 4 and the old node capacitors:

| Slice A / slice B capacitors on | cmfb_pm at ff_hot (deg) | cm rejection, 1 MHz range, xs_hot_high (dB) | q_1m / q_2m at tt |
|---|---|---|---|
| fold / fold | 53.3 | 31.2 | 0.729 / 0.726 |
| fold / sink | 54.6 | 33.7 | 0.721 / 0.688 |
| sink / sink | 56.0 | 33.7 | 0.692 / 0.648 |

The sink nodes (sink_n and sink_p, and slice B's sink_nb and sink_pb behind the
sink switches) feed the same outputs through the NMOS cascodes, so a current
injected there acts as it does on the fold node. They lie outside the CMFB loop,
slice B's sit at vssa in the 1 MHz range, and their pole is higher. About three
quarters of the current acts (fitted delay 3.79 ns with 2 um capacitors and -3.44
ns with those of attempt 4, 1 MHz range, schematic), so 0.18 pF a side is enough.

The spread of Q hardly depends on the capacitor's size. At equal node capacitors
q_2m spans 0.0438 with 10 um and 0.0437 with 9.3 um (ac bench, extracted). The
cross and the integrating capacitors are both MIM, so the cancelled part of Q goes
as their ratio and does not move with the MIM corner. What moves is the pair's own
charge over the integrating capacitor, which rises with the low MIM and resistor
corners and the cold (xs_cold_low) and falls at xs_hot_high. The kept size centres
the fitted delay over the corners (-0.94 to +0.78 ns in the 1 MHz range), and the
node capacitors centre Q.

The capacitors add about 0.38 pF to each gm input and 0.53 pF to each gmq input
(model bench, tt, 1 MHz range), so node A carries about 0.9 pF and node B 0.38 pF
more a side. Node A's MIM goes from 4.21 to 3.08 pF and node B's from 4.91 to
4.24 pF, which centres Q in the 2 MHz range and holds fc_1m at 0.98 MHz at tt
(0.923 MHz at df82b12, 0.979 MHz before the resistors). The figures below are from
the extracted leaves of 22a18a8 (`signoff sim signoff/snogmc.toml ac model hd3
noise cmfb cmpsr --corner X`, and crossings/snogmc_crossings.toml for the ac bench
at the two crossings). The delay is gm's, from the model bench.

| Corner | q_1m | q_2m | fc_1m / fc_2m (MHz) | delay, 1 / 2 MHz (ns) | fc_err (%) | hd3 (dBc) | noise (uVrms) | cmfb_pm (deg) | cm rejection (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.7030 | 0.7076 | 0.980 / 1.875 | -0.15 / -0.46 | 1.06 | -49.95 | 167.0 | 55.9 | 35.4 |
| ss_cold | 0.6931 | 0.6900 | 0.886 / 1.685 | -0.48 / -0.81 | 1.99 | -43.69 | 137.0 | 61.8 | 33.6 |
| ff_hot | 0.7170 | 0.7262 | 1.090 / 2.096 | 0.50 / 0.04 | 0.58 | -54.36 | 193.5 | 51.9 | 36.0 |
| xs_cold_low | 0.7174 | 0.7295 | 1.154 / 2.201 | 0.78 / 0.46 | 1.63 | -42.62 | 148.6 | 58.5 | 33.6 |
| xs_hot_high | 0.6912 | 0.6860 | 0.821 / 1.566 | -0.94 / -1.23 | 1.31 | -55.39 | 179.0 | 60.2 | 32.1 |
| xf_cold_high | 0.6944 | 0.6924 | 0.904 / 1.727 | not run | not run | not run | not run | not run | not run |
| xf_hot_lowv | 0.7172 | 0.7252 | 1.078 / 2.067 | not run | not run | not run | not run | not run | not run |

Q stays 0.0142 above the lower limit (q_2m at xs_hot_high) and 0.0130 under the
upper one (q_2m at xs_cold_low), against 0.677 to 0.768 with the resistors. The
alternate channel in the 2 MHz range is attenuated by 39.7 dB at tt against 34.9
dB with the resistors (model bench, transistor response, extracted). The idd row
reads 269.0 uA and the system bench at tt gives a gain of -0.022 dB and a wake-up
of 0.437 us. gmq/gm is 1.4134 to 1.4144 over tt, ss_cold and ff_hot in both
ranges (1.4151 at xs_cold_low), and fc_2m / fc_1m is 1.91 at tt, as at df82b12
(1.907), from slice B's pair gates, which load the nodes only in the 2 MHz range.

The cost is the CMFB margin of node A in the 2 MHz range, 51.9 deg at ff_hot
against 59.9 deg at df82b12. GmQ's capacitors count in node A's differential
capacitance, but in common mode their current returns to node A, so the smaller
MIM raises the loop's crossover from 2.7 to 3.0 MHz. Every node capacitor 0.5 pF
larger would buy about 2 deg and lower fc_1m to about 0.9 MHz. It is not done.

The stretch offset row reads 8.74 mV at its 30 samples against 8 mV. The
capacitors leave the operating point alone (the same 30 schematic samples read
5.99 mV with 9.3 um and with 2 um capacitors), but the drawn capacitors renumber
the extracted devices and so change their mismatch draws. Over 200 extracted
samples the sigma reads 6.94 mV (seed 1) and 6.23 mV (seed 2), against 5.76 mV for
df82b12 (seed 1).

The capacitors are drawn over the p-channel row, between its gate and drain
tracks, in the order Cxnb Cxpa Cxna Cxpb, each slice's pair symmetric about the
middle. Fourth-metal columns drop each top plate to its sink track and each bottom
plate to its input's gate track, away from the resistor columns. gm and gmq keep
their areas (11641 and 14312 um^2). ota_q.sch is edited by hand as before, so
`scripts/scale_ota.py --check` reports ota_q, ota_q1307 and ota_q541 out of date,
as it did at df82b12.

## First section of the cascade loaded by the second
With node B's capacitors inside snogmc_biquad, the first section's node B took the
second section's Gm1 inputs (0.54 and 0.81 pF a side before the cross capacitors,
0.71 and 0.86 pF with them) where the biquad was sized for the 0.2 pF next stage,
so the first section's -90 degree frequency fell 2.5 % below the section's. Node
B's capacitors now sit in each core beside node A's. The first section's node B
carries 3.66 pF against the section's 4.24 pF, and the node A capacitors of both
sections are sized from the model bench's fitted GmQ inputs and outputs so that
each node keeps the section's total. At tt the two sections' -90 degree
frequencies then agree within 0.2 % in both ranges, and Q1 reads 1.288 and 1.258
(snogmc4 ac bench, gm and gmq extracted, the GmQ variants as schematics).

## Cascade CMFB deck out of memory
The first CMFB deck of snogmc4 held eight copies of the cascade (four nodes, two
ranges) and needed 5.0 GB at its operating point with every leaf extracted. In
the CI run of 9d33143 signoff ran it at five corners at once beside the whole-IP
decks, and the kernel killed the tt and ff_hot runs, so the cmfb_pm row could
not be read there. The deck is now four decks, one a node with both ranges
(cmfb_a1, cmfb_b1, cmfb_a2, cmfb_b2), each under 1.3 GB, with a row each. At tt
node A of section 2 reads 58.4 deg and node B of section 1 77.6 deg (extracted
leaves, `signoff sim signoff/snogmc4.toml cmfb_a2 cmfb_b1 --corner tt`), and at
ff_hot node A of section 2 reads 53.8 deg, node A of section 1 58.6 and node B of
section 2 75.1 (the same with cmfb_a1 cmfb_b2 cmfb_a2 at tt and ff_hot). The split
decks were not run at the other three corners before the landing.

## Operating-margin bench lost its devices in the biquad split
Once Gm1, Gm3 and Gm4 moved into snogmc_biquad, benches/opmargin.sp still named
them as xcore.xgm1 and so on, and every device parameter it read came back as an
ngspice error, so `make opmargin-record` failed to parse its summary. The bench
now names xcore.xbiquad.xgm1, xgm3 and xgm4 (xcore.xgmq is unchanged). The bench
has no row, so the sign-off runs did not show the break; only the record did.

## Node A's common-mode loop with vcm bare
The cmfb bench hung 2 pF on vcm in every run, the largest load that the pin
allows, and injected voltage alone at the break. With the loop gain taken from
voltage and current injection at the same break, T = (Tv Ti - 1) / (Tv + Ti + 2),
and vcm bare, node A's loop had 44.6 deg in the 2 MHz range at ff_hot, 49.9 deg
with 2 pF and 10 nA on vcm, and 46.4 deg by voltage injection alone (cmfb bench,
extracted leaves, netlists of c3fc573). Node B and the 1 MHz range kept 59 deg
or more. A 0.2 uA common-mode current step into node A overshot by 46 % there
and rang down to 86 % before it settled within 2 % after 433 ns (scratch step
deck, extracted leaves).

Node A carries three CMFBs (Gm1, Gm4, and GmQ at 1.414 times), so its loop
crosses unity near 3 MHz in the 2 MHz range. Each CMFB's diode (9.1 uA and
70 uS at ff_hot) drives its own 0.79 pF and the gates of four steered sources
(0.45 pF each in gm, 0.63 pF in gmq), a pole at 3 to 4 MHz. At the crossing vst
lagged the sense input by 40.5 deg in gm and 48.2 deg in gmq (scratch probe deck
of node A's loop on the schematics of c3fc573, vcm held by 1 uF, ff_hot, which
also gave the diode's current, gm and capacitances). A bare vcm cost about 5 deg more: vcm is a diode node,
and the sense pairs' tails couple the loop signal onto it through the vcm-side
devices.

The two node A capacitors now share their bottom plates, which return to vssa
through one res_high_po of 1.41 by 39 um (9.3 kOhm, the kit's model at tt in a
plain ngspice operating point). The differential
current never crosses it. In common mode it puts a zero at 1 / (2 pi R 2C), about
2.8 MHz, under node A's loop, and a pole about 2.3 times higher, where the node's
own transconductor and wire capacitance takes over. At ff_hot the worst loop read
59.1, 65.4 and 64.0 deg with 20, 39 and 60 um of resistor (4.9, 9.3 and
14.1 kOhm), in one `signoff sim signoff/snogmc.toml cmfb --corner ff_hot --at`
sweep of the resistor's length on the extracted leaves. The fix costs no current and no active area, and no leaf changes.
The worst loop now reads 65.4 deg (node A, 2 MHz range, vcm bare, ff_hot), and
70.8 deg with vcm loaded (the same sweep). The same step settles within 2 % after 211 ns, with a
34 % peak 45 ns after the edge, which the zero passes through, and a 3 %
undershoot. The vcm coupling still costs about 5 deg. A capacitor on vcm was not
added, because the wake cell precharges vcm at every release.

The cascade's node A loops had the same fault: section 1 read 51.8 deg with vcm
bare and section 2, whose vcm is internal and bare, 51.8 deg, both at ff_hot in
the 2 MHz range (snogmc4 cmfb_a1 and cmfb_a2 decks with both injections,
extracted leaves, netlists of c3fc573). Each node A now returns its capacitors the
same way, with the resistor scaled to its capacitors for the same zero (1.41 by 32
and 41 um, 7.6 and 9.7 kOhm), and reads 73.9 and 70.9 deg there (the same decks
on the netlists of 20b5157).

`make cmfb-record` on 2026-12-27 (doc/cmfb_record.md, extracted leaves) runs all
five CMFB benches at tt, ss_cold and ff_hot with 1.62 and 1.98 V and -40 and
85 C, and at the three fast crossings. Every loop keeps 65.4 deg or more in the
section and 70.9 deg or more in the cascade. At one corner each, the other
section rows read as before: fc 0.980 and 1.875 MHz and Q 0.703 and 0.708 at tt
(ac), noise 167.0 uVrms at tt, hd3 -42.62 dBc at xs_cold_low,
cm_supply_rejection 32.06 dB at xs_hot_high, offset 7.006 mV and ocm -12.68 to
5.89 mV at tt, wake 0.441 us and wake_cm_rise 3.12 mV at tt (system), wake_2m
0.660 us, range_ready 4.38 mV and wake_cm_rise_2m 16.96 mV at ff_hot (range),
wake_supply_peak 0.784 mA at ff_hot (wakeup), and model_fc 1.06 % at tt
(`signoff sim signoff/snogmc.toml BENCH --corner CORNER`, extracted leaves).

## Model bench blind to the common-mode resistor
The model bench reads the node capacitors from the core netlists and accepted only
a capacitor from a node to vssa, with an optional series resistor. Once node A's
capacitors returned to vssa through their common resistor, it would have stopped
with "no capacitor on nap" at every corner. This was found by reading the bench
before any model run. It now also accepts a pair of capacitors that share one
return node with a resistor to vssa, and treats them as grounded in its half
circuit, since only common-mode current crosses that resistor. A pair whose
capacitors return apart still stops the bench. model_fc reads 1.06 % at tt, as
before (`signoff sim signoff/snogmc.toml model --corner tt`, extracted leaves).

## Cascade fault patch applied only with fuzz
The planted GmQ swap of snogmc4 (tests/faults/snogmc4_gmq_swapped.patch) still
carried the comments of the first cascade's node A capacitors (5.25 and 4.53 pF)
as context. `git apply --check` refused it on the core before the common-mode
resistors as well as after them, and only `patch` with a fuzz of 1 applied it. The
patch is now cut against the present core, and `git apply --check` takes it. The
faults check of the sign-off run of 71bc15b passed it (q_first).
