* snogmc top level
.include snogmc_section.spice

.subckt snogmc inp inn outp outn vcm iref clk rst_n pd_req rng_req ready
+ vdda vssa vccd vssd

* Sequencer, kit standard cells on vccd
xseq clk rst_n pd_req rng_req pd pre rng ready vccd vssd snogmc_seq

* Filter section
xsec inp inn outp outn vcm iref pd pre rng vdda vssa snogmc_section
.ends snogmc
