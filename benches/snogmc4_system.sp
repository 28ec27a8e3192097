system: whole cascade through reset, a 1 MHz wake-up, an in-band tone and a range change up

* Include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/snogmc4.spice
.include bench_iref.spice

* Parameters
.param ftone=250k twake=0.3u ttone=7u tup=7.5u

* Supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
xiref iref bench_iref

* Clock, reset and requests
* Wake-up in the 1 MHz range at twake, then 1 to 2 MHz at tup
vclk clk 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
vrst rst_n 0 pwl(0 0 200n 0 201n {vdd})
vpdr pd_req 0 pwl(0 {vdd} {twake} {vdd} {twake+1n} 0)
vrng rng_req 0 pwl(0 0 {tup} 0 {tup+1n} {vdd})

* Input tone, 100 mV peak a side, common mode from vcm
* The tone is phased to end at a zero crossing at ttone, just after the analysis
* window, so that the range change starts from a quiet output.
ecm cm 0 vcm 0 1
bsp sp cm v = time < {ttone} ? 50m*sin(2*pi*{ftone}*(time - {ttone})) : 0
bsn sn cm v = time < {ttone} ? -50m*sin(2*pi*{ftone}*(time - {ttone})) : 0
rsp sp inp 1k
rsn sn inn 1k

* DUT
xdut inp inn outp outn vcm iref clk rst_n pd_req rng_req ready vdda 0 vccd 0 snogmc4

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
.control
set num_threads=1
save v(outp) v(outn) v(ready) v(xdut.rng) v(xdut.pd) v(ic) v(is) v(oc) v(os) i(vdda) i(vccd)
echo "system: transient, release at 0.3 us, tone to 7 us, range up at 7.5 us"
tran 1n 9.8u 0 5n
let ocm = (v(outp) + v(outn))/2
let od = v(outp) - v(outn)

* Gain over one tone period from the moment ready rises
meas tran rdy_wake when v(ready)=0.9 rise=1
let t_tone = rdy_wake + 4u
meas tran ic1 integ v(ic) from=$&rdy_wake to=$&t_tone
meas tran is1 integ v(is) from=$&rdy_wake to=$&t_tone
meas tran oc1 integ v(oc) from=$&rdy_wake to=$&t_tone
meas tran os1 integ v(os) from=$&rdy_wake to=$&t_tone
let gain_db = 20*log10(sqrt(oc1^2 + os1^2)/sqrt(ic1^2 + is1^2))

* Wake-up, common mode against its value over the rest of the tone
meas tran cm_final avg ocm from=$&rdy_wake to=7u
let err_wake = abs(ocm - cm_final) + (time lt 0.3u)
meas tran settled_wake when err_wake=0.01 fall=last from=0.2u to=7u
meas tran cm_at_ready find ocm at=$&rdy_wake
meas tran cm_peak max ocm from=0.3u to=7u
let wake_us = (settled_wake - 0.3u)/1u
let ready_us = (rdy_wake - 0.3u)/1u
let ready_cm_err_mv = 1000*abs(cm_at_ready - cm_final)
let ocm_rise_mv = 1000*(cm_peak - cm_final)
print gain_db wake_us ready_us ready_cm_err_mv cm_final ocm_rise_mv

* Range change, judged at the ready rise against the output over the last 200 ns
meas tran rdy_up when v(ready)=0.9 rise=2
meas tran low_up when v(ready)=0.9 fall=1
meas tran cm_up find ocm at=$&rdy_up
meas tran od_up find od at=$&rdy_up
meas tran cm_quiet avg ocm from=7.3u to=7.49u
meas tran od_quiet avg od from=7.3u to=7.49u
meas tran cm_end avg ocm from=9.6u to=9.8u
meas tran od_end avg od from=9.6u to=9.8u
let err_up = abs(ocm - cm_end) + (time lt 7.5u)
meas tran settled_up when err_up=0.01 fall=last from=7.4u to=9.8u
let settle_up_us = (settled_up - 7.5u)/1u
let ready_up_us = (rdy_up - 7.5u)/1u
let ready_low_up_cycles = (low_up - 7.5u)/62.5n
let ready_err_mv = 1000*max(abs(cm_up - cm_end), abs(od_up - od_end))
let quiet_od_mv = 1000*od_quiet
let quiet_cm_mv = 1000*(cm_quiet - cm_final)
print settle_up_us ready_up_us ready_low_up_cycles ready_err_mv quiet_od_mv quiet_cm_mv

* Write the waveforms
set wr_singlescale
set wr_vecnames
let supply = -(i(vdda) + i(vccd))
wrdata system_wave.txt ocm od v(ready) v(xdut.rng) v(xdut.pd) supply

* Average the supply current over 50 ns on a uniform grid, from release to ready
* linearize starts a new plot, so every other figure is printed before it, and
* the ready time is carried over as a variable.
set t_ready = $&rdy_wake
linearize i(vdda) i(vccd)
let charge = integ(-i(vdda) - i(vccd))
let points = length(charge)
let window_end = time[50,points-1]
let in_wake = (window_end ge 0.3u) * (window_end le $t_ready)
let average = in_wake*(charge[50,points-1] - charge[0,points-51])/50n
let supply_peak_ma = 1000*vecmax(average)
print supply_peak_ma
.endc
.end
