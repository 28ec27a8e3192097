cmfb: common-mode loop gain of the cascade, nodes A and B of both sections, both ranges

* Include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/snogmc4_core.spice
.include bench_iref.spice

* Cascade with one node's CMFB sense broken
* Every CMFB sense input on the broken node hangs on its two sense ports, fed
* from the node through one series source in common mode, so T = -v(node) / v(sense)
* is the return ratio of that node's whole loop. The other nodes sense themselves.
.subckt break_a1 rng vdda
xiref iref bench_iref
ecm cm 0 vcm 0 1
rip cm ip 1k
rin cm in 1k
xcore ip in op on mp mn nap1 nan1 nap2 nan2 vcm iref 0 0 rng sap1 san1 mp mn
+ nap2 nan2 op on vdda 0 snogmc4_core
vjp sap1 nap1 dc 0 ac 1
vjn san1 nan1 dc 0 ac 1
clp op 0 0.2p
cln on 0 0.2p
cvcm vcm 0 2p
.ends break_a1

.subckt break_b1 rng vdda
xiref iref bench_iref
ecm cm 0 vcm 0 1
rip cm ip 1k
rin cm in 1k
xcore ip in op on mp mn nap1 nan1 nap2 nan2 vcm iref 0 0 rng nap1 nan1 sbp1 sbn1
+ nap2 nan2 op on vdda 0 snogmc4_core
vjp sbp1 mp dc 0 ac 1
vjn sbn1 mn dc 0 ac 1
clp op 0 0.2p
cln on 0 0.2p
cvcm vcm 0 2p
.ends break_b1

.subckt break_a2 rng vdda
xiref iref bench_iref
ecm cm 0 vcm 0 1
rip cm ip 1k
rin cm in 1k
xcore ip in op on mp mn nap1 nan1 nap2 nan2 vcm iref 0 0 rng nap1 nan1 mp mn
+ sap2 san2 op on vdda 0 snogmc4_core
vjp sap2 nap2 dc 0 ac 1
vjn san2 nan2 dc 0 ac 1
clp op 0 0.2p
cln on 0 0.2p
cvcm vcm 0 2p
.ends break_a2

.subckt break_b2 rng vdda
xiref iref bench_iref
ecm cm 0 vcm 0 1
rip cm ip 1k
rin cm in 1k
xcore ip in op on mp mn nap1 nan1 nap2 nan2 vcm iref 0 0 rng nap1 nan1 mp mn
+ nap2 nan2 sbp2 sbn2 vdda 0 snogmc4_core
vjp sbp2 op dc 0 ac 1
vjn sbn2 on dc 0 ac 1
clp op 0 0.2p
cln on 0 0.2p
cvcm vcm 0 2p
.ends break_b2

* Supplies and range pins
vdda vdda 0 {vdd}
vlo rlo 0 0
vhi rhi 0 {vdd}

* DUT
xa11 rlo vdda break_a1
xb11 rlo vdda break_b1
xa21 rlo vdda break_a2
xb21 rlo vdda break_b2
xa12 rhi vdda break_a1
xb12 rhi vdda break_b1
xa22 rhi vdda break_a2
xb22 rhi vdda break_b2

* Control
* Names end in the section and the range, so pm_a2_1m_deg is node A of section 2
* in the 1 MHz range.
.control
set num_threads=1
ac dec 40 10k 100meg

let ta11 = -(v(xa11.nap1) + v(xa11.nan1))/(v(xa11.sap1) + v(xa11.san1))
let tb11 = -(v(xb11.mp) + v(xb11.mn))/(v(xb11.sbp1) + v(xb11.sbn1))
let ta21 = -(v(xa21.nap2) + v(xa21.nan2))/(v(xa21.sap2) + v(xa21.san2))
let tb21 = -(v(xb21.op) + v(xb21.on))/(v(xb21.sbp2) + v(xb21.sbn2))
let ta12 = -(v(xa12.nap1) + v(xa12.nan1))/(v(xa12.sap1) + v(xa12.san1))
let tb12 = -(v(xb12.mp) + v(xb12.mn))/(v(xb12.sbp1) + v(xb12.sbn1))
let ta22 = -(v(xa22.nap2) + v(xa22.nan2))/(v(xa22.sap2) + v(xa22.san2))
let tb22 = -(v(xb22.op) + v(xb22.on))/(v(xb22.sbp2) + v(xb22.sbn2))

