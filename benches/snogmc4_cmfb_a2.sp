cmfb_a2: common-mode loop gain of the cascade, node A of section 2, both ranges

* Include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/snogmc4_core.spice
.include bench_iref.spice

* Cascade with one node's CMFB sense broken
* Every CMFB sense input on the broken node hangs on its two sense ports, fed
* from the node through one series source in common mode, so T = -v(node) / v(sense)
* is the return ratio of that node's whole loop. The other nodes sense themselves.
* One deck a node, because a deck of all eight loops needs 5 GB and five corners
* of it at once ran the machine out of memory.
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

* Supplies and range pins
vdda vdda 0 {vdd}
vlo rlo 0 0
vhi rhi 0 {vdd}

* DUT
xlo rlo vdda break_a2
xhi rhi vdda break_a2

* Control
.control
set num_threads=1
ac dec 40 10k 100meg

let tlo = -(v(xlo.nap2) + v(xlo.nan2))/(v(xlo.sap2) + v(xlo.san2))
let thi = -(v(xhi.nap2) + v(xhi.nan2))/(v(xhi.sap2) + v(xhi.san2))
let mlo = db(tlo)
let mhi = db(thi)
let plo = 180/pi*cph(tlo)
let phi = 180/pi*cph(thi)
meas ac dc_1m_db find mlo at=10k
meas ac dc_2m_db find mhi at=10k
meas ac fulo when mlo=0 fall=1
meas ac fuhi when mhi=0 fall=1
meas ac phlo find plo at=$&fulo
meas ac phhi find phi at=$&fuhi

let pm_1m_deg = 180 + phlo
let pm_2m_deg = 180 + phhi
let pm_deg = min(pm_1m_deg, pm_2m_deg)
let fu_1m_mhz = fulo/1e6
let fu_2m_mhz = fuhi/1e6
print pm_1m_deg pm_2m_deg pm_deg
print fu_1m_mhz fu_2m_mhz dc_1m_db dc_2m_db
.endc
.end
