wakeup: section wake-up in both ranges, common mode and supply current

* Include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/snogmc_section.spice
.include bench_iref.spice

* Supplies
* Each section has its own source, so that each current is measured alone.
vdda_1m vdda_1m 0 {vdd}
vdda_2m vdda_2m 0 {vdd}
xiref_1m iref_1m bench_iref
xiref_2m iref_2m bench_iref

* Sequencer lines
* The system bench releases pd_req at 1 us. The sequencer drops pd two clock edges
* later (1.125 us), holds pre for 8 periods of 62.5 ns and raises ready 40 periods
* after pd falls (3.625 us).
vpd pd 0 pwl(0 {vdd} 1.125u {vdd} 1.126u 0)
vpre pre 0 pwl(0 0 1.125u 0 1.126u {vdd} 1.625u {vdd} 1.626u 0)
vrng_1m rng_1m 0 0
vrng_2m rng_2m 0 {vdd}

* Inputs held at vcm through the source resistance
ecm_1m cm_1m 0 vcm_1m 0 1
ecm_2m cm_2m 0 vcm_2m 0 1
rinp_1m cm_1m inp_1m 1k
rinn_1m cm_1m inn_1m 1k
rinp_2m cm_2m inp_2m 1k
rinn_2m cm_2m inn_2m 1k

* DUT
x1m inp_1m inn_1m outp_1m outn_1m vcm_1m iref_1m pd pre rng_1m vdda_1m 0 snogmc_section
x2m inp_2m inn_2m outp_2m outn_2m vcm_2m iref_2m pd pre rng_2m vdda_2m 0 snogmc_section

* Next-stage load and largest mixer load on vcm
clp_1m outp_1m 0 0.2p
cln_1m outn_1m 0 0.2p
clp_2m outp_2m 0 0.2p
cln_2m outn_2m 0 0.2p
cvcm_1m vcm_1m 0 2p
cvcm_2m vcm_2m 0 2p
ivcm_1m vcm_1m 0 10n
ivcm_2m vcm_2m 0 10n

* Control
.control
set num_threads=1
save v(outp_1m) v(outn_1m) v(outp_2m) v(outn_2m) i(vdda_1m) i(vdda_2m)
echo "wakeup: transient, release at 1 us, pre from 1.125 to 1.625 us, ready at 3.625 us"
tran 1n 5u 0 2n

* Take the final common mode well after ready
let ocm_1m = (v(outp_1m) + v(outn_1m))/2
let ocm_2m = (v(outp_2m) + v(outn_2m))/2
meas tran final_1m avg ocm_1m from=4.5u to=5u
meas tran final_2m avg ocm_2m from=4.5u to=5u

* Rise from release on, dip once pre has fallen
meas tran peak_1m max ocm_1m from=1u to=5u
meas tran peak_2m max ocm_2m from=1u to=5u
meas tran low_1m min ocm_1m from=1.626u to=5u
meas tran low_2m min ocm_2m from=1.626u to=5u
let cm_rise_1m_mv = 1000*(peak_1m - final_1m)
let cm_rise_2m_mv = 1000*(peak_2m - final_2m)
let cm_dip_1m_mv = 1000*(final_1m - low_1m)
let cm_dip_2m_mv = 1000*(final_2m - low_2m)
print cm_rise_1m_mv cm_rise_2m_mv cm_dip_1m_mv cm_dip_2m_mv

* Write the waveforms for the datasheet
let supply_1m = -i(vdda_1m)
let supply_2m = -i(vdda_2m)
set wr_singlescale
set wr_vecnames
wrdata wakeup_wave.txt ocm_1m ocm_2m supply_1m supply_2m

* Average each supply current over 50 ns on a uniform grid
* linearize starts a new plot, so the common-mode figures are printed before it.
echo "wakeup: 50 ns moving average of each supply current"
linearize i(vdda_1m) i(vdda_2m)
let charge_1m = integ(-i(vdda_1m))
let charge_2m = integ(-i(vdda_2m))
let points = length(charge_1m)
let window_end = time[50,points-1]
let in_wake = (window_end ge 1u) * (window_end le 3.625u)
let average_1m = in_wake*(charge_1m[50,points-1] - charge_1m[0,points-51])/50n
let average_2m = in_wake*(charge_2m[50,points-1] - charge_2m[0,points-51])/50n
let supply_peak_1m_ma = 1000*vecmax(average_1m)
let supply_peak_2m_ma = 1000*vecmax(average_2m)
let supply_peak_ma = (supply_peak_1m_ma ge supply_peak_2m_ma)*supply_peak_1m_ma + (supply_peak_1m_ma lt supply_peak_2m_ma)*supply_peak_2m_ma

print supply_peak_1m_ma supply_peak_2m_ma supply_peak_ma
.endc
.end
