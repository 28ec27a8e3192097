* snogmc4 cascade core
.include snogmc_biquad.spice

* The CMFB sense nets of all four nodes are ports, so that the loop-gain bench can
* break each loop at one point. snogmc4_section joins them to their nodes.
.subckt snogmc4_core inp inn outp outn midp midn nap1 nan1 nap2 nan2 vcm iref pd pre
+ rng sap1 san1 sbp1 sbn1 sap2 san2 sbp2 sbn2 vdda vssa

* Reference split, one copy for each section's bias
xsplit iref iref1 iref2 pd vdda vssa refsplit

* Section 1, Q 1.307
xbiquad1 inp inn midp midn nap1 nan1 sap1 san1 sbp1 sbn1 vcm vtn1 vsn1 vcn1 vcp1 vsp1
+ rng rng_n1 iref1 pd pre vdda vssa snogmc_biquad
xgmq1 nap1 nan1 nan1 nap1 san1 sap1 vcm vtn1 vsn1 vcn1 vcp1 vsp1 rng rng_n1
+ vdda vssa gmq1307

* Node A capacitors of section 1
* 5.25 pF a side, 0.54 pF above the section's, since gmq1307 loads node A with
* 0.45 and 0.67 pF (1 and 2 MHz ranges) where the drawn gmq loads it with 0.90 and
* 1.30 pF. Resize once gmq1307 is drawn, since these are schematic figures at tt.
xcap1p nap1 vssa sky130_fd_pr__cap_mim_m3_1 w=51.09 l=51.09 mult=1
xcap1n nan1 vssa sky130_fd_pr__cap_mim_m3_1 w=51.09 l=51.09 mult=1

* Section 2, Q 0.541
* Its vcm stays inside, and its input common mode is section 1's output.
xbiquad2 midp midn outp outn nap2 nan2 sap2 san2 sbp2 sbn2 vcm2 vtn2 vsn2 vcn2 vcp2 vsp2
+ rng rng_n2 iref2 pd pre vdda vssa snogmc_biquad
xgmq2 nap2 nan2 nan2 nap2 san2 sap2 vcm2 vtn2 vsn2 vcn2 vcp2 vsp2 rng rng_n2
+ vdda vssa gmq541

* Node A capacitors of section 2
* 4.53 pF a side, 0.19 pF below the section's, since gmq541 loads node A with 1.03
* and 1.54 pF (schematic, tt)
xcap2p nap2 vssa sky130_fd_pr__cap_mim_m3_1 w=47.41 l=47.41 mult=1
xcap2n nan2 vssa sky130_fd_pr__cap_mim_m3_1 w=47.41 l=47.41 mult=1
.ends snogmc4_core
