refsplit: both copies against the input, over the sections' iref pin range, and in power-down

* Include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench_iref.spice
.include ../build/xschem/bias_cell.spice

* Supplies and reference
Vdd vdda 0 {vdd}
Vss vssa 0 0
xiref iin bench_iref
Viin iin iref 0

* Power-down, released at 3 us in the transient
Vpd pd 0 dc 0 pulse({vdd} 0 3u 1n 1n 1 2)

* DUT with each copy into a section's bias cell through a probe
xdut iref iref1 iref2 pd vdda vssa refsplit
Vb1 iref1 bin1 0
Vb2 iref2 bin2 0
xbias1 bin1 vcm1 vtn1 vsn1 vcn1 vcp1 vsp1 vdda vssa bias
xbias2 bin2 vcm2 vtn2 vsn2 vcn2 vcp2 vsp2 vdda vssa bias

* Second DUT on its own supply, both copies held at the swept pin voltage
* The pins sit at 0 V in power-down, which puts the whole supply across the off output switches.
Vdds vdds 0 {vdd}
xsweep isw isw1 isw2 pd vdds vssa refsplit
xisw isin bench_iref
Visw isin isw 0
Vpin pin 0 dc 0.68 pwl(0 0 3u 0 3.001u 0.68)
Vs1 isw1 pin 0
Vs2 isw2 pin 0

* Trapezoidal integration rang from point to point on the input node in some mismatch
* samples, so the transient uses gear.
.option method=gear

.control
set num_threads=1

* Copies into the bias cells
echo running the operating point on the bias cells
op
let iin_ua = i(viin) * 1e6
let i1_ua = i(vb1) * 1e6
let i2_ua = i(vb2) * 1e6
let vpin1_v = v(iref1)
print iin_ua i1_ua i2_ua vpin1_v

* Copies over the pin range
* The sections' pins sit at 0.65 to 0.72 V at tt, ss_cold and ff_hot, so the range
* adds 0.1 V each side for the crossings and the other section's spread.
echo running the pin sweep from 0.55 to 0.85 V
dc vpin 0.55 0.85 0.01
let e1 = abs(i(vs1) / i(visw) - 1)
let e2 = abs(i(vs2) / i(visw) - 1)
let e12 = abs(i(vs1) / i(vs2) - 1)
let m1 = vecmax(e1)
let m2 = vecmax(e2)
let m12 = vecmax(e12)
let m = (m1 + m2 + abs(m1 - m2)) / 2
let copy_err_pct = 100 * (m + m12 + abs(m - m12)) / 2
print copy_err_pct

* Copy at the pin level of the precharge boost
echo running the boost pin level of 1.2 V
dc vpin 1.2 1.2 0.1
let boost_err_pct = 100 * (i(vs1) / i(visw) - 1)
print boost_err_pct

* Supply in power-down and after release
echo running power-down and release
tran 5n 6.5u
meas tran idd_pd avg i(vdds) from=2u to=3u
meas tran idd_on avg i(vdds) from=5.5u to=6u
let idd_pd_na = -idd_pd * 1e9
let idd_on_ua = -idd_on * 1e6
print idd_pd_na idd_on_ua

* Time from release until the first copy stays within 2 % of its final value
meas tran i1_final avg i(vs1) from=5.5u to=6u
let band = abs(i(vs1) / i1_final - 1) - 0.02
meas tran settled when band=0 cross=last
let wake_ns = (settled - 3u) * 1e9
print wake_ns
.endc

.end
