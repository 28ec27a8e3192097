bias_lines: bias cell lines under the gate loads of the section

* Include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench_iref.spice

* Supplies and reference
Vdd vdda 0 {vdd}
Vss vssa 0 0
xiref iref bench_iref

* DUT
xbias iref vcm vtn vsn vcn vcp vsp vdda vssa bias

* Gate loads of three gm and one gmq, both slices
Cvcm vcm 0 0.5p
Cvtn vtn 0 4.4p
Cvsn vsn 0 9.8p
Cvcn vcn 0 0.35p
Cvcp vcp 0 0.45p
Cvsp vsp 0 1.74p

.control
set num_threads=1

* Lines and supply current
echo running the operating point
op
let vcm_v = v(vcm)
let vtn_v = v(vtn)
let vsn_v = v(vsn)
let vcn_v = v(vcn)
let vcp_v = v(vcp)
let vsp_v = v(vsp)
let idd_ua = -i(vdd) * 1e6
print vcm_v vtn_v vsn_v vcn_v vcp_v vsp_v idd_ua
.endc

.end
