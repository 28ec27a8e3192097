gmq541: transconductance of one gmq541 in both ranges, outputs held at vcm

* Include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench_iref.spice
.include ../build/xschem/bias_cell.spice

* Supplies and reference
Vdd vdda 0 {vdd}
Vss vssa 0 0
xiref iref bench_iref

* Range, 2 MHz first
Vrng rng 0 {vdd}
Brngn rng_n 0 v = {vdd} - v(rng)

* DUT on the schematic bias cell
xbias iref vcm vtn vsn vcn vcp vsp vdda vssa bias
xdut inp inn outp outn outp outn vcm vtn vsn vcn vcp vsp rng rng_n vdda vssa gmq541
cvcm vcm 0 2p

* Outputs held at vcm, output current through Vop and Von
Ehp holdp 0 vcm 0 1
Ehn holdn 0 vcm 0 1
Vop outp holdp 0
Von outn holdn 0

* Input on vcm through 1 kOhm a side
Vsig sig 0 dc 0 ac 1
Bsp srcp 0 v = v(vcm) + v(sig)/2
Bsn srcn 0 v = v(vcm) - v(sig)/2
Rsp srcp inp 1k
Rsn srcn inn 1k

.control
set num_threads=1

* Both slices, then slice A alone
* The operating point gives the common-mode current that the outputs push into vcm.
echo running the 2 MHz range
op
let icm_2m_na = (i(vop) + i(von)) / 2 * 1e9
print icm_2m_na
ac lin 1 10k 10k
let gm_2m_us = 2 * mag(i(vop)) * 1e6
print gm_2m_us
echo running the 1 MHz range
alter vrng dc=0
op
let icm_1m_na = (i(vop) + i(von)) / 2 * 1e9
print icm_1m_na
ac lin 1 10k 10k
let gm_1m_us = 2 * mag(i(vop)) * 1e6
let gm_ratio = ac1.gm_2m_us / gm_1m_us
print gm_1m_us gm_ratio
.endc

.end
