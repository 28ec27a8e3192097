range_b2b: wake-up in the 2 MHz range, then three range changes back to back

* Include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/snogmc.spice
.include bench_iref.spice

* Parameters
.param twake=1u tb2b=6.52u

* Supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
xiref iref bench_iref

* Clock, reset and requests
* From tb2b, down, up 2 cycles later and down 4 cycles after that, as in the
* burst record's worst cycles. These requests sit between clock edges, so each
* reaches rng on the third rising edge and the spacing of the rng edges is exact.
vclk clk 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
vrst rst_n 0 pwl(0 0 200n 0 201n {vdd})
vpdr pd_req 0 pwl(0 {vdd} {twake} {vdd} {twake+1n} 0)
vrng rng_req 0 pwl(0 {vdd} {tb2b} {vdd} {tb2b+1n} 0 {tb2b+125n} 0 {tb2b+126n} {vdd}
+ {tb2b+375n} {vdd} {tb2b+376n} 0)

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
* The changes are judged once, at the ready rise after the last of them, against
* the output over the last 200 ns of the run.
.control
set num_threads=1
save v(outp) v(outn) v(ready) v(xdut.rng) v(xdut.pd)
tran 1n 10.4u 0 5n
let ocm = (v(outp) + v(outn))/2
let od = v(outp) - v(outn)
meas tran rdy_b2b when v(ready)=0.9 rise=2
meas tran cm_b2b find ocm at=$&rdy_b2b
meas tran od_b2b find od at=$&rdy_b2b
meas tran cm_end avg ocm from=10.2u to=10.4u
meas tran od_end avg od from=10.2u to=10.4u
let ready_b2b_us = (rdy_b2b - 6.895u)/1u
let b2b_ready_err_mv = 1000*max(abs(cm_b2b - cm_end), abs(od_b2b - od_end))
print ready_b2b_us b2b_ready_err_mv

* Write the waveforms for the burst record
set wr_singlescale
set wr_vecnames
wrdata range_b2b_wave.txt ocm od v(ready) v(xdut.rng) v(xdut.pd)
.endc
.end
