ota: one transconductor with its bias cell, outputs held at vcm

* Include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench_iref.spice

* Parameters
.param fin=500k
.param vid=0.2

* Supplies and reference, the transconductor on its own source
Vdd vdda 0 {vdd}
Vddg vdda_gm 0 {vdd}
Vss vssa 0 0
xiref iref bench_iref

* Range, 2 MHz first
Vrng rng 0 {vdd}
Brngn rng_n 0 v = {vdd} - v(rng)

* DUT
xbias iref vcm vtn vsn vcn vcp vsp vdda vssa bias
xgm1 inp inn outp outn outp outn vcm vtn vsn vcn vcp vsp rng rng_n vdda_gm vssa gm

* Outputs held at vcm, output current through Vop and Von
Ehp holdp 0 vcm 0 1
Ehn holdn 0 vcm 0 1
Vop outp holdp 0
Von outn holdn 0

* Input, vid peak to peak differential on vcm, 1 kOhm a side
Vsig sig 0 dc 0 sin(0 {vid/2} {fin}) ac 1
Bsp srcp 0 v = v(vcm) + v(sig)/2
Bsn srcn 0 v = v(vcm) - v(sig)/2
Rsp srcp inp 1k
Rsn srcn inn 1k

* Cascode replicas on copies of the fold, gate and output voltages
* Device currents inside a drawn cell do not survive extraction, so each PMOS
* cascode's current is read from a replica of it, sized as Mcpp and Mcpn in ota.sch.
Efp rfp 0 xgm1.x1.fold_p 0 1
Efn rfn 0 xgm1.x1.fold_n 0 1
Ecp rcp 0 vcp 0 1
Vcasp rfp rsp 0
Vcasn rfn rsn 0
xrcp outp_r rcp rsp vdda_gm sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1
xrcn outn_r rcp rsn vdda_gm sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1
Eorp outp_r 0 outp 0 1
Eorn outn_r 0 outn 0 1

.control
set num_threads=1
save i(vop) i(von) i(vdd) i(vddg) v(vcm) i(vcasp) i(vcasn)

* Run four cycles and measure the last two
echo running the 500 kHz transient in the 2 MHz range
tran 5n 8u
let icasp = abs(i(vcasp))
let icasn = abs(i(vcasn))
meas tran icasp_min min icasp from=4u to=8u
meas tran icasn_min min icasn from=4u to=8u
meas tran icasp_max max icasp from=4u to=8u
meas tran iop_max max i(vop) from=4u to=8u
meas tran iop_min min i(vop) from=4u to=8u
meas tran ion_max max i(von) from=4u to=8u
meas tran ion_min min i(von) from=4u to=8u
meas tran idd_avg avg i(vdd) from=4u to=8u
meas tran iddg_avg avg i(vddg) from=4u to=8u
let icas_min_ua = min(icasp_min, icasn_min) * 1e6
let icas_max_ua = icasp_max * 1e6
let iout_amp_ua = (iop_max - iop_min + ion_max - ion_min) / 4 * 1e6
let iout_mean_na = (iop_max + iop_min + ion_max + ion_min) / 4 * 1e9
let idd_gm_ua = -iddg_avg * 1e6
let idd_bias_ua = -idd_avg * 1e6
print icas_min_ua icas_max_ua iout_amp_ua iout_mean_na idd_gm_ua idd_bias_ua

.endc

.end
