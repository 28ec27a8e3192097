ac: -3 dB frequency, stopband and section Q of the cascade in both ranges

* Include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/snogmc4_section.spice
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
xlo inp_lo inn_lo olp oln vcm_lo iref_lo pd pre rng_lo vdda 0 snogmc4_section
xhi inp_hi inn_hi ohp ohn vcm_hi iref_hi pd pre rng_hi vdda 0 snogmc4_section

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
let mid_lo_v = (v(xlo.midp)+v(xlo.midn))/2
let ocm_lo_v = (v(olp)+v(oln))/2
let ocm_hi_v = (v(ohp)+v(ohn))/2
let vcm_v = v(vcm_lo)
let ocm_err_mv = 1000*max(abs(ocm_lo_v-v(vcm_lo)), abs(ocm_hi_v-v(vcm_hi)))
print vcm_v mid_lo_v ocm_lo_v ocm_hi_v ocm_err_mv

ac dec 40 10k 100meg

* Cascade response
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
meas ac stop_lo find hlo at=5meg
meas ac stop_hi find hhi at=10meg
let fc_1m_mhz = fclo/1e6
let fc_2m_mhz = fchi/1e6
let peak_1m_db = vecmax(hlo) - gain_1m_db
let peak_2m_db = vecmax(hhi) - gain_2m_db
let peak_db = max(peak_1m_db, peak_2m_db)
let atten_1m_db = gain_1m_db - stop_lo
let atten_2m_db = gain_2m_db - stop_hi
let atten_db = min(atten_1m_db, atten_2m_db)
print fc_1m_mhz fc_2m_mhz peak_1m_db peak_2m_db peak_db
print atten_1m_db atten_2m_db atten_db

* Section responses
* Section 1 is read from the input pins to the middle node, section 2 from the
* middle node to the output. Each Q is the magnitude where the phase crosses
* -90 degrees over the magnitude at 10 kHz.
let s1lo = (v(xlo.midp) - v(xlo.midn))/(v(inp_lo) - v(inn_lo))
let s1hi = (v(xhi.midp) - v(xhi.midn))/(v(inp_hi) - v(inn_hi))
let s2lo = (v(olp) - v(oln))/(v(xlo.midp) - v(xlo.midn))
let s2hi = (v(ohp) - v(ohn))/(v(xhi.midp) - v(xhi.midn))
let m1lo = mag(s1lo)
let m1hi = mag(s1hi)
let m2lo = mag(s2lo)
let m2hi = mag(s2hi)
let p1lo = 180/pi*cph(s1lo)
let p1hi = 180/pi*cph(s1hi)
let p2lo = 180/pi*cph(s2lo)
let p2hi = 180/pi*cph(s2hi)
meas ac f0_1lo when p1lo=-90 cross=1
meas ac f0_1hi when p1hi=-90 cross=1
meas ac f0_2lo when p2lo=-90 cross=1
meas ac f0_2hi when p2hi=-90 cross=1
meas ac dc_1lo find m1lo at=10k
meas ac dc_1hi find m1hi at=10k
meas ac dc_2lo find m2lo at=10k
meas ac dc_2hi find m2hi at=10k
meas ac pk_1lo find m1lo at=$&f0_1lo
meas ac pk_1hi find m1hi at=$&f0_1hi
meas ac pk_2lo find m2lo at=$&f0_2lo
meas ac pk_2hi find m2hi at=$&f0_2hi
let q1_1m = pk_1lo/dc_1lo
let q1_2m = pk_1hi/dc_1hi
let q2_1m = pk_2lo/dc_2lo
let q2_2m = pk_2hi/dc_2hi
let q1_err_pct = 100*max(abs(q1_1m/1.307 - 1), abs(q1_2m/1.307 - 1))
let q2_err_pct = 100*max(abs(q2_1m/0.541 - 1), abs(q2_2m/0.541 - 1))
let f0_1_1m_mhz = f0_1lo/1e6
let f0_1_2m_mhz = f0_1hi/1e6
let f0_2_1m_mhz = f0_2lo/1e6
let f0_2_2m_mhz = f0_2hi/1e6
let f0_split_pct = 100*max(abs(f0_2lo/f0_1lo - 1), abs(f0_2hi/f0_1hi - 1))
print q1_1m q1_2m q2_1m q2_2m q1_err_pct q2_err_pct
print f0_1_1m_mhz f0_1_2m_mhz f0_2_1m_mhz f0_2_2m_mhz f0_split_pct
.endc
.end
