wake_level: precharge level of the wake cell against the vcm of the bias cell

* Include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench_iref.spice
.include ../build/xschem/bias_cell.spice

* Supply and reference
Vdd vdda 0 {vdd}
xiref irefin bench_iref

* Sequencer lines
* pd falls at 1 us and pre is high for the next 500 ns, as the sequencer drives them.
vpd pd 0 pulse({vdd} 0 1u 1n 1n 20u 40u)
vpre pre 0 pulse(0 {vdd} 1u 1n 1n 499n 40u)
vrng rng 0 0

* DUT on the schematic bias cell
xdut pd pre rng rng_n irefin iref vcm vtn vsn vcn vcp vsp nap nan nbp nbn vdda 0 wake
xbias iref vcm vtn vsn vcn vcp vsp vdda 0 bias

* Integrator nodes, mixer on vcm, slice-B switch gates on rng_n
cnap nap 0 5p
cnan nan 0 5p
cnbp nbp 0 5p
cnbn nbn 0 5p
cvcm vcm 0 2p
crng_n rng_n 0 0.2p

* Gate loads of the transconductors on the bias lines
ciref iref 0 2p
cvtn vtn 0 4p
cvsn vsn 0 4p
cvcn vcn 0 2p
cvcp vcp 0 2p
cvsp vsp 0 4p

.control
set num_threads=1
save v(nap) v(nan) v(nbp) v(nbn) v(vcm)
echo "wake_level: transient, pd falls at 1 us, pre falls at 1.5 us"
tran 1n 6u 0 2n

* Take each node just before pre falls
meas tran nap_pre find v(nap) at=1.499u
meas tran nan_pre find v(nan) at=1.499u
meas tran nbp_pre find v(nbp) at=1.499u
meas tran nbn_pre find v(nbn) at=1.499u

* Take vcm once the bias cell has settled alone
meas tran vcm_late avg v(vcm) from=4.5u to=5u
meas tran vcm_final avg v(vcm) from=5.5u to=6u
let vcm_drift_mv = 1000*(vcm_final - vcm_late)

* Compare the precharged nodes with vcm
let level_mv = 1000*(nap_pre - vcm_final)
let spread_mv = 1000*(max(max(nap_pre, nan_pre), max(nbp_pre, nbn_pre)) - min(min(nap_pre, nan_pre), min(nbp_pre, nbn_pre)))
print vcm_final vcm_drift_mv level_mv spread_mv
.endc

.end
