# snogmc

snogmc is a fully differential second-order Butterworth Gm-C low-pass section on
SKY130 for the zero-IF baseband of a 2.4 GHz IEEE 802.15.4 receiver. A range pin
selects a cutoff of 1.0 MHz or 2.0 MHz. The radio sleeps most of the time, so the
section powers down to leakage and wakes within microseconds through its own
sequencer.

The section is the four-transconductor biquad with equal capacitors. Gm1 drives
node A, Gm4 feeds the output back to node A, GmQ damps node A, and Gm3 integrates
node A onto node B, the output. With gm1 = gm3 = gm4 = gm and gmq = 1.414 gm,

    H(s) = gm^2 / (s^2 C^2 + s C gmq + gm^2),   w0 = gm / C,   Q = gm / gmq = 0.707

```
              +---------------------- Gm4 <---------------------+
              v                                                 |
 in --> Gm1 --> node A --+--> Gm3 --> node B (out) -------------+--> out
               C to vss  |            C to vss
                 GmQ <---+  (input and output on node A, inverted)
```

Every transconductor is a folded cascode with an nfet_01v8_lvt input pair in two
slices. Each input device has its own tail, and five res_high_po stripes between
the two sources of a slice feed back about a quarter of the pair's gm, so the
pair stays linear at -40 C, where it runs closest to weak inversion. Four MIM
cross capacitors, from each input to the sink node of the opposite side, cancel
the lag of the drain current behind the gate through the long input channel (the
pair's transcapacitance), which would otherwise raise Q by about 10 %. Slice B's
cross capacitors sit behind its sink switches, so they act only in the 2 MHz range. Slice B copies every current path of slice A at the same density and is
switched in for the 2 MHz range, so gm doubles at constant overdrive, and noise per
unit gm, linearity and headroom stay the same in both ranges. Slice B's gates stay
on the slice-A bias lines, and small series switches in its tail, sink and source
paths turn it on and off, so no bias line is switched when the range changes. The common-mode
feedback senses each output with a differential-difference pair, so it puts no
load on the integrator nodes. Its diode steers the larger, lvt part of each
folding source (about 4.2 of 7.8 uA), and the fixed regular-VT part carries the rest at
less transconductance than the pair, so the sources add little offset. The lvt
diode keeps the sense devices in saturation at the slow, low-supply corners, where
a regular-VT one left them in triode and let supply ripple into the output common
mode.

Node A carries the CMFBs of Gm1, Gm4 and GmQ, so its common-mode loop crosses unity
near 3 MHz in the 2 MHz range, where each CMFB's diode and the steered sources'
gates make a pole of their own. The two node A capacitors therefore return to vssa
through one 9.3 kOhm res_high_po (at tt). The differential current never crosses it, and in
common mode it puts a zero near 2.8 MHz into the loop, so that node A's loop keeps
65 degrees or more at every corner and crossing, whether vcm is bare or carries its
full load (`make cmfb-record` on 2026-12-27, extracted leaves, doc/cmfb_record.md).

The wake cell clamps every bias line and node in power-down. When pd falls, pre
is high for 500 ns. During pre a boost adds reference current until the
folding sources' line (vsp) has come up, and a self-limiting lift on each of the
sink and tail lines (vsn, vtn) brings them up from the start, so the sinks and
tails lead the sources in both ranges and the nodes are not pushed up. An lvt
buffer holds both integrator nodes at a level that follows vcm, a diode fed from
the reference, so the hand-over at the end of pre leaves the nodes near their
final common mode.

The bias cell mirrors the 10 uA reference into every line. vcm is the VGS of an
input-device replica standing on the VGS difference of a diode at a fifth of the
tail's W/L and an lvt follower, so the drop under the pair follows the tails'
overdrive over process, supply, temperature and resistor spread. The folding
sources' bias stands on the same kind of drop in PMOS.

Every analog leaf is drawn in Magic by a short script in layout/, each a size
table, a device table and its rows, placed and wired by the shared row placer
layout/rows.tcl. In gm, gmq and the cascade's gmq1307 and gmq541 (one device
table, layout/gm_table.tcl, four size tables) the input pairs of both slices form one common-centroid array with
dummies, the degeneration stripes lie in guard rings below the rows, the cross
capacitors lie over the PMOS row, symmetric about the middle, the CMFB's sense pairs another, and the folding sources, sinks and tails
are interdigitated by function, in units no narrower than the bias devices they
copy. A substrate-tap ring encloses the two matched NMOS rows and a well-tap ring
the PMOS row. In the bias cell each mirror family is one interdigitated row with
dummies, and the vcm and folding-source drop generators sit beside the devices
they track. In the wake cell the level diodes, the buffer's pair and its mirror
are each one array with dummies, and both cells draw their res_high_po resistors
with the kit's own device. Every section bench simulates the four capacitance-extracted leaves and
the extracted routed sequencer.

