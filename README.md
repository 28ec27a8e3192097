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
slices. Slice B copies every current path of slice A at the same density and is
switched in for the 2 MHz range, so gm doubles at constant overdrive, and noise per
unit gm, linearity and headroom stay the same in both ranges. Slice B's gates stay
on the slice-A bias lines, and small series switches in its tail, sink and source
paths turn it on and off, so no bias line is switched when the range changes. The common-mode
feedback senses each output with a differential-difference pair, so it puts no
load on the integrator nodes.

## Results

Figures on the schematic from one `signoff run signoff/snogmc.toml` in a clean clone
of the commit "Speed the sink bias line, return to the planned settle counts, add
cascode and vcm rows", at the three corners of the specification: tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -40 C, high resistors and capacitors) and ff_hot (ff,
1.98 V, 85 C, low resistors and capacitors). Nothing is drawn or extracted yet.
A dash marks a row that the specification sets at one corner only.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| function, in-band tone gain after wake-up | -1 to 1 dB | -0.027 | -0.063 | -0.013 | system |
| fc_1m, -3 dB frequency, 1 MHz range | 0.6 to 1.4 MHz | 1.016 | 0.935 | 1.110 | ac |
| fc_2m, -3 dB frequency, 2 MHz range | 1.2 to 2.8 MHz | 2.027 | 1.865 | 2.212 | ac |
| hd3, 200 mVpp at fc/4, 2 MHz range | at most -34 dBc | -43.2 | -36.2 | -48.3 | hd3 |
| noise, 10 kHz to fc, 1 MHz range, estimate from .noise | at most 250 uVrms | 171 | 140 | 202 | noise |
| wake, release to output common mode within 10 mV | at most 5 us (stretch 2 us) | 1.39 | 1.49 | 1.50 | system |
| cmfb_pm, worst node and range | at least 50 deg | 74.2 | 78.0 | 71.2 | cmfb |
| idd, 2 MHz range | at most 300 uA | 208 | - | - | idd |
| ipd, clock stopped | at most 1 uA | - | - | 0.042 | ipd |
| offset sigma, 30 mismatch samples (stretch) | at most 8 mV | 12.2 (missed) | - | - | offset |
| wake_2m, wake-up in the 2 MHz range | at most 5 us | 1.07 | 1.08 | 1.25 | range |
| range_ready, output error when ready rises | at most 10 mV | 1.70 | 1.74 | 1.51 | range |
| range_ready_low, cycles until ready falls | at most 4 | 3.01 | 3.02 | 3.01 | range |
| cascode_current, least over the hd3 tone | at least 1 uA | 4.54 | 2.32 | 6.57 | ota |
| vcm | 0.85 to 1.05 V | 0.969 | 0.916 | 0.999 | bias |
| seq_bench and seq_reset, failures and unknowns | 0 | 0 | - | - | seq_bench |

The offset stretch row is missed in the 1 MHz range, where slice A alone sets the
offset. The same 30 samples in the 2 MHz range gave 7.8 mV in a plain ngspice run
of the sign-off decks, made before the vsn reference branch was widened. The model row and the sequencer's flow rows have no bench yet.
Every row that is not met, and every part of the design not built yet, is listed
in `signoff/pending`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | Differential input, common mode taken from vcm |
| outp, outn | out | Differential output (node B), for a next stage of up to 0.2 pF a side |
| vcm | out | Common-mode reference, 0.85 to 1.05 V over corners. It drives gates only: at most 2 pF and 10 nA. |
| iref | in | 10 uA reference at 27 C, proportional to absolute temperature, sunk by the IP |
| clk | in | 16 MHz reference clock, which may stop during power-down |
| rst_n | in | Asynchronous reset, low active. Reset is power-down. |
| pd_req | in | 1 requests power-down, asynchronous |
| rng_req | in | 0 selects 1 MHz, 1 selects 2 MHz, asynchronous |
| ready | out | 1 once the output has settled after wake-up or a range change. It is not valid until 4 clk cycles after rng_req changes. |
| vdda, vssa | supply | Analog supply, 1.62 to 1.98 V |
| vccd, vssd | supply | Sequencer supply, at the same voltage as vdda |

Power-down is entered without a clock: pd_req or rst_n turns the section off at
once, even when the clock stops in the same cycle. Release is synchronous. After
pd_req falls and passes a two-flop synchroniser, the section's nodes are
precharged to vcm for 8 cycles (500 ns), and ready rises 40 cycles (2.5 us) after release.
A range change reloads the settle counter with 16 cycles (1 us), and a load never
shortens the time left. Both counts are set from the range and system benches.

## Files

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells: ota, ota_q, cmfb, gm, gmq, bias, wake |
| spice/ | Hand-written levels above them: snogmc_core, snogmc_section, snogmc |
| rtl/ | The sequencer, snogmc_seq.sv |
| synth/, scripts/ | Yosys script and the writer of the gate netlist as SPICE |
| tb/ | Self-checking sequencer testbench for Icarus |
| benches/ | One ngspice deck a bench, named as in signoff/snogmc.toml |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Design review, design failures and run times |

## Use

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45, xschem, Yosys with
read_slang, Icarus Verilog and `signoff`, the sign-off command of this project's
machines. Only a `signoff run` whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the pending list.

Run the section through wake-up and an in-band tone at the typical corner, and print
its figures:

    make

Build every view, run the tests and every sign-off configuration:

    make test

`.ci/run` installs the Python packages and calls `make test`.
