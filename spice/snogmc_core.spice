* snogmc section core
.include snogmc_biquad.spice

* The CMFB sense nets (sap, san on node A, sbp, sbn on node B) are ports, so the
* loop-gain bench can break every CMFB of a node at one point. snogmc_section joins
* them to the nodes.
.subckt snogmc_core inp inn outp outn nap nan vcm iref pd pre rng sap san sbp sbn
+ vdda vssa

* Biquad
xbiquad inp inn outp outn nap nan sap san sbp sbn vcm vtn vsn vcn vcp vsp rng rng_n
+ iref pd pre vdda vssa snogmc_biquad

* GmQ, node A damping, inverted
xgmq nap nan nan nap san sap vcm vtn vsn vcn vcp vsp rng rng_n
+ vdda vssa gmq

* Node A integrating capacitors
* 5.38 pF a side, of which 0.61 pF are gates and wire
xcap nap vssa sky130_fd_pr__cap_mim_m3_1 w=48.4 l=48.4 mult=1
xcan nan vssa sky130_fd_pr__cap_mim_m3_1 w=48.4 l=48.4 mult=1
.ends snogmc_core