| gm | gmq |
|---|---|
| ![Drawn gm](doc/gm_layout.png) | ![Drawn gmq](doc/gmq_layout.png) |

| bias | wake |
|---|---|
| ![Drawn bias cell](doc/bias_layout.png) | ![Drawn wake cell](doc/wake_layout.png) |

| gmq1307 | gmq541 | refsplit |
|---|---|---|
| ![Drawn gmq1307](doc/gmq1307_layout.png) | ![Drawn gmq541](doc/gmq541_layout.png) | ![Drawn refsplit](doc/refsplit_layout.png) |

## Results

Figures from one `signoff run` of each configuration by `.ci/run` in a clean clone
of the commit "Retype the cascade's planted GmQ swap on the present core" (71bc15b),
with an empty HOME.
Every section figure comes from the whole section with gm, gmq, the bias and wake
cells as their capacitance-extracted layouts, and every whole-IP figure with the
routed sequencer extracted too. The corners are tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, -40 C, high resistors and capacitors), ff_hot (ff, 1.98 V, 85 C, low) and
two crossings kept as project corners, xs_cold_low (ss, 1.62 V, -40 C, low) and
xs_hot_high (ss, 1.62 V, 85 C, high). A dash marks a row that is set at one corner
only. doc/datasheet.md holds every row at these corners and at the three fast
crossings.

