cmfb: common-mode loop gain of the section, nodes A and B, both ranges, vcm and output loads

* Include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/snogmc_core.spice
.include bench_iref.spice

* Section with the CMFB sense of node A broken
* Node A is xp, xn, and every CMFB sense input on it hangs on yp, yn, joined to the
* node through one series source a side.
.subckt break_a rng vdda
xiref iref bench_iref
ecm cm 0 vcm 0 1
rip cm ip 1k
rin cm in 1k
xcore ip in op on xp xn vcm iref 0 0 rng yp yn op on vdda 0 snogmc_core
vjp yp xp dc 0 ac 1
vjn yn xn dc 0 ac 1
ijp 0 yp dc 0 ac 0
ijn 0 yn dc 0 ac 0
clp op 0 0.2p
cln on 0 0.2p
cvcm vcm 0 2p
ivcm vcm 0 10n
.ends break_a

* Section with the CMFB sense of node B broken
* Node B, the output, is xp, xn, and its CMFB sense inputs hang on yp, yn.
.subckt break_b rng vdda
xiref iref bench_iref
ecm cm 0 vcm 0 1
rip cm ip 1k
rin cm in 1k
xcore ip in xp xn nap nan vcm iref 0 0 rng nap nan yp yn vdda 0 snogmc_core
vjp yp xp dc 0 ac 1
vjn yn xn dc 0 ac 1
ijp 0 yp dc 0 ac 0
ijn 0 yn dc 0 ac 0
clp xp 0 0.2p
cln xn 0 0.2p
cvcm vcm 0 2p
ivcm vcm 0 10n
.ends break_b

* Supplies and range pins
vdda vdda 0 {vdd}
vlo rlo 0 0
vhi rhi 0 {vdd}

* DUT
xa1 rlo vdda break_a
xb1 rlo vdda break_b
xa2 rhi vdda break_a
xb2 rhi vdda break_b

* Control
.control
set loops = ( a1 b1 a2 b2 )
set fstart = 1k
set fstop = 1g
.endc
.include cmfb_loops.spice
.end
