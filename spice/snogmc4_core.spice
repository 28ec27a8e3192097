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
* 3.74 pF a side brings node A to the section's 5.4 to 5.8 pF with gmq1307's smaller
* inputs and outputs (model bench, tt).
xcap1p nap1 nam1 sky130_fd_pr__cap_mim_m3_1 w=43.1 l=43.1 mult=1
xcap1n nan1 nam1 sky130_fd_pr__cap_mim_m3_1 w=43.1 l=43.1 mult=1

* Common-mode lead of node A of section 1
* As the section's, with R scaled to the capacitors for the same zero near 2.8 MHz
xrcm1 nam1 vssa vssa sky130_fd_pr__res_high_po w=1.41 l=32 mult=1

* Node B capacitors of section 1
* 3.66 pF a side, 0.59 pF below the section's, since section 2's Gm1 loads node B
* with 0.71 and 0.86 pF (1 and 2 MHz ranges) in place of the 0.2 pF next stage.
xcb1p midp vssa sky130_fd_pr__cap_mim_m3_1 w=42.6 l=42.6 mult=1
xcb1n midn vssa sky130_fd_pr__cap_mim_m3_1 w=42.6 l=42.6 mult=1

* Section 2, Q 0.541
* Its vcm stays inside, and its input common mode is section 1's output.
xbiquad2 midp midn outp outn nap2 nan2 sap2 san2 sbp2 sbn2 vcm2 vtn2 vsn2 vcn2 vcp2 vsp2
+ rng rng_n2 iref2 pd pre vdda vssa snogmc_biquad
xgmq2 nap2 nan2 nan2 nap2 san2 sap2 vcm2 vtn2 vsn2 vcn2 vcp2 vsp2 rng rng_n2
+ vdda vssa gmq541

* Node A capacitors of section 2
* 2.95 pF a side brings node A to the section's total with gmq541's larger inputs
xcap2p nap2 nam2 sky130_fd_pr__cap_mim_m3_1 w=38.25 l=38.25 mult=1
xcap2n nan2 nam2 sky130_fd_pr__cap_mim_m3_1 w=38.25 l=38.25 mult=1

* Common-mode lead of node A of section 2
xrcm2 nam2 vssa vssa sky130_fd_pr__res_high_po w=1.41 l=41 mult=1

* Node B capacitors of section 2, as the section's
xcb2p outp vssa sky130_fd_pr__cap_mim_m3_1 w=45.9 l=45.9 mult=1
xcb2n outn vssa sky130_fd_pr__cap_mim_m3_1 w=45.9 l=45.9 mult=1
.ends snogmc4_core
