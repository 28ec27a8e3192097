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
* 3.08 pF a side. With about 2.3 pF of transconductor inputs, outputs and wire this puts
* Q in the middle of its spread over the corners in the 2 MHz range, where it spreads most.
* The cross capacitors inside the transconductors cancel their excess delay, so the
* capacitors need no series resistor for the differential signal.
xcap nap nam sky130_fd_pr__cap_mim_m3_1 w=39.1 l=39.1 mult=1
xcan nan nam sky130_fd_pr__cap_mim_m3_1 w=39.1 l=39.1 mult=1

* Common-mode lead of node A
* Both bottom plates return to vssa through 9.3 kOhm, which the differential current
* never crosses. In common mode it puts a zero near 2.8 MHz, close to the crossing of
* node A's loop of three CMFBs, whose steered-source gates hold a pole at 3 to 4 MHz.
xrcm nam vssa vssa sky130_fd_pr__res_high_po w=1.41 l=39 mult=1

* Node B integrating capacitors
* 4.24 pF a side sets 1.0 MHz with 33.8 uS a slice, with about 1.0 pF of Gm4's inputs,
* Gm3's outputs and wire, and the 0.2 pF next stage.
xcbp outp vssa sky130_fd_pr__cap_mim_m3_1 w=45.9 l=45.9 mult=1
xcbn outn vssa sky130_fd_pr__cap_mim_m3_1 w=45.9 l=45.9 mult=1
.ends snogmc_core
