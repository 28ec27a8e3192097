offset: differential output offset of the section, input at vcm

* Include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../spice/snogmc_section.spice
.include bench_iref.spice

* Supplies
vdda vdda 0 {vdd}
xiref iref bench_iref

* Input held at vcm through the source resistance
ecm cm 0 vcm 0 1
rsp cm inp 1k
rsn cm inn 1k

* Control lines, awake in the 1 MHz range
vpd pd 0 0
vpre pre 0 0
vrng rng 0 0

* DUT
xdut inp inn outp outn vcm iref pd pre rng vdda 0 snogmc_section

* Next-stage load and mixer input on vcm
clp outp 0 0.2p
cln outn 0 0.2p
cvcm vcm 0 2p

* Control
.control
set num_threads=1
op
let offset_mv = 1000*(v(outp) - v(outn))
let ocm_v = (v(outp) + v(outn))/2
let ocm_err_mv = 1000*(ocm_v - v(vcm))
print offset_mv ocm_v ocm_err_mv
.endc
.end
