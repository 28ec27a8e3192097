wake: power-down and precharge of the wake cell on a stand-in bias

* Include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench_iref.spice

* Stand-in bias cell
* Diodes and mirrors of kit devices load every line that the wake cell clamps, at 4 uA a line.
.subckt standin_bias iref vcm vtn vsn vcn vcp vsp vdda vssa
xdiode iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_vsp vsp iref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_vcp vcp iref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_vsp vsp vsp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_vcp vcp vcp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_vtn vtn vsp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_vsn vsn vsp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_vcn vcn vsp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_vcm vcm vsp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_vtn vtn vtn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_vsn vsn vsn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_vcn vcn vcn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vcm generator on 82 kOhm
xdiode_vcm vcm vcm vcm_source vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xres_vcm vcm_source vssa vssa sky130_fd_pr__res_high_po w=0.69 l=174
* Gate load of the transconductors on each line, both slices on vtn, vsn and vsp
ciref iref vssa 2p
cvtn vtn vssa 4p
cvsn vsn vssa 4p
cvcn vcn vssa 2p
cvcp vcp vssa 2p
cvsp vsp vssa 4p
.ends standin_bias

* Supplies
* The wake cell has its own source so that its current is measured alone.
vdda_wake vdda_wake 0 {vdd}
vdda_bias vdda_bias 0 {vdd}
* The reference reaches irefin through a probe source, to see what the open switch leaks.
xiref reference bench_iref
vprobe reference irefin 0

* Sequencer lines
* pd falls at 2 us, pre is high for the next 500 ns, rng was set during power-down.
* pd rises again at 6 us to check that the clamps take the lines back from a running bias.
vpd pd 0 pulse({vdd} 0 2u 1n 1n 3.999u 10u)
vpre pre 0 pulse(0 {vdd} 2u 1n 1n 499n 2)
vrng rng 0 pulse(0 {vdd} 1u 1n 1n 1 2)

* DUT
xdut pd pre rng rng_n irefin iref vcm vtn vsn vcn vcp vsp
+ nap nan nbp nbn vdda_wake 0 wake
xbias iref vcm vtn vsn vcn vcp vsp vdda_bias 0 standin_bias

* Integrator nodes, mixer on vcm, slice-B switch gates on rng_n
cnap nap 0 5p
cnan nan 0 5p
cnbp nbp 0 5p
cnbn nbn 0 5p
cvcm vcm 0 2p
crng_n rng_n 0 0.2p

* Control
.control
set num_threads=1
save v(nap) v(vcm) v(iref) v(irefin) i(vdda_wake) i(vprobe)
echo "wake: transient, pd falls at 2 us and rises at 6 us"
tran 1n 8u 0 2n

* Take the currents in power-down and during pre
meas tran ipd_avg avg i(vdda_wake) from=1.2u to=1.95u
meas tran ipre_avg avg i(vdda_wake) from=2.0u to=2.5u
meas tran iop_avg avg i(vdda_wake) from=5u to=5.9u
meas tran ipd_again_avg avg i(vdda_wake) from=7u to=8u
meas tran irefin_pd avg i(vprobe) from=1.2u to=1.95u
let ipd_na = -1e9*ipd_avg
let ipre_ua = -1e6*ipre_avg
let iop_na = -1e9*iop_avg
let ipd_again_na = -1e9*ipd_again_avg
let irefin_pd_na = 1e9*irefin_pd

* Compare node A with vcm where pre falls
meas tran nap_pre find v(nap) at=2.5u
meas tran vcm_pre find v(vcm) at=2.5u
meas tran nap_final find v(nap) at=5.9u
meas tran vcm_final find v(vcm) at=5.9u
meas tran irefin_final find v(irefin) at=5.9u
meas tran iref_final find v(iref) at=5.9u
let pre_err_mv = 1000*(nap_pre - vcm_pre)
let final_err_mv = 1000*(nap_final - vcm_final)
let switch_drop_mv = 1000*(irefin_final - iref_final)

* Find the last time that node A and vcm leave a 10 mV band around their final values
let nap_err = abs(v(nap) - nap_final)
let vcm_err = abs(v(vcm) - vcm_final)
meas tran nap_last when nap_err=10m cross=last from=2u to=5.9u
meas tran vcm_last when vcm_err=10m cross=last from=2u to=5.9u
let node_settle_us = 1e6*(nap_last - 2u)
let vcm_settle_us = 1e6*(vcm_last - 2u)

print ipd_na ipre_ua iop_na ipd_again_na irefin_pd_na switch_drop_mv pre_err_mv final_err_mv node_settle_us vcm_settle_us nap_final vcm_final
.endc
.end
