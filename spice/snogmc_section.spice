* snogmc filter section
.include snogmc_core.spice

* Each CMFB senses the node that its transconductor drives
.subckt snogmc_section inp inn outp outn vcm iref pd pre rng vdda vssa
xcore inp inn outp outn nap nan vcm iref pd pre rng nap nan outp outn vdda vssa
+ snogmc_core
.ends snogmc_section
