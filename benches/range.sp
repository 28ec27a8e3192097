range: wake-up in the 2 MHz range, then a range change each way

* Include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/snogmc.spice
.include bench_iref.spice

* Parameters
.param twake=1u tdown=6.5u tup=10u

* Supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
xiref iref bench_iref

* Clock, reset and requests
* Wake-up in the 2 MHz range, then 2 to 1 MHz at tdown and back at tup
vclk clk 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
vrst rst_n 0 pwl(0 0 200n 0 201n {vdd})
vpdr pd_req 0 pwl(0 {vdd} {twake} {vdd} {twake+1n} 0)
vrng rng_req 0 pwl(0 {vdd} {tdown} {vdd} {tdown+1n} 0 {tup} 0 {tup+1n} {vdd})

* Input at vcm through the source resistance
ecm cm 0 vcm 0 1
rsp cm inp 1k
rsn cm inn 1k

* DUT
xdut inp inn outp outn vcm iref clk rst_n pd_req rng_req ready vdda 0 vccd 0 snogmc

* Next-stage load, largest mixer load on vcm, ready pin
clp outp 0 0.2p
cln outn 0 0.2p
cvcm vcm 0 2p
ivcm vcm 0 10n
crdy ready 0 10f

* Solver
* KLU takes about a third less time than the default solver over the sequencer's
* clock edges. Only .noise needs the default solver.
.options klu

* Control
* Each event is judged by the output common mode and the differential output at
* the moment ready rises, against their values just before the next event.
.control
set num_threads=1
save v(outp) v(outn) v(ready) v(xdut.rng) v(xdut.pd)
tran 1n 13.5u 0 5n
let ocm = (v(outp) + v(outn))/2
let od = v(outp) - v(outn)
meas tran rdy_wake when v(ready)=0.9 rise=1
meas tran rdy_down when v(ready)=0.9 rise=2
meas tran rdy_up when v(ready)=0.9 rise=3
meas tran low_down when v(ready)=0.9 fall=1
meas tran low_up when v(ready)=0.9 fall=2
meas tran cm_wake find ocm at=$&rdy_wake
meas tran cm_down find ocm at=$&rdy_down
meas tran cm_up find ocm at=$&rdy_up
meas tran od_wake find od at=$&rdy_wake
meas tran od_down find od at=$&rdy_down
meas tran od_up find od at=$&rdy_up
meas tran cm_end_2m avg ocm from=6.3u to=6.49u
meas tran cm_end_1m avg ocm from=9.8u to=9.99u
meas tran cm_end_2m_b avg ocm from=13.3u to=13.5u
meas tran od_end_2m avg od from=6.3u to=6.49u
meas tran od_end_1m avg od from=9.8u to=9.99u
meas tran od_end_2m_b avg od from=13.3u to=13.5u
meas tran cm_peak_wake max ocm from=1u to=6.49u

* Find when each step last leaves the 10 mV band
* Each error is held high up to its event, so a step that never leaves the
* band reads as settled at once.
let err_wake = abs(ocm - cm_end_2m) + (time lt 1u)
let err_down = abs(ocm - cm_end_1m) + (time lt 6.5u)
let err_up = abs(ocm - cm_end_2m_b) + (time lt 10u)
meas tran settled_wake when err_wake=0.01 fall=last from=0.9u to=6.49u
meas tran settled_down when err_down=0.01 fall=last from=6.4u to=9.99u
meas tran settled_up when err_up=0.01 fall=last from=9.9u to=13.5u
let wake_2m_us = (settled_wake - 1u)/1u
let settle_down_us = (settled_down - 6.5u)/1u
let settle_up_us = (settled_up - 10u)/1u
let ready_2m_us = (rdy_wake - 1u)/1u
let ready_down_us = (rdy_down - 6.5u)/1u
let ready_up_us = (rdy_up - 10u)/1u
let ready_low_down_cycles = (low_down - 6.5u)/62.5n
let ready_low_up_cycles = (low_up - 10u)/62.5n
let ready_low_cycles = max(ready_low_down_cycles, ready_low_up_cycles)
let err_wake_mv = 1000*max(abs(cm_wake - cm_end_2m), abs(od_wake - od_end_2m))
let err_down_mv = 1000*max(abs(cm_down - cm_end_1m), abs(od_down - od_end_1m))
let err_up_mv = 1000*max(abs(cm_up - cm_end_2m_b), abs(od_up - od_end_2m_b))
let ready_err_mv = max(err_wake_mv, max(err_down_mv, err_up_mv))
let ocm_rise_2m_mv = 1000*(cm_peak_wake - cm_end_2m)
print wake_2m_us settle_down_us settle_up_us ready_2m_us ready_down_us ready_up_us
print ready_low_down_cycles ready_low_up_cycles ready_low_cycles
print err_wake_mv err_down_mv err_up_mv ready_err_mv ocm_rise_2m_mv

* Write the waveforms for the burst record
set wr_singlescale
set wr_vecnames
wrdata range_wave.txt ocm od v(ready) v(xdut.rng) v(xdut.pd)
.endc
.end
