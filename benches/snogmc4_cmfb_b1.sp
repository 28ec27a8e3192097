cmfb_b1: common-mode loop gain of the cascade, node B of section 1, both ranges, vcm and output loads

* Include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/snogmc4_core.spice
.include bench_iref.spice

* Cascade with one node's CMFB sense broken
* The broken node is xp, xn, and every CMFB sense input on it hangs on yp, yn,
* joined to the node through one series source a side. The other nodes sense
* themselves.
* One deck a node, because a deck of all eight loops needs 5 GB and five corners
* of it at once ran the machine out of memory.
.subckt break_b1 rng vdda
xiref iref bench_iref
ecm cm 0 vcm 0 1
rip cm ip 1k
rin cm in 1k
xcore ip in op on xp xn nap1 nan1 nap2 nan2 vcm iref 0 0 rng nap1 nan1 yp yn
+ nap2 nan2 op on vdda 0 snogmc4_core
vjp yp xp dc 0 ac 1
vjn yn xn dc 0 ac 1
ijp 0 yp dc 0 ac 0
ijn 0 yn dc 0 ac 0
clp op 0 0.2p
cln on 0 0.2p
cvcm vcm 0 2p
ivcm vcm 0 10n
.ends break_b1

* Supplies and range pins
vdda vdda 0 {vdd}
vlo rlo 0 0
vhi rhi 0 {vdd}

* DUT
x1 rlo vdda break_b1
x2 rhi vdda break_b1

* Control
.control
set loops = ( 1 2 )
set fstart = 10k
set fstop = 100meg
.endc
.include cmfb_loops.spice
.end
