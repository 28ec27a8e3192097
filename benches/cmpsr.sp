cmpsr: output common mode against supply ripple at 100 kHz, both ranges

* Include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/snogmc_section.spice
.include bench_iref.spice

* Supply with ripple, reference on the bench's own supply
vdda vdda 0 dc {vdd} ac 1
xireflo iref_lo bench_iref
xirefhi iref_hi bench_iref

* Input held at vcm through the source resistance
elo cm_lo 0 vcm_lo 0 1
ehi cm_hi 0 vcm_hi 0 1
rlop cm_lo inp_lo 1k
rlon cm_lo inn_lo 1k
rhip cm_hi inp_hi 1k
rhin cm_hi inn_hi 1k

* Control lines, awake, 1 MHz and 2 MHz ranges
vpd pd 0 0
vpre pre 0 0
vrlo rng_lo 0 0
vrhi rng_hi 0 {vdd}

* DUT
xlo inp_lo inn_lo olp oln vcm_lo iref_lo pd pre rng_lo vdda 0 snogmc_section
xhi inp_hi inn_hi ohp ohn vcm_hi iref_hi pd pre rng_hi vdda 0 snogmc_section

* Next-stage load and mixer input on vcm
clop olp 0 0.2p
clon oln 0 0.2p
chip ohp 0 0.2p
chin ohn 0 0.2p
cvlo vcm_lo 0 2p
cvhi vcm_hi 0 2p

* Control
* Rejection is supply ripple over output common-mode ripple, in dB
.control
set num_threads=1
ac lin 1 100k 100k
let ocm_1m_mvpv = 1000 * mag((v(olp) + v(oln)) / 2)
let ocm_2m_mvpv = 1000 * mag((v(ohp) + v(ohn)) / 2)
let vcm_mvpv = 1000 * mag(v(vcm_lo))
let psr_1m_db = -db((v(olp) + v(oln)) / 2)
let psr_2m_db = -db((v(ohp) + v(ohn)) / 2)
let psr_db = (psr_1m_db lt psr_2m_db) * psr_1m_db + (psr_1m_db ge psr_2m_db) * psr_2m_db
print ocm_1m_mvpv ocm_2m_mvpv vcm_mvpv psr_1m_db psr_2m_db psr_db
.endc
.end