| Row | Limit | tt | ss_cold | ff_hot | xs_cold_low | xs_hot_high | Bench |
|---|---|---|---|---|---|---|---|
| function, in-band tone gain after wake-up | -1 to 1 dB | -0.022 | -0.043 | -0.009 | 0.000 | -0.073 | system |
| fc_1m, -3 dB frequency, 1 MHz range | 0.6 to 1.4 MHz | 0.980 | 0.886 | 1.090 | 1.154 | 0.821 | ac |
| fc_2m, -3 dB frequency, 2 MHz range | 1.2 to 2.8 MHz | 1.875 | 1.685 | 2.096 | 2.201 | 1.566 | ac |
| q_1m, Q in the 1 MHz range, magnitude at -90 degrees over the DC gain | 0.6718 to 0.7425 | 0.703 | 0.693 | 0.717 | 0.717 | 0.691 | ac |
| q_2m, the same in the 2 MHz range | 0.6718 to 0.7425 | 0.708 | 0.690 | 0.726 | 0.729 | 0.686 | ac |
| hd3, 200 mVpp at fc/4, 2 MHz range | at most -34 dBc | -50.0 | -43.7 | -54.4 | -42.6 | -55.4 | hd3 |
| noise, 10 kHz to fc, 1 MHz range, estimate from .noise | at most 250 uVrms | 167 | 137 | 194 | 149 | 179 | noise |
| wake, release to output common mode within 10 mV | at most 5 us (stretch 2 us) | 0.44 | 1.19 | 0.80 | 1.14 | 0.67 | system |
| cmfb_pm, worst node, range and load (vcm bare or at 2 pF and 10 nA, outputs bare or at 0.2 pF) | at least 50 deg | 70.6 | 75.7 | 65.4 | 71.5 | 74.8 | cmfb |
| idd, 2 MHz range | at most 300 uA | 269.0 | - | - | - | - | idd |
| ipd, larger of the clock stopped and running | at most 1 uA | - | - | 0.729 | - | - | ipd |
| offset sigma, 30 mismatch samples (stretch) | at most 8 mV | 7.01 | - | - | - | - | offset |
| model_fc, model against transistors, worse range | at most 5 % | 1.06 | 1.99 | 0.58 | 1.63 | 1.31 | model |
| seq_bench and seq_reset, failures and unknowns | 0 | 0 | - | - | - | - | seq_bench |
| seq_route, violations of the routed sequencer | 0 | 0 | - | - | - | - | seq_flow |
| seq_setup, worst setup slack, slow and fast | at least 0 ns | 32.84 | - | - | - | - | seq_flow |
| seq_hold, worst hold slack, slow and fast | at least 0 ns | 0.168 | - | - | - | - | seq_flow |
| wake_2m, wake-up in the 2 MHz range | at most 5 us | 0.98 | 1.19 | 0.66 | 1.12 | 0.75 | range |
| range_ready, output error when ready rises | at most 10 mV | 4.13 | 3.82 | 4.38 | 3.68 | 4.96 | range |
| range_ready_b2b, the same after changes down, up and down back to back | at most 10 mV | 3.30 | 2.88 | 3.62 | 2.98 | 3.70 | range_b2b |
| range_ready_low, cycles until ready falls | at most 4 | 3.03 | 3.04 | 3.02 | 3.04 | 3.04 | range |
| cascode_current, least over the hd3 tone | at least 1 uA | 4.04 | 1.98 | 5.82 | 1.81 | 5.96 | ota |
| vcm | 0.85 to 1.05 V | 0.948 | 0.918 | 0.978 | 0.918 | 1.019 | bias |
| ocm, output common mode minus vcm, every one of 30 samples | -30 to 30 mV | -12.7 to 5.9 | - | - | - | - | offset |
| cm_supply_rejection, 100 kHz supply ripple against output common mode, worse range | at least 30 dB | 35.4 | 33.6 | 36.0 | 33.6 | 32.1 | cmpsr |
| wake_cm_rise, largest rise of the output common mode over its final value at wake-up, 1 MHz range | at most 100 mV | 3.1 | 0.3 | 17.6 | 0.3 | 2.2 | system |
| wake_cm_rise_2m, the same in the 2 MHz range | at most 100 mV | 0.6 | 0.0 | 17.0 | 0.0 | 0.0 | range |
| wake_supply_peak, largest 50 ns average of the vdda current from release to ready, worse range | at most 1 mA | 0.61 | 0.45 | 0.78 | 0.49 | 0.61 | wakeup |

Two figures of merit are computed in every run, with no bound: the power per pole
in the 2 MHz range, idd times 1.8 V over two poles, is 242 uW at tt, and the
dynamic range, 200 mVpp differential (70.7 mVrms) over the worst output noise
(194 uVrms at ff_hot), is 365, or 51.3 dB.

The idd row counts the IP's own supply pins, 268.2 uA on vdda and 0.87 uA on vccd.
With the 10 uA reference that the bench's supply delivers into iref, the IP draws
279.0 uA at tt. The linearity repair (T2 in doc/design_review.rst) costs 15.5 uA
of it: each input device runs at 5 uA in place of 4. The sequencer's clock is
gated once ready has risen, so its share is leakage and the gate's own clock
input. The ipd row is the larger of two copies of the IP in one deck, one with the
clock stopped in the cycle of pd_req and one with it running: 0.327 uA stopped
(0.316 uA on vdda) and 0.729 uA running (0.413 uA of it on vccd, where the clock
still reaches the gate cell). The wake cell's 0.22 uA at ff_hot in power-down,
most likely the leakage of its level generator's and buffer's lvt devices, was
not traced further.

