seq_spice: sequencer gate netlist on kit cell transistors

* Include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* Options
* Keep trtol at 1, because with the default of 7 the long steps let the
* flops race through a 1 ns clock edge at ff, a numerical fault that a
* 0.05 ns step does not show.
.option method=gear trtol=1

* Parameters
* The clock rises at 50 ns + k x 62.5 ns. Inputs move 20 ns after a rising
* edge, and pd_req rises after edge 84, the last one, so the clock stops in
* the cycle that power-down is requested.
.param period=62.5n edge=1n
.param clock_delay=50n clock_pulses=85
.param reset_time=320n release_time=820n range_time=3820n sleep_time=5320n

* Supply
Vccd vccd 0 {vdd}
Vssd vssd 0 0

* Force
Vclk clk_source 0 PULSE(0 {vdd} {clock_delay} {edge} {edge} {period/2-edge} {period} {clock_pulses})
Vrst rst_n_source 0 PWL(0 0 {reset_time} 0 {reset_time+edge} {vdd})
Vpdreq pd_req_source 0 PWL(0 {vdd} {release_time} {vdd} {release_time+edge} 0
+ {sleep_time} 0 {sleep_time+edge} {vdd})
Vrngreq rng_req_source 0 PWL(0 0 {range_time} 0 {range_time+edge} {vdd})
Rclk clk_source clk 1k
Rrst rst_n_source rst_n 1k
Rpdreq pd_req_source pd_req 1k
Rrngreq rng_req_source rng_req 1k

* DUT
Xseq clk rst_n pd_req rng_req pd pre rng ready vccd vssd snogmc_seq

* Load
Cpd pd vssd 10f
Cpre pre vssd 10f
Crng rng vssd 10f
Cready ready vssd 10f

* Control
.control
set num_threads=1
save v(clk) v(rst_n) v(pd_req) v(rng_req) v(pd) v(pre) v(rng) v(ready) i(Vccd)
* Let the step grow to 2 ns between clock edges, since a 0.1 ns limit
* makes the run about six times longer for the same edge times.
tran 2n 7u

* Measure the wake-up from pd_req falling
meas tran t_release when v(pd_req)=0.9 fall=1
meas tran t_pd_fall when v(pd)=0.9 fall=1
meas tran t_pre_rise when v(pre)=0.9 rise=1
meas tran t_pre_fall when v(pre)=0.9 fall=1
meas tran t_ready_rise when v(ready)=0.9 rise=1
let pd_fall_ns = (t_pd_fall - t_release) * 1e9
let pre_fall_ns = (t_pre_fall - t_release) * 1e9
let pre_width_ns = (t_pre_fall - t_pre_rise) * 1e9
let ready_rise_ns = (t_ready_rise - t_release) * 1e9

* Measure the range change
meas tran t_range when v(rng_req)=0.9 rise=1
meas tran t_rng_rise when v(rng)=0.9 rise=1
meas tran t_ready_fall when v(ready)=0.9 fall=1
meas tran t_ready_again when v(ready)=0.9 rise=2
let ready_low_ns = (t_ready_fall - t_range) * 1e9
let range_settle_ns = (t_ready_again - t_rng_rise) * 1e9

* Measure power-down with the clock stopped
meas tran t_sleep when v(pd_req)=0.9 rise=1
meas tran t_pd_rise when v(pd)=0.9 rise=1
meas tran t_last_clock when v(clk)=0.9 fall=85
meas tran supply_current avg i(Vccd) from=6u to=7u
let pd_rise_ns = (t_pd_rise - t_sleep) * 1e9
let clock_stop_ns = (t_last_clock - t_sleep) * 1e9
let ileak_na = -supply_current * 1e9

echo "pd_fall_ns = $&pd_fall_ns"
echo "pre_fall_ns = $&pre_fall_ns"
echo "pre_width_ns = $&pre_width_ns"
echo "ready_rise_ns = $&ready_rise_ns"
echo "ready_low_ns = $&ready_low_ns"
echo "range_settle_ns = $&range_settle_ns"
echo "pd_rise_ns = $&pd_rise_ns"
echo "clock_stop_ns = $&clock_stop_ns"
echo "ileak_na = $&ileak_na"
rusage time totalcputime
.endc

.end
