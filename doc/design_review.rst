Design review
=============

The plan of snogmc was reviewed before any circuit was drawn, by reading and hand
calculation against the specification. Each finding below names the case that
fails, how badly, what the design does about it, and the bench or run that shows
the fix. Findings C1 to C3 come from a second reading of the plan and were worked
through with the first transistor-level section. Findings D1 to D6 come from a
review of the built section, before its transconductor was drawn. Findings E1 to
E4 come from a review of the section with its gm drawn, before the other leaves
were drawn, and F1 to F4 from a review of the section with every leaf and the
routed sequencer extracted. T2 and T3 come from the review of the plan for the
fourth-order cascade snogmc4 and the tuning loop, and were mended on the section
before the cascade was signed off.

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
       vcm with 2 pF, the cmfb benches run it bare as well, and the input common
       mode comes from vcm, during wake-up too.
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
   * - E1
     - range_ready read 9.45 mV against 10 mV at xs_hot_high on the extracted gm,
       and the burst record put 5 of 1734 ready rises over 10 mV there, each after
       range changes down, up and down within about 20 cycles, which no
       transistor run covered.
     - Half a millivolt of margin on a project row, and misses in the record
     - In transistors the changes back to back were not worse than one change:
       on the reviewed design the range bench's pattern (down, up 2 cycles later,
       down 4 cycles after that) gave 7.09 mV at xs_hot_high against 9.45 mV for
       one change down. The record's misses came from its signed sum of
       separately fitted responses, which does not hold while the bias lines are
       still settling from the change before. The record now judges such ready
       rises by the bound, the magnitudes added, and checks it against the range
       bench's pattern at every corner. With the changes of E2 and E4, which were
       not separated, one change down gives 3.35 mV at xs_hot_high and the
       pattern 2.65 mV (range bench, extracted, sign-off run of 7680b94), and the
       record, a model of fits to those benches, has no miss (worst 5.59 mV). The range
       count stays at 16 cycles.
     - Row range_ready_b2b (at most 10 mV at every corner), bench range, and
       ``make burst-record`` (doc/burst_record.md)
   * - E2
     - The CMFB's vcm-side sense devices (Mrp, Mrn) stood 21 mV into triode at
       xs_hot_high and 0.3 mV into triode at xf_hot_lowv, and 15 mV above their
       saturation edge at ss_cold. The CMFB tails stood 8 mV above theirs at
       xs_hot_high. vst, where Mrp and Mrn drain, is vdda less the VSG of a
       regular-VT diode, 0.36 V at ss_cold.
     - Risk to the CMFB, and the cause of E3
     - The CMFB diode and the steered folding sources are pfet_01v8_lvt at the
       same sizes, which lifts vst by 0.46 V at ss_cold, and the sense devices
       are W 3 in place of W 2, which lowers their VGS and gives the tails 84 mV
       at xs_hot_high. The least margin over the signal path is 78 mV (the sinks
       at xs_cold_low). These margins come from the schematics, in the
       opmargin record of 2026-12-26 named in doc/opmargin.md, and the margins
       before the change from the same bench in a scratch run of 84ac397. The cost is offset: the stretch row reads 7.18 mV in the
       sign-off run against 5.20 mV before (30 samples, extracted leaves), and
       the CMFB phase margin falls to 56.0 degrees at ff_hot.
     - ``make opmargin-record`` (doc/opmargin.md, eight corners and crossings),
       rows offset and cmfb_pm
   * - E3
     - At ss_cold the output common mode moved about 80 mV per volt of supply
       ripple at 100 kHz, four times the figure at tt.
     - Weak supply rejection at the cold corners
     - The cause was E2: Mrp and Mrn, near triode, drain onto vst, which follows
       vdda, and their drain conductance (1.95 uS at ss_cold against 0.25 uS at
       tt) turned every volt of ripple into 86 mV of sensed error (operating
       point of a scratch copy of the cmpsr deck, schematics of 84ac397). With E2
       mended the output common mode moves 16 to 24 mV per volt, of which vcm
       itself moves 14 to 18 (cmpsr bench, extracted leaves, sign-off run of
       7680b94).
     - Row cm_supply_rejection (at least 30 dB at every corner), bench cmpsr
   * - E4
     - During the precharge the output common mode rose to 1.22 V at tt and
       1.35 V at ff_hot, 0.28 and 0.37 V above its final value. The boost brings
       the fixed folding sources to full current about 100 ns before the sink and
       tail lines, while the steered sources are still off, so about 100 uA flowed
       from the nodes into the replica, which rose 0.27 V under it (scratch
       section deck at tt, schematics of 84ac397 with the E2 change).
     - Swings the next stage's input common mode at every wake-up
     - The replica runs at 1 mA in 128 units of 2/8, so the imbalance moves it
       by about 35 mV, and its own level lies between 0.12 V under and 0.04 V
       over vcm. The rise is 79.8 mV at worst, at ff_hot (system bench,
       extracted, sign-off run of 7680b94). The 0.5 us pre phase costs about 0.8 nJ more a wake-up. Wake-up at
       xs_hot_high takes longer, because the nodes start under vcm there.
     - Row wake_cm_rise (at most 100 mV at every corner), bench system, and the
       precharge_level row of signoff/wake.toml
   * - F1
     - With the 16 MHz clock running through power-down, the IP drew 13.9 uA at
       ff_hot, 13.83 uA of it on vccd. Every flop was clocked straight from clk,
       and the ipd bench stopped the clock 35 ns after pd_req, so it did not see
       this.
     - Misses the power-down limit whenever the radio keeps its reference clock
       running
     - Every flop takes its clock from the kit's gate cell, open only while a flop
       can change: from the release until ready, and while a range request is on
       its way to rng. Entry stays asynchronous and every output moves on the same
       edge as before. The ipd bench runs one copy of the IP with the clock
       stopped and one with it running, and its figure is the larger: 0.724 uA with
       the clock running and 0.327 uA with it stopped at ff_hot in the sign-off
       run of 0529105 (0.492 and 0.084 uA before the precharge level of F2 added
       0.24 uA of vdda leakage).
       Because the gate also shuts once ready has risen, the sequencer's share of
       idd fell from 11.4 to 0.87 uA at tt.
     - Row ipd, bench ipd (both cases); seq_bench (release with the clock running
       and stopped, short pd_req pulses, rst_n in power-down, idle gate, gated
       clock high and low times); planted fault seq_gate_polarity
   * - F2
     - In the 2 MHz range the output common mode rose 120 mV above its final value
       at wake-up at ff_hot (95 mV at xf_cold_high, 72 mV at tt), and row
       wake_cm_rise read the 1 MHz range only. The boost brought the folding
       sources' line up about 100 ns ahead of the sink and tail lines, and slice B
       doubles those sources.
     - Misses the intent of a project row in the other range
     - During pre, vsn and vtn each get a self-limiting lift from the start of pre,
       and the boost ends on a sense of vsp, so the sink and tail lines lead the
       source line in both ranges. The nodes are precharged from a level that follows
       vcm, so the hand-over at the end of pre leaves them within 32 mV of final.
       The worst rise is 17.2 mV at the five sign-off corners (ff_hot, 2 MHz
       range) and 27.7 mV at xf_cold_high (wakeup bench, extracted, runs of
       0529105 and 9abb08f).
     - Rows wake_cm_rise (bench system, 1 MHz range) and wake_cm_rise_2m (bench
       range, 2 MHz range), at most 100 mV at every corner; bench wakeup
   * - F3
     - During the 500 ns precharge the section drew 1.55 mA on average and 2.55 mA
       at peak at ff_hot in the 2 MHz range. The feed resistor carried up to
       0.9 mA/um, past the model's limit in the kit's documentation, and the
       128-unit replica made wake the largest leaf.
     - Supply disturbance at every wake-up, and a row resting on a model outside
       its range
     - With F2 mended, the nodes need only what remains of the imbalance. An lvt
       buffer that sinks up to its tail current and sources up to twice it now
       drives them from the level, in place of the 1 mA replica, and every
       resistor carries at most 91 uA/um at ff, 85 C. The largest 50 ns average
       of the section's vdda current is 0.80 mA at ff_hot (wakeup bench,
       extracted, run of 0529105). The cost is area: the level generator, its
       mirror and the buffer make wake 18525 um^2 against 15135 um^2 before,
       and the resistors within the preferred density are 82 to 93 um long.
     - Row wake_supply_peak (at most 1 mA at every corner), bench wakeup, and the
       precharge_level row of signoff/wake.toml
   * - F4
     - The offset stretch row read 7.18 mV in the sign-off run (7.41 and 6.54 mV
       with two other seeds) against 8 mV, up from 5.20 mV before E2's lvt steered
       folding sources.
     - Stretch row met by less than its sampling error
     - Part of each source's current moved from the lvt steered device to the fixed
       one (4.9 and 2.95 uA to 4.2 and 3.65 uA), which lowered the CMFB's loop gain
       and made room for larger steered devices (96 um^2) and pairs (72 um^2).
       The offset row reads 5.26 mV in the sign-off run of 0529105, and 4.79 and
       4.56 mV with seeds 2 and 3 (offset bench, extracted). The least saturation margin
       stays 78 mV. fc falls about 4 %, HD3 at xs_cold_low is -35.75 dBc, Q rises
       to 0.80 at tt in the 2 MHz range (model, 0.735 before), and gm and gmq
       grew by 19 and 21 % in area.
     - Row offset (stretch), with seeds 2 and 3 recorded in doc/failures.md;
       ``make opmargin-record`` (doc/opmargin.md); rows cmfb_pm, fc_1m, fc_2m
       and hd3
   * - T2
     - Gm1 and Gm4 carry the full swing, and the complex sum over two sections puts
       the cascade about 4.7 dB above one section. With the sections of F4 the
       cascade read -30.9 dBc at ss_cold and -30.2 at xs_cold_low against -34
       (snogmc4 hd3 bench, gm extracted, GmQ variants as schematics).
     - Misses a cascade row
     - Each input device runs at 5 uA with its own tail, and five res_high_po
       stripes (9.6 kOhm) between the two sources feed back about a quarter of the
       pair's gm. The pair is 6.16/7.79, so gm per slice and the cutoffs stay. The
       section reads -42.6 dBc at xs_cold_low (sign-off run of 9d33143, extracted
       leaves) and -43.0 at xf_cold_high (hd3 bench on 8adda8d, extracted gm and
       gmq), against -35.7 before. The cost is current: idd reads 269.0 uA at tt
       (sign-off run of 9d33143) against 253.5 uA, and gm and gmq grew to 11641 and 14312 um^2.
       A plain degeneration at equal current gained only 0.4 to 1.1 dB at
       xs_cold_low (doc/failures.md).
     - Rows hd3 of snogmc and snogmc4 at every corner, and the hd3 bench at the
       cold crossing xf_cold_high (``make crossings``)
   * - T3
     - The transconductors' excess delay raised Q. The ac bench's Q (the magnitude
       at the -90 degree point over the DC gain) read 0.74 to 0.83 over the
       sign-off corners, and the Q 1.307 section of the cascade read 1.44 to 1.63,
       with 1.2 to 1.9 dB of passband peaking.
     - Misses the peaking row of the cascade and the Q rows
     - Most of the delay was the input pair's transcapacitance, about (4/15) W L
       Cox over the device's gm. A series resistor on each integrating capacitor
       (attempt 1) left Q at 0.677 to 0.768, because its lead follows the kit's
       resistor and MIM corners, and its zero cost 7 dB of alternate-channel
       attenuation. Each transconductor now carries four MIM cross capacitors,
       from each input to the opposite side's sink node, which cancel the
       transcapacitance at its cause. gmq is drawn in units as wide as gm's, so
       the gmq/gm ratio no longer drifts with the narrow-width effect (1.4134 to
       1.4144 extracted, against 1.404 to 1.447). The "low Q at ss_cold" of the
       plan was that drift together with the passives' corners. Q reads 0.691 to
       0.717 (1 MHz range) and 0.686 to 0.729 (2 MHz range) over the five corners
       in the sign-off run of 9d33143 (ac bench, extracted leaves).
     - Rows q_1m and q_2m of snogmc (within 5 % of 0.707), q_first and peaking of
       snogmc4, at every corner
   * - G1
     - Node A's loop had 44.6 deg at ff_hot, 2 MHz, vcm bare (cmfb bench,
       extracted, c3fc573).
     - Misses cmfb_pm
     - Capacitors return to vssa through 9.3 kOhm, a common-mode zero near 2.8 MHz.
     - Row cmfb_pm with vcm bare and loaded, ``make cmfb-record``