The wake_supply_peak row comes from the wakeup bench, two sections without the
sequencer, one in each range, whose pd, pre and rng follow the sequencer's timing
from a release at 1 us (pd falls at 1.125 us, pre ends at 1.625 us, ready would
rise at 3.625 us), each on its own vdda source. The wake-up curve in the datasheet
comes from the same bench.

The offset stretch row reads 7.01 mV in this run, against 5.26 mV before the
linearity and Q repairs. The pairs are smaller (48 um^2 against 72 um^2), and the
drawn cross capacitors renumber the extracted devices and so their mismatch
draws: over 200 samples on the extracted cells the sigma is 6.94 mV (seed 1) and
6.23 mV (seed 2) on 22a18a8, against 5.76 mV on df82b12, and one 30-sample run on
22a18a8 read 8.74 mV (offset bench, doc/failures.md). The planted faults are all caught: the section's sense-node
slip and the drawn GmQ's crossed range gates by fc_1m, the sequencer's settle-load
slip and the clock gate's enable of the wrong polarity by seq_bench, and the
crossed gates of the drawn gm by its LVS.

Each drawn leaf is judged alone in its own configuration, which passes DRC (the
kit's KLayout deck and Magic's full rules), LVS and its row at tt, ss_cold and
ff_hot on the extracted layout.

| Cell | Row | Limit | Area (um^2) |
|---|---|---|---|
| gm | gm_ratio, 2 MHz over 1 MHz range | 1.9 to 2.1 | 11641 |
| gmq | gmq_ratio, 2 MHz over 1 MHz range | 1.9 to 2.1 | 14312 |
| gmq1307 | gmq1307_ratio, 2 MHz over 1 MHz range | 1.9 to 2.1 | 10540 |
| gmq541 | gmq541_ratio, 2 MHz over 1 MHz range | 1.9 to 2.1 | 16305 |
| bias | bias_vcm, vcm under the section's gate loads | 0.85 to 1.05 V | 8173 |
| wake | precharge_level, precharged node minus vcm when pre falls | -80 to 80 mV | 18525 |
| refsplit | refsplit_copy_err, worse copy error | at most 2 % | 7937 |

Each of these configurations ends SIGNOFF PASS in the run named above, with its
row met at tt, ss_cold and ff_hot on the extracted layout. doc/datasheet.md gives
their figures.

The section's top level is not drawn. Its area is estimated at about 0.088 mm^2:
three gm, gmq, the bias and wake cells at their drawn areas, the routed
sequencer's 60 um by 60 um block, and the four MIM capacitors (7271 um^2 of
plate) and node A's common-mode resistor with 10 % for spacing, without the
wiring between them.

doc/opmargin.md records the least saturation margin of every group of
signal-path transistors at the three corners and five crossings, 79 mV at
worst (`make opmargin-record` on 2026-12-27, on the schematics of 20b5157). The
block and section benches ran at the three fast crossings outside CI, and every
row holds there, Q at 0.688 to 0.725 in both ranges (`make crossings` on
2026-12-27, on the netlists of 20b5157, doc/crossings.md).

## Fourth-order cascade snogmc4

snogmc4 is the fourth-order Butterworth low-pass made of two sections at the same
w0, with Q 1.307 first and Q 0.541 second, for a receiver that needs more
attenuation at the adjacent channel than one section gives. Its pins, ranges,
sequencer and power-down are snogmc's, and vcm is the first section's. The second
section takes its input common mode from the first section's output.

```
 in --> section Q 1.307 --> section Q 0.541 --> out
          bias1, wake1        bias2, wake2
 iref --> refsplit --+--> iref1
                     +--> iref2        seq: pd, pre, rng to both
```

