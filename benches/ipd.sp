ipd: power-down current of the IP's own pins, clock stopped with the request and clock running

* Include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/snogmc.spice
.include bench_iref.spice

* Supplies
* Each copy of the IP has its own supplies, reference and input, so that each
* current is that of one case alone.
vdda_stopped vdda_stopped 0 {vdd}
vccd_stopped vccd_stopped 0 {vdd}
vdda_running vdda_running 0 {vdd}
vccd_running vccd_running 0 {vdd}
xiref_stopped iref_stopped bench_iref
xiref_running iref_running bench_iref

* Clocks, reset and requests
* The last clock edge of the stopped case comes at 2.0 us. pd_req rises 10 ns
* later, in the same cycle, and that clock stays low from then on. The other
* clock runs to the end.
vclk clk_running 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
bclk clk_stopped 0 v = time < 2.045u ? v(clk_running) : 0
vrst rst_n 0 pwl(0 0 200n 0 201n {vdd})
vpdr pd_req 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 2.01u 0 2.011u {vdd})
vrng rng_req 0 0

* Inputs at vcm through the source resistance
ecm_stopped cm_stopped 0 vcm_stopped 0 1
rsp_stopped cm_stopped inp_stopped 1k
rsn_stopped cm_stopped inn_stopped 1k
ecm_running cm_running 0 vcm_running 0 1
rsp_running cm_running inp_running 1k
rsn_running cm_running inn_running 1k

* DUT, clock stopped
xstopped inp_stopped inn_stopped outp_stopped outn_stopped vcm_stopped iref_stopped
+ clk_stopped rst_n pd_req rng_req ready_stopped vdda_stopped 0 vccd_stopped 0 snogmc

* DUT, clock running
xrunning inp_running inn_running outp_running outn_running vcm_running iref_running
+ clk_running rst_n pd_req rng_req ready_running vdda_running 0 vccd_running 0 snogmc

* Next-stage loads, mixer input on vcm, ready pins
clp_stopped outp_stopped 0 0.2p
cln_stopped outn_stopped 0 0.2p
cvcm_stopped vcm_stopped 0 2p
crdy_stopped ready_stopped 0 10f
clp_running outp_running 0 0.2p
cln_running outn_running 0 0.2p
cvcm_running vcm_running 0 2p
crdy_running ready_running 0 10f

* Control
* The running case averages over 32 whole clock periods.
.control
set num_threads=1
save i(vdda_stopped) i(vccd_stopped) i(vdda_running) i(vccd_running) v(xstopped.pd) v(xrunning.pd)
tran 1n 8u 0 5n
meas tran ia_stopped avg i(vdda_stopped) from=6u to=8u
meas tran id_stopped avg i(vccd_stopped) from=6u to=8u
meas tran ia_running avg i(vdda_running) from=6u to=8u
meas tran id_running avg i(vccd_running) from=6u to=8u
meas tran pd_stopped_at_end find v(xstopped.pd) at=8u
meas tran pd_running_at_end find v(xrunning.pd) at=8u
let ipd_stopped_vdda_ua = -1e6*ia_stopped
let ipd_stopped_vccd_ua = -1e6*id_stopped
let ipd_running_vdda_ua = -1e6*ia_running
let ipd_running_vccd_ua = -1e6*id_running
let ipd_stopped_ua = ipd_stopped_vdda_ua + ipd_stopped_vccd_ua
let ipd_running_ua = ipd_running_vdda_ua + ipd_running_vccd_ua
let ipd_ua = (ipd_stopped_ua + ipd_running_ua + abs(ipd_stopped_ua - ipd_running_ua)) / 2
print ipd_ua ipd_stopped_ua ipd_stopped_vdda_ua ipd_stopped_vccd_ua
print ipd_running_ua ipd_running_vdda_ua ipd_running_vccd_ua pd_stopped_at_end pd_running_at_end
.endc
.end
