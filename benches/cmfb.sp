cmfb: common-mode loop gain of the section, nodes A and B, both ranges

* Include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/snogmc_core.spice
.include bench_iref.spice

* Section with the CMFB sense of node A broken
* Every CMFB sense input on node A hangs on sap and san, fed from the node through
* one series source in common mode, so T = -v(na) / v(sa) is the return ratio of the
* whole loop.
.subckt break_a rng vdda
xiref iref bench_iref
ecm cm 0 vcm 0 1
rip cm ip 1k
rin cm in 1k
xcore ip in op on nap nan vcm iref 0 0 rng sap san op on vdda 0 snogmc_core
vjp sap nap dc 0 ac 1
vjn san nan dc 0 ac 1
clp op 0 0.2p
cln on 0 0.2p
cvcm vcm 0 2p
.ends break_a

* Section with the CMFB sense of node B broken
.subckt break_b rng vdda
xiref iref bench_iref
ecm cm 0 vcm 0 1
rip cm ip 1k
rin cm in 1k
xcore ip in op on nap nan vcm iref 0 0 rng nap nan sbp sbn vdda 0 snogmc_core
vjp sbp op dc 0 ac 1
vjn sbn on dc 0 ac 1
clp op 0 0.2p
cln on 0 0.2p
cvcm vcm 0 2p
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
set num_threads=1
ac dec 40 1k 1g

let ta1 = -(v(xa1.nap) + v(xa1.nan))/(v(xa1.sap) + v(xa1.san))
let tb1 = -(v(xb1.op) + v(xb1.on))/(v(xb1.sbp) + v(xb1.sbn))
let ta2 = -(v(xa2.nap) + v(xa2.nan))/(v(xa2.sap) + v(xa2.san))
let tb2 = -(v(xb2.op) + v(xb2.on))/(v(xb2.sbp) + v(xb2.sbn))

let ma1 = db(ta1)
let mb1 = db(tb1)
let ma2 = db(ta2)
let mb2 = db(tb2)
let pa1 = 180/pi*cph(ta1)
let pb1 = 180/pi*cph(tb1)
let pa2 = 180/pi*cph(ta2)
let pb2 = 180/pi*cph(tb2)

meas ac dc_a1m_db find ma1 at=1k
meas ac dc_b1m_db find mb1 at=1k
meas ac dc_a2m_db find ma2 at=1k
meas ac dc_b2m_db find mb2 at=1k
meas ac fua1 when ma1=0 fall=1
meas ac fub1 when mb1=0 fall=1
meas ac fua2 when ma2=0 fall=1
meas ac fub2 when mb2=0 fall=1
meas ac pha1 find pa1 at=$&fua1
meas ac phb1 find pb1 at=$&fub1
meas ac pha2 find pa2 at=$&fua2
meas ac phb2 find pb2 at=$&fub2

let pm_a1m_deg = 180 + pha1
let pm_b1m_deg = 180 + phb1
let pm_a2m_deg = 180 + pha2
let pm_b2m_deg = 180 + phb2
let pm_deg = min(min(pm_a1m_deg, pm_b1m_deg), min(pm_a2m_deg, pm_b2m_deg))
let fu_a1m_mhz = fua1/1e6
let fu_b1m_mhz = fub1/1e6
let fu_a2m_mhz = fua2/1e6
let fu_b2m_mhz = fub2/1e6
print pm_a1m_deg pm_b1m_deg pm_a2m_deg pm_b2m_deg pm_deg
print fu_a1m_mhz fu_b1m_mhz fu_a2m_mhz fu_b2m_mhz
print dc_a1m_db dc_b1m_db dc_a2m_db dc_b2m_db
.endc
.end
