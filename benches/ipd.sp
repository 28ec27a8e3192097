ipd: power-down current of the IP's own pins, clock stopped with the request

* Include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/snogmc.spice
.include bench_iref.spice

* Supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
xiref iref bench_iref

* Clock, reset and requests
* The last clock edge comes at 2.0 us. pd_req rises 10 ns later, in the same cycle,
* and the clock stays low from then on.
vclkfree ckfree 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
bclk clk 0 v = time < 2.045u ? v(ckfree) : 0
rclk ckfree 0 1meg
vrst rst_n 0 pwl(0 0 200n 0 201n {vdd})
vpdr pd_req 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 2.01u 0 2.011u {vdd})
vrng rng_req 0 0

* Input at vcm through the source resistance
ecm cm 0 vcm 0 1
rsp cm inp 1k
rsn cm inn 1k

* DUT
xdut inp inn outp outn vcm iref clk rst_n pd_req rng_req ready vdda 0 vccd 0 snogmc

* Next-stage load, mixer input on vcm, ready pin
clp outp 0 0.2p
cln outn 0 0.2p
cvcm vcm 0 2p
crdy ready 0 10f

* Control
.control
set num_threads=1
tran 1n 8u 0 5n
meas tran ia avg i(vdda) from=6u to=8u
meas tran id avg i(vccd) from=6u to=8u
meas tran pd_at_end find v(xdut.pd) at=8u
let ipd_ua = -1e6*(ia + id)
let ipda_ua = -1e6*ia
let ipdd_ua = -1e6*id
print ipd_ua ipda_ua ipdd_ua pd_at_end
.endc
.end
