* Common-mode loop gain by voltage and current injection

* A deck that includes this sets loops to the names of its break copies (x<loop>)
* and fstart and fstop to its sweep. Each copy has its broken node on xp and xn,
* the CMFB sense inputs of that node on yp and yn, one series source a side
* between them (vjp, vjn) and one shunt source a side into the sense (ijp, ijn),
* and its loads in cvcm, ivcm, clp and cln. The series sources inject voltage and
* the shunt sources current, in common mode, one at a time, so the loop gain comes
* from both, T = (Tv Ti - 1) / (Tv + Ti + 2), whatever the sense gates load.
* Every loop runs with vcm bare and with 2 pF and 10 nA on it, and with the outputs
* bare and at 0.2 pF a side. Figures are named pm_<loop>m_vcm<pF>_out<fF>.
.control
set num_threads=1
setplot const
let pm_deg = 360
let pmv_deg = 360

foreach vload 0 2
foreach oload 0 200

* Set the loads
foreach loop $loops
  alter @c.x{$loop}.cvcm[capacitance] = $vload*1e-12
  alter @i.x{$loop}.ivcm[dc] = $vload*5e-9
  alter @c.x{$loop}.clp[capacitance] = $oload*1e-15
  alter @c.x{$loop}.cln[capacitance] = $oload*1e-15
end

* Inject voltage
foreach loop $loops
  alter @v.x{$loop}.vjp[acmag] = 1
  alter @v.x{$loop}.vjn[acmag] = 1
  alter @i.x{$loop}.ijp[acmag] = 0
  alter @i.x{$loop}.ijn[acmag] = 0
end
ac dec 40 $fstart $fstop
foreach loop $loops
  let tv{$loop} = -(v(x{$loop}.xp) + v(x{$loop}.xn))/(v(x{$loop}.yp) + v(x{$loop}.yn))
end
set vplot = $curplot

* Inject current
foreach loop $loops
  alter @v.x{$loop}.vjp[acmag] = 0
  alter @v.x{$loop}.vjn[acmag] = 0
  alter @i.x{$loop}.ijp[acmag] = 1
  alter @i.x{$loop}.ijn[acmag] = 1
end
ac dec 40 $fstart $fstop

* Combine
foreach loop $loops
  let forward = -(i(v.x{$loop}.vjp) + i(v.x{$loop}.vjn))
  let ti = -forward/(forward + 2)
  let tv = {$vplot}.tv{$loop}
  let t = (tv*ti - 1)/(tv + ti + 2)
  let mt = db(t)
  let pt = 180/pi*cph(t)
  let mtv = db(tv)
  let ptv = 180/pi*cph(tv)
  meas ac dct find mt at=$fstart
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
