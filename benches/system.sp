system: whole IP through reset, wake-up and an in-band tone, 1 MHz range

* Include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/snogmc.spice
.include bench_iref.spice

* Parameters
.param ftone=250k twake=1u

* Supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
xiref iref bench_iref

* Clock, reset and requests
vclk clk 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
vrst rst_n 0 pwl(0 0 200n 0 201n {vdd})
vpdr pd_req 0 pwl(0 {vdd} {twake} {vdd} {twake+1n} 0)
vrng rng_req 0 0

* Input tone, 100 mV peak a side, common mode from vcm
ecm cm 0 vcm 0 1
vsp sp cm dc 0 sin(0 50m {ftone})
vsn sn cm dc 0 sin(0 -50m {ftone})
rsp sp inp 1k
rsn sn inn 1k

* DUT
xdut inp inn outp outn vcm iref clk rst_n pd_req rng_req ready vdda 0 vccd 0 snogmc

* Next-stage load, largest mixer load on vcm, ready pin
clp outp 0 0.2p
cln outn 0 0.2p
cvcm vcm 0 2p
ivcm vcm 0 10n
crdy ready 0 10f

* Fourier terms of the differential input and output
bid id 0 v = v(inp) - v(inn)
bod od 0 v = v(outp) - v(outn)
bic ic 0 v = v(id)*cos(2*pi*ftone*time)
bis is 0 v = v(id)*sin(2*pi*ftone*time)
boc oc 0 v = v(od)*cos(2*pi*ftone*time)
bos os 0 v = v(od)*sin(2*pi*ftone*time)

* Solver
* KLU takes about a third less time than the default solver over the sequencer's
* clock edges. Only .noise needs the default solver.
.options klu

* Control
* The tone is analysed over two periods from the moment ready rises, about 2.6 us
* after the release, so the run ends 12 us in.
.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(ready) v(xdut.rng) v(xdut.pd) v(id) v(od) v(ic) v(is) v(oc) v(os)
tran 1n 12u 0 5n
let ocm = (v(outp) + v(outn))/2
meas tran ready_t when v(ready)=0.9 rise=1
let t_end = ready_t + 8u
meas tran ic1 integ v(ic) from=$&ready_t to=$&t_end
meas tran is1 integ v(is) from=$&ready_t to=$&t_end
meas tran oc1 integ v(oc) from=$&ready_t to=$&t_end
meas tran os1 integ v(os) from=$&ready_t to=$&t_end
meas tran ocm_final avg ocm from=$&ready_t to=$&t_end
let ocm_err = abs(ocm - ocm_final)
meas tran settled_t when ocm_err=0.01 fall=last
meas tran ocm_at_ready find ocm at=$&ready_t
meas tran ocm_peak max ocm from=1u to=$&t_end
let gain_db = 20*log10(sqrt(oc1^2 + os1^2)/sqrt(ic1^2 + is1^2))
let wake_us = (settled_t - 1u)/1u
let ready_us = (ready_t - 1u)/1u
let ready_cm_err_mv = 1000*abs(ocm_at_ready - ocm_final)
let ocm_rise_mv = 1000*(ocm_peak - ocm_final)
print gain_db wake_us ready_us ready_cm_err_mv ocm_final ocm_rise_mv
* Write the waveforms for the burst record
set wr_singlescale
set wr_vecnames
wrdata system_wave.txt ocm v(od) v(ready) v(xdut.rng) v(xdut.pd)
.endc
.end
