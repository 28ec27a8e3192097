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
* The series resistor's phase lead cancels the transconductors' excess delay, which
* would raise Q. The capacitor is smaller than node B's by the gates that GmQ adds.
xrap nap cap_p vssa sky130_fd_pr__res_high_po w=1.41 l=7.5 mult=1
xran nan cap_n vssa sky130_fd_pr__res_high_po w=1.41 l=7.5 mult=1
xcap cap_p vssa sky130_fd_pr__cap_mim_m3_1 w=45.75 l=45.75 mult=1
xcan cap_n vssa sky130_fd_pr__cap_mim_m3_1 w=45.75 l=45.75 mult=1
.ends snogmc_core
