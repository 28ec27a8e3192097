noise: output noise of the cascade from 10 kHz to fc, 1 MHz range

* Include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/snogmc4_section.spice
.include bench_iref.spice

* Supplies
vdda vdda 0 {vdd}
xiref iref bench_iref

* Input at vcm through the source resistance
ecm cm 0 vcm 0 1
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
rsp sp inp 1k
rsn sn inn 1k

* Control lines, awake in the 1 MHz range
vpd pd 0 0
vpre pre 0 0
vrng rng 0 0

* DUT
xdut inp inn outp outn vcm iref pd pre rng vdda 0 snogmc4_section

* Next-stage load and mixer input on vcm
clp outp 0 0.2p
cln outn 0 0.2p
cvcm vcm 0 2p

* Control
* The upper limit of the integral is the fc that this deck measures.
.control
set num_threads=1
ac dec 40 10k 100meg
let h = vdb(outp,outn)
meas ac g0 find h at=10k
let lvl = g0 - 3
meas ac fc when h=$&lvl fall=1
let fc_mhz = fc/1e6
print fc_mhz
noise v(outp,outn) vsp dec 100 10k $&fc
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt onoise_spectrum
setplot noise2
let noise_uvrms = onoise_total*1e6
print noise_uvrms
.endc
.end
