Design review
=============

The plan of snogmc was reviewed before any circuit was drawn, by reading and hand
calculation against the specification. Each finding below names the case that
fails, how badly, what the design does about it, and the bench or run that shows
the fix. Findings C1 to C3 come from a second reading of the plan and were worked
through with the first transistor-level section. Findings D1 to D6 come from a
review of the built section, before its transconductor was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - In the 2 MHz range the hd3 tone drives about 3.1 uA of signal current a side
       through each of Gm1 and Gm4. A slice B with its own pair and sources but no
       cascode current of its own leaves 3.1 uA in the cascode branch, which cuts
       off at each peak. Slice-B sources at full current without sinks rail the
       output common mode instead.
     - Blocks the 2 MHz range
     - Slice B copies every current path of slice A: pair, tail, fixed and steered
       folding sources and sinks. The shared cascodes are sized for the 2 MHz
       current.
     - Bench ota (cascode-branch current at the hd3 peak), rows hd3 and fc_2m
   * - R2
     - A CMFB on the NMOS sinks needs PMOS sense pairs with their gates at vcm. At
       ss, -40 C and 1.62 V the PMOS pair and its tail need about 2.0 V.
     - Blocks the CMFB
     - The sense pairs are nfet_01v8_lvt at the input pair's density. Their vcm-side
       drains feed a PMOS diode that steers half of each folding source. Slice B's
       steered half is switched by rng inside gm.
     - Row cmfb_pm, output common mode printed by bench ac
   * - R3
     - A vcm made of an input replica on a tail replica stacks two current
       sources. A 2 % error in their currents moves vcm by hundreds of millivolts.
     - Blocks the function
     - vcm is the VGS of an input replica standing on a res_high_po resistor that
       carries the same current, so the tails keep that drop across them.
     - Bench bias (vcm), bench ac (output common mode)
   * - R4
     - Three CMFBs sense node A. Breaking one loop inside one gm leaves the other
       two closed and reads a gain that never crosses 0 dB.
     - Wrong measurement
     - The cmfb bench feeds every sense input of a node from one series source, at
       node A and node B in both ranges.
     - Row cmfb_pm
   * - R5
     - With power-down entered only through the synchronised pd_req, a clock that
       stops within two cycles of the request leaves the section on for the whole
       sleep.
     - Blocks power-down
     - pd_req and rst_n set pd, preset the synchroniser and clear pre and ready
       asynchronously. Release is synchronous.
     - Bench ipd (clock stopped in the cycle pd_req rises), sequencer testbench
   * - R6
     - ready rose earlier than the slowest wake-up, and a range change resolved
       just after wake-up reloaded a shorter count.
     - Early ready
     - One settle counter whose loads only lengthen the time left. Its counts
       are checked by the system and range benches at every corner: 40 cycles at
       wake-up (2.5 us) and 16 at a range change (1 us).
     - Benches system and range (output error when ready rises), sequencer
       testbench
   * - R7
     - The first HD3 estimate used the square law. At gm/Id of 10 the pair is in
       moderate inversion, and with a PTAT reference the linear range shrinks when
       cold, to -32.7 dBc at ss, -40 C.
     - Misses hd3 when cold
     - Pairs at gm/Id of about 8 at 27 C.
     - Row hd3 at every corner
   * - R8
     - nfet_01v8 sinks of 2 um^2 put their flicker noise on the output, 280 uVrms
       at ff, 85 C.
     - Misses noise
     - Sinks of 20 um^2 or more.
     - Row noise at every corner
   * - R9
     - An ipd bench that sums the bench's own reference mirror reads its 11.9 uA
       at 85 C.
     - False fail
     - The reference runs on its own bench supply, and ipd sums only vdda and vccd
       of the IP.
     - Bench ipd
   * - R10
     - An 8 um^2 pair with small folding sources and sinks gives 8.9 mV of output
       offset sigma.
     - Misses the offset stretch row
     - Pair 24 um^2, folding sources about 40 um^2 a side, sinks 16 um^2 or more.
       Their gate capacitance is taken out of the MIM capacitors.
     - Row offset, 30 samples
   * - C1
     - No transistor run changed the range or woke the section in the 2 MHz
       range, so the 16-cycle count behind ready after a range change was set by
       no simulation. Switching slice B's gates onto the live bias lines moved the
       output common mode by 75 mV when ready rose (range bench at tt, schematic,
       before the fix).
     - Wrong ready after a range change
     - Slice B is switched in its current paths with its gates held on the slice-A
       lines. A range bench wakes the section in the 2 MHz range and changes the
       range each way.
     - Bench range, rows wake_2m, range_ready and range_ready_low
   * - C2
     - ready stays high for the three clock cycles that rng_req needs to pass its
       synchroniser, so a radio that waits for ready right after a range request
       sees the old range as settled.
     - Misleading status
     - The pin table says that ready is not valid until 4 clk cycles after
       rng_req changes. ready falls on the clock edge that applies the new range.
     - Sequencer testbench (ready low within 4 cycles), row range_ready_low
   * - C3
     - vcm is a high-impedance pin. A mixer bias network that draws 1 uA from it, or
       a large capacitance on it, pulls it down or slows its wake-up, and no bench
       loaded it.
     - Risk to wake-up and headroom
     - The pin table limits vcm to gates, at most 2 pF and 10 nA. Every bench loads
       vcm with 2 pF and takes the input common mode from vcm, during wake-up too.
     - Benches system, range, ac, hd3, noise
   * - D1
     - The offset stretch row read 12.2 mV of output offset sigma against 8 mV
       (offset bench, 30 samples, schematic). A gate-source sensitivity run of
       every device put 64 % of it on the lvt steered folding sources and 25 % on
       the fixed folding sources, each with more transconductance than the pair.
     - Misses a stretch row
     - Both folding sources now carry less transconductance than before at more
       area: the fixed part 12/3 at 3 uA, the steered part regular-VT 22/3.5 at
       about 5 uA, with the CMFB diode 34/3.5 and the CMFB tails doubled to 8 uA
       to keep the vst pole above crossover. The row reads 5.20 mV on the
       extracted gm in the sign-off run named in the README (5.5 mV on the
       schematic in a signoff sim run). The attempts before it are in the design
       failures.
     - Row offset (stretch) and row ocm, 30 samples
   * - D2
     - No crossing of the specification's ranges was run. vcm stands on the drop
       of the PTAT reference in a res_high_po resistor, so at ss, 1.62 V, 85 C
       with high resistors it rose to 1.111 V, above the vcm row, and left the
       PMOS output cascodes 0.11 V into triode.
     - Misses the vcm row at two crossings
     - The drop under the vcm replica is the VGS difference of an nfet_01v8 diode
       at a fifth of the tail's W/L and an nfet_01v8_lvt follower, so it follows
       the tails' overdrive. The folding-source bias stands on the same kind of
       drop in pfet_01v8_lvt in place of Rcp. vcm now spans 0.881 to 1.013 V at
       the three corners and five crossings (bias bench, signoff sim runs on the
       schematic, and ``make crossings`` on the extracted gm).
     - ``make crossings`` (doc/crossings.md), project corners xs_cold_low and xs_hot_high
   * - D3
     - benches/ota.sp read the cascode current by @m instance names, which the
       extracted netlist renumbers, so the cascode_current row could not be
       judged on the drawn gm.
     - Row not measurable once drawn
     - Each PMOS cascode's current is read from a bench replica driven by copies
       of its fold, gate and output net voltages. At tt and ff_hot it gives the
       @m figures within 0.01 uA on the schematic.
     - Row cascode_current, on the extracted gm
   * - D4
     - The synthesis script named the kit's Liberty by an absolute path, so a
       machine with another PDK_ROOT could not build the sequencer.
     - Build fails elsewhere
     - The synthesis script is a Yosys Tcl script that takes the Liberty from
       PDK_ROOT, which the Makefile passes on.
     - ``make seq``, the same netlist as before
   * - D5
     - The idd figure leaves out the 10 uA reference that the bench's own supply
       delivers into iref.
     - Understated supply current
     - The idd bench prints the figure with the reference too (idd_ref_ua), and
       the README gives it beside the row.
     - Bench idd
   * - D6
     - The wire loads inside cmfb were shared by gm and gmq. A drawn gm must carry
       none, since LVS refuses ideal elements and the extraction brings its own.
     - LVS of the drawn gm fails
     - ota, cmfb and gm carry no wire capacitors. gmq carries its own, the cmfb's
       included, on the nets it can reach.
     - LVS of gm (signoff/gm.toml), benches of the section
