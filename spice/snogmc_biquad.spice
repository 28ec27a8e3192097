* snogmc biquad without its damping transconductor

* Node A's damping transconductor and capacitors sit outside, so that a section of
* any Q can take its own GmQ and node A load. The bias lines are ports for that GmQ.
.subckt snogmc_biquad inp inn outp outn nap nan sap san sbp sbn vcm vtn vsn vcn vcp
+ vsp rng rng_n iref pd pre vdda vssa

* Wake-up and power-down
xwake pd pre rng rng_n iref iref_i vcm vtn vsn vcn vcp vsp nap nan outp outn
+ vdda vssa wake

* Bias tree
xbias iref_i vcm vtn vsn vcn vcp vsp vdda vssa bias

* Gm1, input to node A
xgm1 inp inn nap nan sap san vcm vtn vsn vcn vcp vsp rng rng_n
+ vdda vssa gm

* Gm4, output fed back to node A, inverted
xgm4 outp outn nan nap san sap vcm vtn vsn vcn vcp vsp rng rng_n
+ vdda vssa gm

* Gm3, node A integrated onto node B
xgm3 nap nan outp outn sbp sbn vcm vtn vsn vcn vcp vsp rng rng_n
+ vdda vssa gm

* Node B integrating capacitors
* 4.24 pF a side sets 1.0 MHz with 33.8 uS a slice, with about 1.0 pF of Gm4's inputs,
* Gm3's outputs and wire, and the 0.2 pF next stage.
xcbp outp vssa sky130_fd_pr__cap_mim_m3_1 w=45.9 l=45.9 mult=1
xcbn outn vssa sky130_fd_pr__cap_mim_m3_1 w=45.9 l=45.9 mult=1

* Estimated wire loads
* Node A runs past five transconductors and its capacitor
cw_nap nap vssa 25f
cw_nan nan vssa 25f
cw_nbp outp vssa 15f
cw_nbn outn vssa 15f
cw_vcm vcm vssa 30f
.ends snogmc_biquad
