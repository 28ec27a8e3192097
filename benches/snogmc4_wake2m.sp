wake2m: whole cascade through a 2 MHz wake-up, a range change down and power-down with the clock stopped

* Include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/snogmc4.spice
.include bench_iref.spice

* Parameters
.param twake=0.3u tdown=3.9u tsleep=6.51u

* Supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
xiref irefb bench_iref
viref irefb iref 0

* Clock, reset and requests
* Wake-up in the 2 MHz range at twake, 2 to 1 MHz at tdown and power-down at
* tsleep. The clock's last pulse rises at 6.5 us, 10 ns before pd_req in the same
* cycle. A pulse count rather than a gated clock stops it, so that no clock
* breakpoints slow the power-down interval.
vclk clk 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n 105)
vrst rst_n 0 pwl(0 0 200n 0 201n {vdd})
vpdr pd_req 0 pwl(0 {vdd} {twake} {vdd} {twake+1n} 0 {tsleep} 0 {tsleep+1n} {vdd})
vrng rng_req 0 pwl(0 {vdd} {tdown} {vdd} {tdown+1n} 0)

* Input at vcm through the source resistance
ecm cm 0 vcm 0 1
rsp cm inp 1k
rsn cm inn 1k

* DUT
xdut inp inn outp outn vcm iref clk rst_n pd_req rng_req ready vdda 0 vccd 0 snogmc4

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
.control
set num_threads=1
save v(outp) v(outn) v(ready) v(xdut.rng) v(xdut.pd) i(vdda) i(vccd) i(viref)
echo "wake2m: transient, release at 0.3 us, range down at 3.9 us, power-down at 6.51 us"
tran 1n 12.51u 0 5n
let ocm = (v(outp) + v(outn))/2
let od = v(outp) - v(outn)

* Wake-up, against the output over the last 200 ns before the range change
meas tran rdy_wake when v(ready)=0.9 rise=1
meas tran cm_final avg ocm from=3.7u to=3.89u
meas tran od_final avg od from=3.7u to=3.89u
let err_wake = abs(ocm - cm_final) + (time lt 0.3u)
meas tran settled_wake when err_wake=0.01 fall=last from=0.2u to=3.89u
meas tran cm_at_ready find ocm at=$&rdy_wake
meas tran od_at_ready find od at=$&rdy_wake
meas tran cm_peak max ocm from=0.3u to=3.89u
let wake_2m_us = (settled_wake - 0.3u)/1u
let ready_2m_us = (rdy_wake - 0.3u)/1u
let wake_err_mv = 1000*max(abs(cm_at_ready - cm_final), abs(od_at_ready - od_final))
let ocm_rise_2m_mv = 1000*(cm_peak - cm_final)
print wake_2m_us ready_2m_us wake_err_mv cm_final ocm_rise_2m_mv

* Supply current of the IP's own pins over 1 us once ready has risen
let t_idd = rdy_wake + 1u
meas tran ia avg i(vdda) from=$&rdy_wake to=$&t_idd
meas tran id avg i(vccd) from=$&rdy_wake to=$&t_idd
meas tran ir avg i(viref) from=$&rdy_wake to=$&t_idd
let idd_ua = -1e6*(ia + id)
let idda_ua = -1e6*ia
let iddd_ua = -1e6*id
let iref_ua = 1e6*ir
print idd_ua idda_ua iddd_ua iref_ua

* Range change, judged at the ready rise against the output over the last 200 ns awake
meas tran rdy_down when v(ready)=0.9 rise=2
meas tran low_down when v(ready)=0.9 fall=1
meas tran cm_down find ocm at=$&rdy_down
meas tran od_down find od at=$&rdy_down
meas tran cm_end avg ocm from=6.3u to=6.5u
meas tran od_end avg od from=6.3u to=6.5u
let err_down = abs(ocm - cm_end) + (time lt 3.9u)
meas tran settled_down when err_down=0.01 fall=last from=3.8u to=6.5u
let settle_down_us = (settled_down - 3.9u)/1u
let ready_down_us = (rdy_down - 3.9u)/1u
let ready_low_down_cycles = (low_down - 3.9u)/62.5n
let down_err_mv = 1000*max(abs(cm_down - cm_end), abs(od_down - od_end))
let ready_err_mv = max(wake_err_mv, down_err_mv)
print settle_down_us ready_down_us ready_low_down_cycles down_err_mv ready_err_mv

* Power-down current of the IP's own pins over 32 clock periods from 4 us after pd_req
meas tran ia_pd avg i(vdda) from=10.51u to=12.51u
meas tran id_pd avg i(vccd) from=10.51u to=12.51u
meas tran pd_at_end find v(xdut.pd) at=12.51u
let ipd_vdda_ua = -1e6*ia_pd
let ipd_vccd_ua = -1e6*id_pd
let ipd_ua = ipd_vdda_ua + ipd_vccd_ua
print ipd_ua ipd_vdda_ua ipd_vccd_ua pd_at_end

* Write the waveforms
set wr_singlescale
set wr_vecnames
let supply = -(i(vdda) + i(vccd))
wrdata wake2m_wave.txt ocm od v(ready) v(xdut.rng) v(xdut.pd) supply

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
let supply_peak_2m_ma = 1000*vecmax(average)
print supply_peak_2m_ma
.endc
.end
