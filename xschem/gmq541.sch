v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1100 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -1100 -560 0 0 {name=p2 lab=inn}
C {opin.sym} -1100 -520 0 0 {name=p3 lab=outp}
C {opin.sym} -1100 -480 0 0 {name=p4 lab=outn}
C {ipin.sym} -1100 -440 0 0 {name=p5 lab=senp}
C {ipin.sym} -1100 -400 0 0 {name=p6 lab=senn}
C {ipin.sym} -1100 -360 0 0 {name=p7 lab=vcm}
C {ipin.sym} -1100 -320 0 0 {name=p8 lab=vtn}
C {ipin.sym} -1100 -280 0 0 {name=p9 lab=vsn}
C {ipin.sym} -1100 -240 0 0 {name=p10 lab=vcn}
C {ipin.sym} -1100 -200 0 0 {name=p11 lab=vcp}
C {ipin.sym} -1100 -160 0 0 {name=p12 lab=vsp}
C {ipin.sym} -1100 -120 0 0 {name=p13 lab=rng}
C {ipin.sym} -1100 -80 0 0 {name=p14 lab=rng_n}
C {iopin.sym} -1100 -40 0 0 {name=p15 lab=vdda}
C {iopin.sym} -1100 0 0 0 {name=p16 lab=vssa}
T {generated from gmq.sch by scripts/scale_ota.py, with ota_q541 (widths x 1.848)} -900 -860 0 0 0.3 0.3 {}
T {Q transconductor} -900 -800 0 0 0.5 0.5 {}
C {ota_q541.sym} 0 -300 0 0 {name=x1}
C {cmfb.sym} 0 200 0 0 {name=x2}
C {lab_pin.sym} -120 -410 0 0 {name=l20 sig_type=std_logic lab=inp}
C {lab_pin.sym} -120 -390 0 0 {name=l21 sig_type=std_logic lab=inn}
C {lab_pin.sym} -120 -370 0 0 {name=l22 sig_type=std_logic lab=vst}
C {lab_pin.sym} -120 -350 0 0 {name=l23 sig_type=std_logic lab=vtn}
C {lab_pin.sym} -120 -330 0 0 {name=l24 sig_type=std_logic lab=vsn}
C {lab_pin.sym} -120 -310 0 0 {name=l25 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -120 -290 0 0 {name=l26 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -120 -270 0 0 {name=l27 sig_type=std_logic lab=vsp}
C {lab_pin.sym} -120 -250 0 0 {name=l28 sig_type=std_logic lab=rng}
C {lab_pin.sym} -120 -230 0 0 {name=l29 sig_type=std_logic lab=rng_n}
C {lab_pin.sym} 120 -410 0 1 {name=l32 sig_type=std_logic lab=outp}
C {lab_pin.sym} 120 -390 0 1 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} 120 -370 0 1 {name=l34 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 -350 0 1 {name=l35 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -120 160 0 0 {name=l36 sig_type=std_logic lab=senp}
C {lab_pin.sym} -120 180 0 0 {name=l37 sig_type=std_logic lab=senn}
C {lab_pin.sym} -120 200 0 0 {name=l38 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -120 220 0 0 {name=l39 sig_type=std_logic lab=vtn}
C {lab_pin.sym} -120 240 0 0 {name=l40 sig_type=std_logic lab=vst}
C {lab_pin.sym} 120 160 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 180 0 1 {name=l42 sig_type=std_logic lab=vssa}
