idd: supply current of the whole IP, awake in the 2 MHz range

* Include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/snogmc.spice
.include bench_iref.spice

* Supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
xiref irefb bench_iref
viref irefb iref 0

* Clock, reset and requests
vclk clk 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
vrst rst_n 0 pwl(0 0 200n 0 201n {vdd})
vpdr pd_req 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vrng rng_req 0 {vdd}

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

* Solver
* KLU takes about a third less time than the default solver over the sequencer's
* clock edges. Only .noise needs the default solver.
.options klu

* Control
* The IP's own supply pins and the reference it sinks, averaged over 1 us once
* ready has risen
.control
set num_threads=1
save v(ready) i(vdda) i(vccd) i(viref)
tran 1n 6.5u 0 5n
meas tran ready_t when v(ready)=0.9 rise=1
let t_end = ready_t + 1u
meas tran ia avg i(vdda) from=$&ready_t to=$&t_end
meas tran id avg i(vccd) from=$&ready_t to=$&t_end
let idd_ua = -1e6*(ia + id)
let idda_ua = -1e6*ia
meas tran ir avg i(viref) from=$&ready_t to=$&t_end
let iddd_ua = -1e6*id
let iref_ua = 1e6*ir
let idd_ref_ua = idd_ua + iref_ua
print idd_ua idda_ua iddd_ua iref_ua idd_ref_ua
.endc
.end