Each section is snogmc's biquad (spice/snogmc_biquad.spice) with its own bias
and wake cells, its own damping transconductor and its own node capacitors.
gmq1307 is the OTA at 0.765 times gm's widths and gmq541 at 1.848 times, at equal
lengths, typed out from ota.sch by scripts/scale_ota.py. Where a scaled mirror
device would come out narrower than the bias device that it copies, the script
holds that branch at the OTA's size and scales the folding sources by the branch
current instead (gmq1307's sinks, 3.4 uA more in the 2 MHz range), and above 1.5
times it holds the steered folding sources, so that gmq541's common-mode loop
gain stays gm's. The degeneration stripes scale by count. refsplit sinks the
10 uA at iref and sources one copy into each section, and cuts both in
power-down. The node capacitors of each section are sized for its GmQ's inputs
and for its next stage, so that both sections keep the section's w0: node B of
the first section drives the second section's Gm1 in place of the 0.2 pF load.
Each node A returns its capacitors through a common-mode resistor as the section
does, scaled to its capacitors (7.6 and 9.7 kOhm at tt) for the same zero.

Figures of snogmc4 from the same `.ci/run` of 71bc15b as the section's above
(signoff/snogmc4.toml ended SIGNOFF PASS). Every figure comes from the transistors
of the whole cascade with every leaf (gm, gmq1307, gmq541, bias, wake, refsplit)
as its capacitance-extracted layout, and the whole-IP rows with the routed
sequencer extracted too. A dash marks a row set at one corner only. The cascade's
top level is not drawn. Its area is estimated at about 0.18 mm^2: both sections'
leaves at their drawn areas (six gm, gmq1307, gmq541, two bias and two wake
cells), refsplit, the routed sequencer, the eight MIM capacitors (14485 um^2 of
plate) and the two common-mode resistors with 10 % for spacing, without the
wiring between them.

| Row | Limit | tt | ss_cold | ff_hot | xs_cold_low | xs_hot_high | Bench |
|---|---|---|---|---|---|---|---|
| fc_1m, -3 dB frequency of the cascade, 1 MHz range, untrimmed | 0.6 to 1.4 MHz | 0.9844 | 0.8899 | 1.092 | 1.157 | 0.8217 | ac |
| fc_2m, -3 dB frequency of the cascade, 2 MHz range, untrimmed | 1.2 to 2.8 MHz | 1.853 | 1.66 | 2.067 | 2.169 | 1.541 | ac |
| peaking, passband peaking over the gain at 10 kHz, worse range | at most 0.5 dB | 0.1326 | 0.05755 | 0.2294 | 0.2778 | 0.0472 | ac |
| stopband, attenuation over the gain at 10 kHz, at 5 MHz in the 1 MHz range and 10 MHz in the 2 MHz range, worse range | at least 45 dB | 56.59 | 59.7 | 53.39 | 51.51 | 62.31 | ac |
| q_first, Q of the first section against 1.307, from its output over the input at the -90 degree point, worse range | at most 10 % | 1.919 | 3.871 | 2.005 | 3.277 | 4.772 | ac |
| hd3, HD3 of the cascade, 200 mVpp differential input at fc/4, 2 MHz range | at most -34 dBc | -45.11 | -38.67 | -49.66 | -37.65 | -50.47 | hd3 |
| noise, output noise of the cascade from 10 kHz to fc, 1 MHz range, estimate from .noise | at most 354 uVrms | 223.2 | 183.1 | 259 | 198.8 | 239.1 | noise |
| cmfb_pm_a1, CMFB loop phase margin of node A of section 1, worst range, vcm load and output load | at least 50 deg | 80.64 | 87.92 | 73.88 | 79.79 | 86.02 | cmfb_a1 |
| cmfb_pm_b1, CMFB loop phase margin of node B of section 1, worst range, vcm load and output load | at least 50 deg | 76.58 | 79.91 | 73.66 | 77.53 | 78.85 | cmfb_b1 |
| cmfb_pm_a2, CMFB loop phase margin of node A of section 2, worst range, vcm load and output load | at least 50 deg | 76.83 | 83.45 | 70.95 | 77.67 | 81.43 | cmfb_a2 |
| cmfb_pm_b2, CMFB loop phase margin of node B of section 2, worst range, vcm load and output load | at least 50 deg | 76.64 | 79.95 | 73.71 | 77.54 | 78.92 | cmfb_b2 |
| function, in-band tone gain after wake-up through the sequencer, whole IP | -1 to 1 dB | 0.03936 | 0.02614 | 0.04515 | 0.05319 | 0.002497 | system |
| wake, power-down release to output common mode within 10 mV of final, 1 MHz range | at most 5 us | 1.146 | 1.5 | 0.9528 | 1.458 | 1.043 | system |
| wake_2us, wake-up in the 1 MHz range, stretch target | at most 2 us | 1.146 | 1.5 | 0.9528 | 1.458 | 1.043 | system |
| wake_2m, power-down release to output common mode within 10 mV of final, 2 MHz range | at most 5 us | 1.039 | 1.268 | 0.9492 | 1.223 | 1.01 | wake2m |
| ready_error, output common mode and differential output against final when ready rises, after a 2 MHz wake-up and after a range change down | at most 10 mV | 4.575 | 4.126 | 5.006 | 4.098 | 5.507 | wake2m |
| ready_error_up, output common mode and differential output against final when ready rises after a range change up | at most 10 mV | 2.292 | 2.385 | 2.241 | 1.996 | 3.656 | system |
| idd, supply current of the IP's own pins over 1 us from ready, 2 MHz range | at most 600 uA | 561.6 | - | - | - | - | wake2m |
| ipd, power-down current of the IP's own pins, clock stopped | at most 1 uA | - | - | 0.6215 | - | - | wake2m |
| wake_supply_peak, largest 50 ns average of the supply current from power-down release to ready, 1 MHz range | at most 2 mA | 1.122 | 0.8315 | 1.419 | 0.9662 | 0.8269 | system |
| wake_supply_peak_2m, largest 50 ns average of the supply current from power-down release to ready, 2 MHz range | at most 2 mA | 1.126 | 0.8337 | 1.432 | 0.9671 | 0.9997 | wake2m |
| wake_cm_rise, largest rise of the output common mode above its final value from power-down release, 1 MHz range | at most 100 mV | 0.2083 | 0.2957 | 1.502 | 0.3009 | 2.287 | system |
| wake_cm_rise_2m, largest rise of the output common mode above its final value from power-down release, 2 MHz range | at most 100 mV | 1.192 | 0.0593 | 2.663 | 11.82 | 3.474 | wake2m |
| model_fc, worse range's difference between the model's -3 dB frequency and the cascade's transistor .ac | at most 5 % | 1.5 | 3.152 | 0.8346 | 2.525 | 2.331 | model |

![Magnitude response of the cascade](doc/magnitude_response_snogmc4.png)

## Model

model/snogmc_model.py models the section as the nodal equations of its half
circuit. Each transconductor enters as its four admittances, with its
transconductance, excess delay, output conductance and input, output and
feedback capacitance, and the nodes carry the MIM capacitors, the wire loads, the
wake cell's load and the next stage. From these it gives the -3 dB frequency, Q
and DC gain of both ranges, the output noise as each transconductor's
input-referred density carried to the output by its own transfer function, and
HD3 from each transconductor's third-order coefficient at the node swings.

The model bench (benches/model_bench.py) fits these parameters at each corner
from simulations of the extracted gm, gmq, bias and wake cells and of the kit's
MIM capacitor, and simulates the transistor section's .ac in the same run. Row
model_fc holds the model's -3 dB frequency to the transistors' within 5 % in the
worse range. It reads 0.58 to 1.99 % at the eight corners and crossings of
`make model-records` on 2026-12-27, on the netlists of 20b5157 with every leaf
extracted. The same run puts Q at 0.706 and 0.717 at tt in the 1 and 2 MHz
ranges, and HD3 within about 1 dB of the transistor hd3 bench, once the cubic is
fitted over the 70 mV a side that the degenerated pair handles at -40 C.

The model of the cascade (model.Cascade) is two of these sections in series.
Each section's node B carries the next section's Gm1 input, the noise of each
section is carried through the sections after it, and the third harmonic that the
first section makes at 3 f passes through the second and adds, with its phase, to
the second's own. Its bench is the same script with the argument snogmc4, fitted
to gm, gmq1307, gmq541, the bias, wake and refsplit cells, and row model_fc of
signoff/snogmc4.toml holds it to the cascade's transistor .ac within 5 %: 0.83 to
3.15 % at the eight corners and crossings of the same record.

The model carries the long records, and every figure below is a model figure
from the run named in its file. doc/channel_attenuation.md gives the adjacent-
and alternate-channel attenuation at 5 MHz spacing at every corner and crossing:
at tt, 28.1 and 40.2 dB in the 1 MHz range (5 and 10 MHz) and 29.1 and 41.2 dB in
the 2 MHz range (10 and 20 MHz). doc/channel_attenuation_snogmc4.md gives the same
for the cascade: at tt, 56.7 and 80.8 dB in the 1 MHz range and 58.9 and 83.0 dB
in the 2 MHz range, and at least 51.4 dB at the adjacent channel at every corner
and crossing. doc/burst_record.md runs the sequencer RTL
through 1200 cycles of power-down, wake-up and range changes at seeded random
times, with the clock stopped in some power-downs, and takes the output's error at
every rise of ready from settling fitted to the transistor system, range and range_b2b
benches at each of the five corners. In its run on 2026-12-26 on the netlists of
0529105, every one of the 1734 ready rises is within 10 mV at all five corners. The
worst error is 4.66 mV at tt and 7.10 mV at xs_hot_high (cycle 648). A ready rise after range changes back to back is judged by the bound, the
magnitudes of every fitted part added, because the responses of changes that
follow one another while the bias lines still settle do not add with their signs.
The range_b2b bench runs the record's worst pattern of such changes (down, up 2
cycles later and down 4 cycles after that) in transistors at every corner, under
row range_ready_b2b.

