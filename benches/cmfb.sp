cmfb: common-mode loop gain of the section, nodes A and B, both ranges, vcm and output loads

* Include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/snogmc_core.spice
.include bench_iref.spice

* Section with the CMFB sense of node A broken
* Every CMFB sense input on node A hangs on sap and san, joined to the node through
* one series source a side. The series sources inject voltage and the shunt sources
* current, in common mode, one at a time, so the loop gain comes from both
* (T = (Tv Ti - 1) / (Tv + Ti + 2)) and holds whatever the sense gates load.
.subckt break_a rng vdda
xiref iref bench_iref
ecm cm 0 vcm 0 1
rip cm ip 1k
rin cm in 1k
xcore ip in op on nap nan vcm iref 0 0 rng sap san op on vdda 0 snogmc_core
vjp sap nap dc 0 ac 1
vjn san nan dc 0 ac 1
ijp 0 sap dc 0 ac 0
ijn 0 san dc 0 ac 0
clp op 0 0.2p
cln on 0 0.2p
cvcm vcm 0 2p
ivcm vcm 0 10n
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
ijp 0 sbp dc 0 ac 0
ijn 0 sbn dc 0 ac 0
clp op 0 0.2p
cln on 0 0.2p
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
* Every loop runs with vcm bare and with 2 pF and 10 nA on it, and with the outputs
* bare and at 0.2 pF a side. Figures are named pm_<node><range>_vcm<pF>_out<fF>.
.control
set num_threads=1
setplot const
let pm_deg = 360
let pmv_deg = 360

foreach vload 0 2
foreach oload 0 200

* Set the loads
foreach copy xa1 xb1 xa2 xb2
  alter @c.{$copy}.cvcm[capacitance] = $vload*1e-12
  alter @i.{$copy}.ivcm[dc] = $vload*5e-9
  alter @c.{$copy}.clp[capacitance] = $oload*1e-15
  alter @c.{$copy}.cln[capacitance] = $oload*1e-15
end

* Inject voltage
foreach copy xa1 xb1 xa2 xb2
  alter @v.{$copy}.vjp[acmag] = 1
  alter @v.{$copy}.vjn[acmag] = 1
  alter @i.{$copy}.ijp[acmag] = 0
  alter @i.{$copy}.ijn[acmag] = 0
end
ac dec 40 1k 1g
let tva1 = -(v(xa1.nap) + v(xa1.nan))/(v(xa1.sap) + v(xa1.san))
let tvb1 = -(v(xb1.op) + v(xb1.on))/(v(xb1.sbp) + v(xb1.sbn))
let tva2 = -(v(xa2.nap) + v(xa2.nan))/(v(xa2.sap) + v(xa2.san))
let tvb2 = -(v(xb2.op) + v(xb2.on))/(v(xb2.sbp) + v(xb2.sbn))
set vplot = $curplot

* Inject current
foreach copy xa1 xb1 xa2 xb2
  alter @v.{$copy}.vjp[acmag] = 0
  alter @v.{$copy}.vjn[acmag] = 0
  alter @i.{$copy}.ijp[acmag] = 1
  alter @i.{$copy}.ijn[acmag] = 1
end
ac dec 40 1k 1g

* Combine
foreach loop a1 b1 a2 b2
  let forward = -(i(v.x{$loop}.vjp) + i(v.x{$loop}.vjn))
  let ti = -forward/(forward + 2)
  let tv = {$vplot}.tv{$loop}
  let t = (tv*ti - 1)/(tv + ti + 2)
  let mt = db(t)
  let pt = 180/pi*cph(t)
  let mtv = db(tv)
  let ptv = 180/pi*cph(tv)
  meas ac dct find mt at=1k
  meas ac fu when mt=0 fall=1
  meas ac ph find pt at=$&fu
  meas ac fuv when mtv=0 fall=1
  meas ac phv find ptv at=$&fuv
  let pm = 180 + ph
  let pmv = 180 + phv
  let fu_mhz = fu/1e6
  let const.pm_deg = min(const.pm_deg, pm)
  let const.pmv_deg = min(const.pmv_deg, pmv)
  echo "pm_{$loop}m_vcm{$vload}p_out{$oload}f = $&pm"
  echo "pmv_{$loop}m_vcm{$vload}p_out{$oload}f = $&pmv"
  echo "fu_{$loop}m_vcm{$vload}p_out{$oload}f_mhz = $&fu_mhz"
  echo "dc_{$loop}m_vcm{$vload}p_out{$oload}f_db = $&dct"
end

end
end

* Worst loops
let pm_deg = const.pm_deg
let pmv_deg = const.pmv_deg
print pm_deg pmv_deg
.endc
.end
