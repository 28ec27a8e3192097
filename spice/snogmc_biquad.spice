* snogmc biquad without its damping transconductor

* The damping transconductor and both nodes' capacitors sit outside, so that a section of
* any Q can take its own GmQ, node A load and next stage. The bias lines are ports for that GmQ.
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

* Estimated wire loads
* Node A runs past five transconductors and its capacitor
cw_nap nap vssa 25f
cw_nan nan vssa 25f
cw_nbp outp vssa 15f
cw_nbn outn vssa 15f
cw_vcm vcm vssa 30f
.ends snogmc_biquad
