cmfb_a1: common-mode loop gain of the cascade, node A of section 1, both ranges, vcm and output loads

* Include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/snogmc4_core.spice
.include bench_iref.spice

* Cascade with one node's CMFB sense broken
* Every CMFB sense input on the broken node hangs on its two sense ports, fed
* from the node through one series source a side. The series sources inject voltage
* and the shunt sources current, in common mode, one at a time, so the loop gain comes
* from both (T = (Tv Ti - 1) / (Tv + Ti + 2)). The other nodes sense themselves.
* One deck a node, because a deck of all eight loops needs 5 GB and five corners
* of it at once ran the machine out of memory.
.subckt break_a1 rng vdda
xiref iref bench_iref
ecm cm 0 vcm 0 1
rip cm ip 1k
rin cm in 1k
xcore ip in op on mp mn nap1 nan1 nap2 nan2 vcm iref 0 0 rng sap1 san1 mp mn
+ nap2 nan2 op on vdda 0 snogmc4_core
vjp sap1 nap1 dc 0 ac 1
vjn san1 nan1 dc 0 ac 1
ijp 0 sap1 dc 0 ac 0
ijn 0 san1 dc 0 ac 0
clp op 0 0.2p
cln on 0 0.2p
cvcm vcm 0 2p
ivcm vcm 0 10n
.ends break_a1

* Supplies and range pins
vdda vdda 0 {vdd}
vlo rlo 0 0
vhi rhi 0 {vdd}

* DUT
x1m rlo vdda break_a1
x2m rhi vdda break_a1

* Control
* Both ranges run with vcm bare and with 2 pF and 10 nA on it, and with the outputs
* bare and at 0.2 pF a side. Figures are named pm_<range>_vcm<pF>_out<fF>.
.control
set num_threads=1
setplot const
let pm_deg = 360
let pmv_deg = 360

foreach vload 0 2
foreach oload 0 200

* Set the loads
foreach copy x1m x2m
  alter @c.{$copy}.cvcm[capacitance] = $vload*1e-12
  alter @i.{$copy}.ivcm[dc] = $vload*5e-9
  alter @c.{$copy}.clp[capacitance] = $oload*1e-15
  alter @c.{$copy}.cln[capacitance] = $oload*1e-15
end

* Inject voltage
foreach copy x1m x2m
  alter @v.{$copy}.vjp[acmag] = 1
  alter @v.{$copy}.vjn[acmag] = 1
  alter @i.{$copy}.ijp[acmag] = 0
  alter @i.{$copy}.ijn[acmag] = 0
end
ac dec 40 10k 100meg
let tv1m = -(v(x1m.nap1) + v(x1m.nan1))/(v(x1m.sap1) + v(x1m.san1))
let tv2m = -(v(x2m.nap1) + v(x2m.nan1))/(v(x2m.sap1) + v(x2m.san1))
set vplot = $curplot

* Inject current
foreach copy x1m x2m
  alter @v.{$copy}.vjp[acmag] = 0
  alter @v.{$copy}.vjn[acmag] = 0
  alter @i.{$copy}.ijp[acmag] = 1
  alter @i.{$copy}.ijn[acmag] = 1
end
ac dec 40 10k 100meg

* Combine
foreach range 1m 2m
  let forward = -(i(v.x{$range}.vjp) + i(v.x{$range}.vjn))
  let ti = -forward/(forward + 2)
  let tv = {$vplot}.tv{$range}
  let t = (tv*ti - 1)/(tv + ti + 2)
  let mt = db(t)
  let pt = 180/pi*cph(t)
  let mtv = db(tv)
  let ptv = 180/pi*cph(tv)
  meas ac dct find mt at=10k
  meas ac fu when mt=0 fall=1
  meas ac ph find pt at=$&fu
  meas ac fuv when mtv=0 fall=1
  meas ac phv find ptv at=$&fuv
  let pm = 180 + ph
  let pmv = 180 + phv
  let fu_mhz = fu/1e6
  let const.pm_deg = min(const.pm_deg, pm)
  let const.pmv_deg = min(const.pmv_deg, pmv)
  echo "pm_{$range}_vcm{$vload}p_out{$oload}f = $&pm"
  echo "pmv_{$range}_vcm{$vload}p_out{$oload}f = $&pmv"
  echo "fu_{$range}_vcm{$vload}p_out{$oload}f_mhz = $&fu_mhz"
  echo "dc_{$range}_vcm{$vload}p_out{$oload}f_db = $&dct"
end

end
end

* Worst loops
let pm_deg = const.pm_deg
let pmv_deg = const.pmv_deg
print pm_deg pmv_deg
.endc
.end
