* snogmc4 filter cascade
.include snogmc4_core.spice

* Each CMFB senses the node that its transconductor drives
.subckt snogmc4_section inp inn outp outn vcm iref pd pre rng vdda vssa
xcore inp inn outp outn midp midn nap1 nan1 nap2 nan2 vcm iref pd pre rng
+ nap1 nan1 midp midn nap2 nan2 outp outn vdda vssa snogmc4_core
.ends snogmc4_section