let ma11 = db(ta11)
let mb11 = db(tb11)
let ma21 = db(ta21)
let mb21 = db(tb21)
let ma12 = db(ta12)
let mb12 = db(tb12)
let ma22 = db(ta22)
let mb22 = db(tb22)
let pa11 = 180/pi*cph(ta11)
let pb11 = 180/pi*cph(tb11)
let pa21 = 180/pi*cph(ta21)
let pb21 = 180/pi*cph(tb21)
let pa12 = 180/pi*cph(ta12)
let pb12 = 180/pi*cph(tb12)
let pa22 = 180/pi*cph(ta22)
let pb22 = 180/pi*cph(tb22)

meas ac dc_a1_1m_db find ma11 at=10k
meas ac dc_b1_1m_db find mb11 at=10k
meas ac dc_a2_1m_db find ma21 at=10k
meas ac dc_b2_1m_db find mb21 at=10k
meas ac dc_a1_2m_db find ma12 at=10k
meas ac dc_b1_2m_db find mb12 at=10k
meas ac dc_a2_2m_db find ma22 at=10k
meas ac dc_b2_2m_db find mb22 at=10k
meas ac fua11 when ma11=0 fall=1
meas ac fub11 when mb11=0 fall=1
meas ac fua21 when ma21=0 fall=1
meas ac fub21 when mb21=0 fall=1
meas ac fua12 when ma12=0 fall=1
meas ac fub12 when mb12=0 fall=1
meas ac fua22 when ma22=0 fall=1
meas ac fub22 when mb22=0 fall=1
meas ac pha11 find pa11 at=$&fua11
meas ac phb11 find pb11 at=$&fub11
meas ac pha21 find pa21 at=$&fua21
meas ac phb21 find pb21 at=$&fub21
meas ac pha12 find pa12 at=$&fua12
meas ac phb12 find pb12 at=$&fub12
meas ac pha22 find pa22 at=$&fua22
meas ac phb22 find pb22 at=$&fub22

let pm_a1_1m_deg = 180 + pha11
let pm_b1_1m_deg = 180 + phb11
let pm_a2_1m_deg = 180 + pha21
let pm_b2_1m_deg = 180 + phb21
let pm_a1_2m_deg = 180 + pha12
let pm_b1_2m_deg = 180 + phb12
let pm_a2_2m_deg = 180 + pha22
let pm_b2_2m_deg = 180 + phb22
let pm_1m = min(min(pm_a1_1m_deg, pm_b1_1m_deg), min(pm_a2_1m_deg, pm_b2_1m_deg))
let pm_2m = min(min(pm_a1_2m_deg, pm_b1_2m_deg), min(pm_a2_2m_deg, pm_b2_2m_deg))
let pm_deg = min(pm_1m, pm_2m)
let fu_a1_1m_mhz = fua11/1e6
let fu_b1_1m_mhz = fub11/1e6
let fu_a2_1m_mhz = fua21/1e6
let fu_b2_1m_mhz = fub21/1e6
let fu_a1_2m_mhz = fua12/1e6
let fu_b1_2m_mhz = fub12/1e6
let fu_a2_2m_mhz = fua22/1e6
let fu_b2_2m_mhz = fub22/1e6
print pm_a1_1m_deg pm_b1_1m_deg pm_a2_1m_deg pm_b2_1m_deg
print pm_a1_2m_deg pm_b1_2m_deg pm_a2_2m_deg pm_b2_2m_deg pm_deg
print fu_a1_1m_mhz fu_b1_1m_mhz fu_a2_1m_mhz fu_b2_1m_mhz
print fu_a1_2m_mhz fu_b1_2m_mhz fu_a2_2m_mhz fu_b2_2m_mhz
print dc_a1_1m_db dc_b1_1m_db dc_a2_1m_db dc_b2_1m_db
print dc_a1_2m_db dc_b1_2m_db dc_a2_2m_db dc_b2_2m_db
.endc
.end