The burst record was not run again on this design: its figures above and in
doc/burst_record.md are from the netlists of 0529105, before the linearity and Q
repairs, the cascade and node A's common-mode resistor.

## Sequencer

Every flop of the sequencer takes its clock through the kit's clock-gating cell
(sky130_fd_sc_hd__dlclkp_1). The gate is open only while a flop can change: from
the release of power-down until ready rises, and while a range request is on its
way to rng. It is shut in power-down and once the section has settled, so the
sequencer draws only leakage then, whether the radio's clock runs or stops, and
its clock edges do not reach the section while it filters. The enable moves between
clock edges only through power-down or rng_req, when every flop that the outputs
show already holds its next value, so pd, pre, rng and ready move on the same clock
edges as with a free clock.

The sequencer goes through the kit's stock OpenROAD flow for sky130hd (flow/),
with the slow and fast Liberty corners, a 5 % derate, a 0.1 ns hold margin, a
16 MHz clock and port budgets of 40 % of the period. In the sign-off run named
under Results, the routed block is 60 um by 60 um with 77 cells. flow/netlist.tcl writes its routed netlist as SPICE over
the kit's cells with their supply pins (OpenROAD's write_cdl), and the Icarus
gate-level bench simulates that netlist. flow/supply_labels.py copies the routed
GDS with the section's supply names and its pin shapes on drawn metal, so that
signoff extracts it and matches it to that netlist, and every whole-IP bench
simulates the extracted sequencer. The seq_flow
bench counts routing, antenna and electrical violations and the kit's KLayout DRC
of the routed GDS, and reads the worst slacks from OpenSTA at each corner.

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | Differential input, common mode taken from vcm |
| outp, outn | out | Differential output (node B), for a next stage of up to 0.2 pF a side |
| vcm | out | Common-mode reference, 0.85 to 1.05 V over corners. It drives gates only: at most 2 pF and 10 nA. |
| iref | in | 10 uA reference at 27 C, proportional to absolute temperature, sunk by the IP. In power-down the IP no longer sinks iref and leaves the pin open, so the reference's output must not rise above vdda there (for example a PMOS mirror on vdda). |
| clk | in | 16 MHz reference clock, which may run or stop during power-down |
| rst_n | in | Asynchronous reset, low active. Reset is power-down. |
| pd_req | in | 1 requests power-down, asynchronous |
| rng_req | in | 0 selects 1 MHz, 1 selects 2 MHz, asynchronous |
| ready | out | 1 once the output has settled after wake-up or a range change. It is not valid until 4 clk cycles after rng_req changes. |
| vdda, vssa | supply | Analog supply, 1.62 to 1.98 V |
| vccd, vssd | supply | Sequencer supply, at the same voltage as vdda |

