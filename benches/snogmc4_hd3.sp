hd3: third harmonic of the cascade, 2 MHz range, 200 mVpp differential at fc/4

* Include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/snogmc4_section.spice
.include bench_iref.spice

* Parameters
.param ftone=500k

* Supplies
vdda vdda 0 {vdd}
xiref iref bench_iref

* Input tone, 100 mV peak a side on vcm
ecm cm 0 vcm 0 1
vsp sp cm dc 0 sin(0 50m {ftone})
vsn sn cm dc 0 sin(0 -50m {ftone})
rsp sp inp 1k
rsn sn inn 1k

* Control lines, awake in the 2 MHz range
vpd pd 0 0
vpre pre 0 0
vrng rng 0 {vdd}

* DUT
xdut inp inn outp outn vcm iref pd pre rng vdda 0 snogmc4_section

* Next-stage load and mixer input on vcm
clp outp 0 0.2p
cln outn 0 0.2p
cvcm vcm 0 2p

* Fourier terms of the middle node and of the output
bmd md 0 v = v(xdut.midp) - v(xdut.midn)
bod od 0 v = v(outp) - v(outn)
bmc1 mc1 0 v = v(md)*cos(2*pi*ftone*time)
bms1 ms1 0 v = v(md)*sin(2*pi*ftone*time)
bmc3 mc3 0 v = v(md)*cos(6*pi*ftone*time)
bms3 ms3 0 v = v(md)*sin(6*pi*ftone*time)
bc1 c1 0 v = v(od)*cos(2*pi*ftone*time)
bs1 s1 0 v = v(od)*sin(2*pi*ftone*time)
bc3 c3 0 v = v(od)*cos(6*pi*ftone*time)
bs3 s3 0 v = v(od)*sin(6*pi*ftone*time)

* Control
* Two periods settle, the next four are analysed.
.control
set num_threads=1
save v(md) v(od) v(mc1) v(ms1) v(mc3) v(ms3) v(c1) v(s1) v(c3) v(s3)
tran 2n 12u 4u 2n
meas tran a1 integ v(c1) from=4u to=12u
meas tran b1 integ v(s1) from=4u to=12u
meas tran a3 integ v(c3) from=4u to=12u
meas tran b3 integ v(s3) from=4u to=12u
meas tran ma1 integ v(mc1) from=4u to=12u
meas tran mb1 integ v(ms1) from=4u to=12u
meas tran ma3 integ v(mc3) from=4u to=12u
meas tran mb3 integ v(ms3) from=4u to=12u
let h1 = sqrt(a1^2 + b1^2)
let h3 = sqrt(a3^2 + b3^2)
let m1 = sqrt(ma1^2 + mb1^2)
let m3 = sqrt(ma3^2 + mb3^2)
let hd3_dbc = 20*log10(h3/h1)
let hd3_mid_dbc = 20*log10(m3/m1)
let out_vpp = 2*h1*2/8u
let mid_vpp = 2*m1*2/8u
print hd3_dbc hd3_mid_dbc out_vpp mid_vpp
.endc
.end
