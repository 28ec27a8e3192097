* snogmc4 top level
.include snogmc4_section.spice

.subckt snogmc4 inp inn outp outn vcm iref clk rst_n pd_req rng_req ready
+ vdda vssa vccd vssd

* Sequencer, kit standard cells on vccd
xseq clk rst_n pd_req rng_req pd pre rng ready vccd vssd snogmc_seq

* Filter cascade
xcas inp inn outp outn vcm iref pd pre rng vdda vssa snogmc4_section
.ends snogmc4