Power-down is entered without a clock: pd_req or rst_n turns the section off at
once, even when the clock stops in the same cycle. The clock may run or stop
during power-down. Release is synchronous. After
pd_req falls and passes a two-flop synchroniser, the section's nodes are
precharged to vcm for 8 cycles (500 ns), and ready rises 40 cycles (2.5 us) after release.
A range change reloads the settle counter with 16 cycles (1 us), and a load never
shortens the time left. Both counts are set from the range and system benches.

## Files

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells: ota, cmfb, gm, gmq, bias, wake, refsplit, and the GmQ variants ota_q, ota_q1307, ota_q541 with gmq1307 and gmq541, typed out from ota.sch by scripts/scale_ota.py |
| spice/ | Hand-written levels above them: snogmc_biquad, snogmc_core, snogmc_section, snogmc, and the cascade's snogmc4_core, snogmc4_section, snogmc4 |
| layout/ | Magic scripts of the seven drawn leaves, their shared row placer and the transconductors' device table |
| rtl/ | The sequencer, snogmc_seq.sv |
| flow/ | The sequencer's OpenROAD flow settings, constraints, netlist writer and figures |
| model/ | Python model of the section and of the cascade |
| benches/ | One ngspice deck a bench, named as in the configurations, their shared includes (the bench reference and the CMFB loop gain) and the model bench |
| tb/ | Self-checking sequencer testbench and the burst-record testbench for Icarus |
| scripts/ | GmQ variant writer, records, datasheet tables and plots, layout plot |
| signoff/ | Sign-off configurations (snogmc, snogmc4 and the leaves gm, gmq, gmq1307, gmq541, bias, wake, refsplit), the locked limits and the pending list |
| crossings/ | Configurations of the crossings runs of snogmc and snogmc4, outside CI |
| tests/ | Tests of the model, the flow figures, the burst record, the CMFB record, the variant writer and the layout size tables, and the planted faults |
| doc/ | Datasheet, design review, design failures, records, run times, plots |

