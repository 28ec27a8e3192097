* snogmc section core

* The CMFB sense nets (sap, san on node A, sbp, sbn on node B) are ports, so the
* loop-gain bench can break every CMFB of a node at one point. snogmc_section joins
* them to the nodes.
.subckt snogmc_core inp inn outp outn nap nan vcm iref pd pre rng sap san sbp sbn
+ vdda vssa

* Wake-up and power-down
xwake pd pre rng rng_n iref iref_i vcm vtn vsn vcn vcp vsp nap nan outp outn
+ vdda vssa wake

* Bias tree
xbias iref_i vcm vtn vsn vcn vcp vsp vdda vssa bias

* Gm1, input to node A
xgm1 inp inn nap nan sap san vcm vtn vsn vcn vcp vsp rng rng_n
+ vdda vssa gm

* GmQ, node A damping, inverted
xgmq nap nan nan nap san sap vcm vtn vsn vcn vcp vsp rng rng_n
+ vdda vssa gmq

* Gm4, output fed back to node A, inverted
xgm4 outp outn nan nap san sap vcm vtn vsn vcn vcp vsp rng rng_n
+ vdda vssa gm

* Gm3, node A integrated onto node B
xgm3 nap nan outp outn sbp sbn vcm vtn vsn vcn vcp vsp rng rng_n
+ vdda vssa gm

* Integrating capacitors
* 5.38 pF a side on each node sets 1.0 MHz with 33.8 uS a slice. Node A takes
* 0.61 pF of gates and wire off that, node B 0.24 pF and the 0.2 pF next stage.
xcap nap vssa sky130_fd_pr__cap_mim_m3_1 w=48.4 l=48.4 mult=1
xcan nan vssa sky130_fd_pr__cap_mim_m3_1 w=48.4 l=48.4 mult=1
xcbp outp vssa sky130_fd_pr__cap_mim_m3_1 w=49.4 l=49.4 mult=1
xcbn outn vssa sky130_fd_pr__cap_mim_m3_1 w=49.4 l=49.4 mult=1

* Estimated wire loads
* Node A runs past five transconductors and its capacitor
cw_nap nap vssa 25f
cw_nan nan vssa 25f
cw_nbp outp vssa 15f
cw_nbn outn vssa 15f
cw_vcm vcm vssa 30f
.ends snogmc_core
