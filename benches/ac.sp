ac: -3 dB frequency of the section in both ranges

* Include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/snogmc_section.spice
.include bench_iref.spice

* Supplies
vdda vdda 0 {vdd}
xireflo iref_lo bench_iref
xirefhi iref_hi bench_iref

* Input, common mode from vcm as the mixer takes it
elo cm_lo 0 vcm_lo 0 1
ehi cm_hi 0 vcm_hi 0 1
vlop slop cm_lo dc 0 ac 0.5
vlon slon cm_lo dc 0 ac -0.5
vhip ship cm_hi dc 0 ac 0.5
vhin shin cm_hi dc 0 ac -0.5
rlop slop inp_lo 1k
rlon slon inn_lo 1k
rhip ship inp_hi 1k
rhin shin inn_hi 1k

* Control lines, awake, range low and high
vpd pd 0 0
vpre pre 0 0
vrlo rng_lo 0 0
vrhi rng_hi 0 {vdd}

* DUT
xlo inp_lo inn_lo olp oln vcm_lo iref_lo pd pre rng_lo vdda 0 snogmc_section
xhi inp_hi inn_hi ohp ohn vcm_hi iref_hi pd pre rng_hi vdda 0 snogmc_section

* Next-stage load and largest mixer load on vcm
clop olp 0 0.2p
clon oln 0 0.2p
chip ohp 0 0.2p
chin ohn 0 0.2p
cvlo vcm_lo 0 2p
cvhi vcm_hi 0 2p
ivlo vcm_lo 0 10n
ivhi vcm_hi 0 10n

* Control
.control
set num_threads=1
op
let ocm_lo_v = (v(olp)+v(oln))/2
let ocm_hi_v = (v(ohp)+v(ohn))/2
let vcm_v = v(vcm_lo)
let ocm_err_mv = 1000*max(abs(ocm_lo_v-v(vcm_lo)), abs(ocm_hi_v-v(vcm_hi)))
print vcm_v ocm_lo_v ocm_hi_v ocm_err_mv
ac dec 40 10k 100meg
let hlo = vdb(olp,oln)
let hhi = vdb(ohp,ohn)
set wr_singlescale
set wr_vecnames
wrdata ac_response.txt hlo hhi
meas ac gain_1m_db find hlo at=10k
meas ac gain_2m_db find hhi at=10k
let lvl_lo = gain_1m_db - 3
let lvl_hi = gain_2m_db - 3
meas ac fclo when hlo=$&lvl_lo fall=1
meas ac fchi when hhi=$&lvl_hi fall=1
let fc_1m_mhz = fclo/1e6
let fc_2m_mhz = fchi/1e6
let peak_1m_db = vecmax(hlo) - gain_1m_db
let peak_2m_db = vecmax(hhi) - gain_2m_db
print fc_1m_mhz fc_2m_mhz peak_1m_db peak_2m_db

* Read Q as the magnitude at the -90 degree point over the DC gain
let phlo = 180/pi*cph(v(olp)-v(oln))
let phhi = 180/pi*cph(v(ohp)-v(ohn))
meas ac f90lo when phlo=-90 fall=1
meas ac f90hi when phhi=-90 fall=1
meas ac h90lo find hlo at=f90lo
meas ac h90hi find hhi at=f90hi
let q_1m = 10^((h90lo - gain_1m_db)/20)
let q_2m = 10^((h90hi - gain_2m_db)/20)
print q_1m q_2m
.endc
.end