## Use

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45, xschem, Magic, Netgen,
KLayout, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, Icarus Verilog, Python 3.11 with NumPy, SciPy and Matplotlib, and `signoff`,
the sign-off command of this project's machines. Only a `signoff run` whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
on the pending list.

Run the section through wake-up and an in-band tone at the typical corner, and print
its figures:

    make

Build every view, run the tests and every sign-off configuration:

    make test

`.ci/run` installs the Python packages and calls `make test`.

The long records run outside CI, and each rewrites its file in doc/, failures
included:

| Target | Record | Time |
|---|---|---|
| `make crossings` | Block and section benches at the three fast crossings, doc/crossings.md | about 58 minutes on three cores |
| `make model-records` | Model of the section and of the cascade at every corner and crossing, with the channel attenuation, doc/channel_attenuation.md and doc/channel_attenuation_snogmc4.md | about 8 minutes, beside a CI run |
| `make burst-record` | Burst cycling of the sequencer and the section, doc/burst_record.md | about 45 minutes on three cores, beside the crossings |
| `make cmfb-record` | Every common-mode loop of the section and of the cascade at the supply and temperature crossings of tt, ss_cold and ff_hot and at the three fast crossings, doc/cmfb_record.md | about 41 minutes on eight cores |
| `make opmargin-record` | Saturation margin of every signal-path group at every corner and crossing, doc/opmargin.md | about 30 seconds |

After a `signoff run` of every configuration, and the records above, rewrite the
datasheet's tables and curves:

    make datasheet RUN_LABEL="the runs that made them"
