bias: bias cell lines and supply current, gate loads of the section

* Include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench_iref.spice

* Supplies and reference
Vdd vdda 0 {vdd}
Vss vssa 0 0
xiref iref bench_iref

* Range, 2 MHz first
Vrng rng 0 {vdd}
Brngn rng_n 0 v = {vdd} - v(rng)

* DUT
xbias iref vcm vtn vtn_b vsn vsn_b vcn vcp vsp vsp_b rng rng_n vdda vssa bias

* Gate loads of three gm and one gmq in the 2 MHz range
Cvcm vcm 0 0.5p
Cvtn vtn 0 2.9p
Cvtn_b vtn_b 0 1.5p
Cvsn vsn 0 4.9p
Cvsn_b vsn_b 0 4.9p
Cvcn vcn 0 0.35p
Cvcp vcp 0 0.45p
Cvsp vsp 0 0.87p
Cvsp_b vsp_b 0 0.87p

.control
set num_threads=1

* Lines in the 2 MHz range
echo running the operating point in the 2 MHz range
op
let vcm_v = v(vcm)
let vtn_v = v(vtn)
let vtn_b_v = v(vtn_b)
let vsn_v = v(vsn)
let vsn_b_v = v(vsn_b)
let vcn_v = v(vcn)
let vcp_v = v(vcp)
let vsp_v = v(vsp)
let vsp_b_v = v(vsp_b)
let iref_v = v(iref)
let idd_ua = -i(vdd) * 1e6
print vcm_v vtn_v vtn_b_v vsn_v vsn_b_v vcn_v vcp_v vsp_v vsp_b_v iref_v idd_ua

* Slice B lines in the 1 MHz range
echo running the operating point in the 1 MHz range
alter vrng dc=0
op
let vtn_b_off_v = v(vtn_b)
let vsn_b_off_v = v(vsn_b)
let vsp_b_off_v = v(vsp_b)
let idd_1m_ua = -i(vdd) * 1e6
print vtn_b_off_v vsn_b_off_v vsp_b_off_v idd_1m_ua
.endc

.end
