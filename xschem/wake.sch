v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ports} -1440 -1460 0 0 0.4 0.4 {}
T {Control inverters} -1180 -1460 0 0 0.4 0.4 {}
T {L=0.35 for ff leakage} -1160 -1355 0 0 0.2 0.2 {}
T {minimum, light load} -1160 -1245 0 0 0.2 0.2 {}
T {L=0.35 for ff leakage} -1160 -1115 0 0 0.2 0.2 {}
T {0.2 pF of switch gates} -1160 -1005 0 0 0.2 0.2 {}
T {L=0.35 for ff leakage} -1160 -875 0 0 0.2 0.2 {}
T {switch gates in every gm} -1160 -765 0 0 0.2 0.2 {}
T {Reference switch and clamp} -780 -1460 0 0 0.4 0.4 {}
T {lvt, 60 mV drop at ss -40 C} -760 -1355 0 0 0.2 0.2 {}
T {L=0.5 for ff leakage} -760 -1235 0 0 0.2 0.2 {}
T {minimum, holds nA} -760 -1095 0 0 0.2 0.2 {}
T {Reference boost during pre} -780 -1040 0 0 0.4 0.4 {}
T {wide for ss -40 C} -760 -915 0 0 0.2 0.2 {}
T {21 kOhm, about 40 uA into iref, under 60 uA/um} -740 -775 0 0 0.2 0.2 {}
T {L=0.35 for ff leakage} -260 -915 0 0 0.2 0.2 {}
T {minimum} -260 -775 0 0 0.2 0.2 {}
T {The boost lets the bias mirrors slew about five times faster. It ends once vsp carries about} -780 -600 0 0 0.25 0.25 {}
T {a third of its current, so the lines settle at their own current long before pre falls.} -780 -575 0 0 0.25 0.25 {}
T {Power-down clamps, n-lines to vssa} 170 -1460 0 0 0.4 0.4 {}
T {0.42/0.15, 20 pA off at ff 85 C, holds nA of bias leakage} 170 -1430 0 0 0.25 0.25 {}
T {Power-down clamps, p-lines to vdda} 170 -1090 0 0 0.4 0.4 {}
T {0.42/0.5, because a 0.15 PMOS leaks 57 nA/um at ff 85 C} 170 -1060 0 0 0.25 0.25 {}
T {Power-down clamps, integrator nodes} 170 -860 0 0 0.4 0.4 {}
T {0.42/0.15, least capacitance on the nodes} 170 -830 0 0 0.25 0.25 {}
T {Precharge vcm replica} 1220 -1460 0 0 0.4 0.4 {}
T {40 mV drop at 250 uA} 1240 -1355 0 0 0.2 0.2 {}
T {4.2 kOhm, 7 uA a unit at tt, under 95 uA/um at ff as the nodes charge} 1260 -1215 0 0 0.2 0.2 {}
T {32 units, L 8 for a VGS near vcm} 1240 -1075 0 0 0.2 0.2 {}
T {minimum} 1490 -1075 0 0 0.2 0.2 {}
T {The units stand on vssa, and their length and current density set VGS near vcm. The lifts bring the sink} 1220 -890 0 0 0.25 0.25 {}
T {and tail lines up ahead of the source line, so the transconductors push little into the nodes and} 1220 -865 0 0 0.25 0.25 {}
T {250 uA holds them. A copy of the vcm generator would need the reference, still settling during pre.} 1220 -840 0 0 0.25 0.25 {}
T {The level falls with the supply, so the nodes start under vcm at 1.62 V and over it at 1.98 V.} 1220 -815 0 0 0.25 0.25 {}
T {Precharge pass gates} 1770 -1460 0 0 0.4 0.4 {}
T {PMOS lvt 12/0.35 for 1 kOhm at mid-rail down to ss -40 C, NMOS lvt 2/0.5 for 70 pA off} 1770 -1430 0 0 0.25 0.25 {}
T {smaller, vcm has 2 pF} 2670 -1195 0 0 0.2 0.2 {}
T {0.7 uA in pre} -510 -915 0 0 0.2 0.2 {}
T {mirrors the trip current} -510 -635 0 0 0.2 0.2 {}
T {Boost trip on the source line} -780 -480 0 0 0.4 0.4 {}
T {vsp diode density, 2 uA at the level} -760 -355 0 0 0.2 0.2 {}
T {holds settle in power-down} -760 -215 0 0 0.2 0.2 {}
T {boost = pre and not settle} -510 -215 0 0 0.2 0.2 {}
T {The boost starts with pre and ends when the sense device on vsp outruns the mirrored} -780 -160 0 0 0.25 0.25 {}
T {trip current. vsp then goes on to its level, past the trip, so the boost stays off.} -780 -135 0 0 0.25 0.25 {}
T {Lifts on the sink and tail lines} 170 -480 0 0 0.4 0.4 {}
T {sink type, 2 uA at the line level} 170 -215 0 0 0.2 0.2 {}
T {tail type, 2 uA at the line level} 170 115 0 0 0.2 0.2 {}
T {25 kOhm, at most 65 uA/um at ff} 930 -215 0 0 0.2 0.2 {}
T {25 kOhm, at most 65 uA/um at ff} 930 115 0 0 0.2 0.2 {}
T {Each lift feeds its line from vdda during pre until the sense device, of the same type as the} 170 180 0 0 0.25 0.25 {}
T {line devices, outruns the 0.7 uA pull-up at about a third of the line current. The lift then holds} 170 205 0 0 0.25 0.25 {}
T {the line there until the boost brings vsp down, so the sinks and tails lead the folding sources.} 170 230 0 0 0.25 0.25 {}
N -1120 -1400 -1140 -1400 {lab=pd}
N -1080 -1430 -1060 -1430 {lab=vdda}
N -1080 -1400 -1060 -1400 {lab=vdda}
N -1080 -1370 -1060 -1370 {lab=pd_n}
N -1120 -1290 -1140 -1290 {lab=pd}
N -1080 -1320 -1060 -1320 {lab=pd_n}
N -1080 -1290 -1060 -1290 {lab=vssa}
N -1080 -1260 -1060 -1260 {lab=vssa}
N -1120 -1160 -1140 -1160 {lab=pre}
N -1080 -1190 -1060 -1190 {lab=vdda}
N -1080 -1160 -1060 -1160 {lab=vdda}
N -1080 -1130 -1060 -1130 {lab=pre_n}
N -1120 -1050 -1140 -1050 {lab=pre}
N -1080 -1080 -1060 -1080 {lab=pre_n}
N -1080 -1050 -1060 -1050 {lab=vssa}
N -1080 -1020 -1060 -1020 {lab=vssa}
N -1120 -920 -1140 -920 {lab=rng}
N -1080 -950 -1060 -950 {lab=vdda}
N -1080 -920 -1060 -920 {lab=vdda}
N -1080 -890 -1060 -890 {lab=rng_n}
N -1120 -810 -1140 -810 {lab=rng}
N -1080 -840 -1060 -840 {lab=rng_n}
N -1080 -810 -1060 -810 {lab=vssa}
N -1080 -780 -1060 -780 {lab=vssa}
N -720 -1400 -740 -1400 {lab=pd_n}
N -680 -1430 -660 -1430 {lab=irefin}
N -680 -1400 -660 -1400 {lab=vssa}
N -680 -1370 -660 -1370 {lab=iref}
N -720 -1280 -740 -1280 {lab=pd}
N -680 -1310 -660 -1310 {lab=irefin}
N -680 -1280 -660 -1280 {lab=vdda}
N -680 -1250 -660 -1250 {lab=iref}
N -720 -1140 -740 -1140 {lab=pd}
N -680 -1170 -660 -1170 {lab=iref}
N -680 -1140 -660 -1140 {lab=vssa}
N -680 -1110 -660 -1110 {lab=vssa}
N -720 -960 -740 -960 {lab=boost_n}
N -680 -990 -660 -990 {lab=vdda}
N -680 -960 -660 -960 {lab=vdda}
N -680 -930 -660 -930 {lab=boost_feed}
N -680 -850 -640 -850 {lab=boost_feed}
N -680 -790 -640 -790 {lab=iref}
N -700 -820 -720 -820 {lab=vssa}
N -220 -960 -240 -960 {lab=boost}
N -180 -990 -160 -990 {lab=vdda}
N -180 -960 -160 -960 {lab=vdda}
N -180 -930 -160 -930 {lab=boost_n}
N -220 -820 -240 -820 {lab=boost}
N -180 -850 -160 -850 {lab=boost_n}
N -180 -820 -160 -820 {lab=vssa}
N -180 -790 -160 -790 {lab=vssa}
N 230 -1380 210 -1380 {lab=pd}
N 270 -1410 290 -1410 {lab=vtn}
N 270 -1380 290 -1380 {lab=vssa}
N 270 -1350 290 -1350 {lab=vssa}
N 450 -1380 430 -1380 {lab=pd}
N 490 -1410 510 -1410 {lab=vsn}
N 490 -1380 510 -1380 {lab=vssa}
N 490 -1350 510 -1350 {lab=vssa}
N 670 -1380 650 -1380 {lab=pd}
N 710 -1410 730 -1410 {lab=vcn}
N 710 -1380 730 -1380 {lab=vssa}
N 710 -1350 730 -1350 {lab=vssa}
N 230 -1240 210 -1240 {lab=pd}
N 270 -1270 290 -1270 {lab=vcm}
N 270 -1240 290 -1240 {lab=vssa}
N 270 -1210 290 -1210 {lab=vssa}
N 230 -1010 210 -1010 {lab=pd_n}
N 270 -1040 290 -1040 {lab=vdda}
N 270 -1010 290 -1010 {lab=vdda}
N 270 -980 290 -980 {lab=vcp}
N 450 -1010 430 -1010 {lab=pd_n}
N 490 -1040 510 -1040 {lab=vdda}
N 490 -1010 510 -1010 {lab=vdda}
N 490 -980 510 -980 {lab=vsp}
N 230 -780 210 -780 {lab=pd}
N 270 -810 290 -810 {lab=nap}
N 270 -780 290 -780 {lab=vssa}
N 270 -750 290 -750 {lab=vssa}
N 450 -780 430 -780 {lab=pd}
N 490 -810 510 -810 {lab=nan}
N 490 -780 510 -780 {lab=vssa}
N 490 -750 510 -750 {lab=vssa}
N 670 -780 650 -780 {lab=pd}
N 710 -810 730 -810 {lab=nbp}
N 710 -780 730 -780 {lab=vssa}
N 710 -750 730 -750 {lab=vssa}
N 890 -780 870 -780 {lab=pd}
N 930 -810 950 -810 {lab=nbn}
N 930 -780 950 -780 {lab=vssa}
N 930 -750 950 -750 {lab=vssa}
N 1280 -1400 1260 -1400 {lab=pre_n}
N 1320 -1430 1340 -1430 {lab=vdda}
N 1320 -1400 1340 -1400 {lab=vdda}
N 1320 -1370 1340 -1370 {lab=feed}
N 1320 -1290 1360 -1290 {lab=feed}
N 1320 -1230 1360 -1230 {lab=replica}
N 1300 -1260 1280 -1260 {lab=vssa}
N 1280 -1120 1260 -1120 {lab=replica}
N 1320 -1150 1340 -1150 {lab=replica}
N 1320 -1120 1340 -1120 {lab=vssa}
N 1320 -1090 1340 -1090 {lab=vssa}
N 1530 -1120 1510 -1120 {lab=pre_n}
N 1570 -1150 1590 -1150 {lab=replica}
N 1570 -1120 1590 -1120 {lab=vssa}
N 1570 -1090 1590 -1090 {lab=vssa}
N 1830 -1380 1810 -1380 {lab=pre}
N 1870 -1410 1890 -1410 {lab=replica}
N 1870 -1380 1890 -1380 {lab=vssa}
N 1870 -1350 1890 -1350 {lab=nap}
N 1830 -1240 1810 -1240 {lab=pre_n}
N 1870 -1270 1890 -1270 {lab=replica}
N 1870 -1240 1890 -1240 {lab=vdda}
N 1870 -1210 1890 -1210 {lab=nap}
N 2050 -1380 2030 -1380 {lab=pre}
N 2090 -1410 2110 -1410 {lab=replica}
N 2090 -1380 2110 -1380 {lab=vssa}
N 2090 -1350 2110 -1350 {lab=nan}
N 2050 -1240 2030 -1240 {lab=pre_n}
N 2090 -1270 2110 -1270 {lab=replica}
N 2090 -1240 2110 -1240 {lab=vdda}
N 2090 -1210 2110 -1210 {lab=nan}
N 2270 -1380 2250 -1380 {lab=pre}
N 2310 -1410 2330 -1410 {lab=replica}
N 2310 -1380 2330 -1380 {lab=vssa}
N 2310 -1350 2330 -1350 {lab=nbp}
N 2270 -1240 2250 -1240 {lab=pre_n}
N 2310 -1270 2330 -1270 {lab=replica}
N 2310 -1240 2330 -1240 {lab=vdda}
N 2310 -1210 2330 -1210 {lab=nbp}
N 2490 -1380 2470 -1380 {lab=pre}
N 2530 -1410 2550 -1410 {lab=replica}
N 2530 -1380 2550 -1380 {lab=vssa}
N 2530 -1350 2550 -1350 {lab=nbn}
N 2490 -1240 2470 -1240 {lab=pre_n}
N 2530 -1270 2550 -1270 {lab=replica}
N 2530 -1240 2550 -1240 {lab=vdda}
N 2530 -1210 2550 -1210 {lab=nbn}
N 2710 -1380 2690 -1380 {lab=pre}
N 2750 -1410 2770 -1410 {lab=replica}
N 2750 -1380 2770 -1380 {lab=vssa}
N 2750 -1350 2770 -1350 {lab=vcm}
N 2710 -1240 2690 -1240 {lab=pre_n}
N 2750 -1270 2770 -1270 {lab=replica}
N 2750 -1240 2770 -1240 {lab=vdda}
N 2750 -1210 2770 -1210 {lab=vcm}
N -470 -960 -490 -960 {lab=pre_n}
N -430 -990 -410 -990 {lab=vdda}
N -430 -960 -410 -960 {lab=vdda}
N -430 -930 -410 -930 {lab=set_ref}
N -470 -820 -490 -820 {lab=set_ref}
N -430 -850 -410 -850 {lab=set_ref}
N -430 -820 -410 -820 {lab=vssa}
N -430 -790 -410 -790 {lab=vssa}
N -470 -680 -490 -680 {lab=set_ref}
N -430 -710 -410 -710 {lab=settle}
N -430 -680 -410 -680 {lab=vssa}
N -430 -650 -410 -650 {lab=vssa}
N -720 -400 -740 -400 {lab=vsp}
N -680 -430 -660 -430 {lab=vdda}
N -680 -400 -660 -400 {lab=vdda}
N -680 -370 -660 -370 {lab=settle}
N -720 -260 -740 -260 {lab=pd}
N -680 -290 -660 -290 {lab=settle}
N -680 -260 -660 -260 {lab=vssa}
N -680 -230 -660 -230 {lab=vssa}
N -470 -400 -490 -400 {lab=pre_n}
N -430 -430 -410 -430 {lab=vdda}
N -430 -400 -410 -400 {lab=vdda}
N -430 -370 -410 -370 {lab=nor_mid}
N -470 -260 -490 -260 {lab=settle}
N -430 -290 -410 -290 {lab=nor_mid}
N -430 -260 -410 -260 {lab=vdda}
N -430 -230 -410 -230 {lab=boost}
N -220 -400 -240 -400 {lab=pre_n}
N -180 -430 -160 -430 {lab=boost}
N -180 -400 -160 -400 {lab=vssa}
N -180 -370 -160 -370 {lab=vssa}
N -220 -260 -240 -260 {lab=settle}
N -180 -290 -160 -290 {lab=boost}
N -180 -260 -160 -260 {lab=vssa}
N -180 -230 -160 -230 {lab=vssa}
N 210 -400 190 -400 {lab=pre_n}
N 250 -430 270 -430 {lab=vdda}
N 250 -400 270 -400 {lab=vdda}
N 250 -370 270 -370 {lab=lift_sn}
N 210 -260 190 -260 {lab=vsn}
N 250 -290 270 -290 {lab=lift_sn}
N 250 -260 270 -260 {lab=vssa}
N 250 -230 270 -230 {lab=vssa}
N 430 -260 410 -260 {lab=pre_n}
N 470 -290 490 -290 {lab=lift_sn}
N 470 -260 490 -260 {lab=vssa}
N 470 -230 490 -230 {lab=vssa}
N 650 -400 630 -400 {lab=lift_sn}
N 690 -430 710 -430 {lab=vdda}
N 690 -400 710 -400 {lab=vdda}
N 690 -370 710 -370 {lab=lift_sn_n}
N 650 -260 630 -260 {lab=lift_sn}
N 690 -290 710 -290 {lab=lift_sn_n}
N 690 -260 710 -260 {lab=vssa}
N 690 -230 710 -230 {lab=vssa}
N 870 -400 850 -400 {lab=lift_sn_n}
N 910 -430 930 -430 {lab=vdda}
N 910 -400 930 -400 {lab=vdda}
N 910 -370 930 -370 {lab=lift_sn_feed}
N 910 -290 950 -290 {lab=vsn}
N 910 -230 950 -230 {lab=lift_sn_feed}
N 890 -260 870 -260 {lab=vssa}
N 210 -70 190 -70 {lab=pre_n}
N 250 -100 270 -100 {lab=vdda}
N 250 -70 270 -70 {lab=vdda}
N 250 -40 270 -40 {lab=lift_tn}
N 210 70 190 70 {lab=vtn}
N 250 40 270 40 {lab=lift_tn}
N 250 70 270 70 {lab=vssa}
N 250 100 270 100 {lab=vssa}
N 430 70 410 70 {lab=pre_n}
N 470 40 490 40 {lab=lift_tn}
N 470 70 490 70 {lab=vssa}
N 470 100 490 100 {lab=vssa}
N 650 -70 630 -70 {lab=lift_tn}
N 690 -100 710 -100 {lab=vdda}
N 690 -70 710 -70 {lab=vdda}
N 690 -40 710 -40 {lab=lift_tn_n}
N 650 70 630 70 {lab=lift_tn}
N 690 40 710 40 {lab=lift_tn_n}
N 690 70 710 70 {lab=vssa}
N 690 100 710 100 {lab=vssa}
N 870 -70 850 -70 {lab=lift_tn_n}
N 910 -100 930 -100 {lab=vdda}
N 910 -70 930 -70 {lab=vdda}
N 910 -40 930 -40 {lab=lift_tn_feed}
N 910 40 950 40 {lab=vtn}
N 910 100 950 100 {lab=lift_tn_feed}
N 890 70 870 70 {lab=vssa}
C {devices/ipin.sym} -1400 -1400 0 0 {name=p1 lab=pd}
C {devices/ipin.sym} -1400 -1360 0 0 {name=p2 lab=pre}
C {devices/ipin.sym} -1400 -1320 0 0 {name=p3 lab=rng}
C {devices/opin.sym} -1400 -1280 0 0 {name=p4 lab=rng_n}
C {devices/iopin.sym} -1400 -1240 0 0 {name=p5 lab=irefin}
C {devices/iopin.sym} -1400 -1200 0 0 {name=p6 lab=iref}
C {devices/iopin.sym} -1400 -1160 0 0 {name=p7 lab=vcm}
C {devices/iopin.sym} -1400 -1120 0 0 {name=p8 lab=vtn}
C {devices/iopin.sym} -1400 -1080 0 0 {name=p9 lab=vsn}
C {devices/iopin.sym} -1400 -1040 0 0 {name=p10 lab=vcn}
C {devices/iopin.sym} -1400 -1000 0 0 {name=p11 lab=vcp}
C {devices/iopin.sym} -1400 -960 0 0 {name=p12 lab=vsp}
C {devices/iopin.sym} -1400 -920 0 0 {name=p13 lab=nap}
C {devices/iopin.sym} -1400 -880 0 0 {name=p14 lab=nan}
C {devices/iopin.sym} -1400 -840 0 0 {name=p15 lab=nbp}
C {devices/iopin.sym} -1400 -800 0 0 {name=p16 lab=nbn}
C {devices/iopin.sym} -1400 -760 0 0 {name=p17 lab=vdda}
C {devices/iopin.sym} -1400 -720 0 0 {name=p18 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -1400 0 0 {name=Mpd_up
W=0.84
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -1140 -1400 0 0 {name=l1 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -1060 -1430 0 1 {name=l2 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -1060 -1400 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -1060 -1370 0 1 {name=l4 sig_type=std_logic lab=pd_n}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -1290 0 0 {name=Mpd_down
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -1140 -1290 0 0 {name=l5 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -1060 -1320 0 1 {name=l6 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} -1060 -1290 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -1060 -1260 0 1 {name=l8 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -1160 0 0 {name=Mpre_up
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -1140 -1160 0 0 {name=l9 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} -1060 -1190 0 1 {name=l10 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -1060 -1160 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -1060 -1130 0 1 {name=l12 sig_type=std_logic lab=pre_n}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -1050 0 0 {name=Mpre_down
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -1140 -1050 0 0 {name=l13 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} -1060 -1080 0 1 {name=l14 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} -1060 -1050 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -1060 -1020 0 1 {name=l16 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -920 0 0 {name=Mrng_up
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -1140 -920 0 0 {name=l17 sig_type=std_logic lab=rng}
C {devices/lab_pin.sym} -1060 -950 0 1 {name=l18 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -1060 -920 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -1060 -890 0 1 {name=l20 sig_type=std_logic lab=rng_n}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -810 0 0 {name=Mrng_down
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -1140 -810 0 0 {name=l21 sig_type=std_logic lab=rng}
C {devices/lab_pin.sym} -1060 -840 0 1 {name=l22 sig_type=std_logic lab=rng_n}
C {devices/lab_pin.sym} -1060 -810 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -1060 -780 0 1 {name=l24 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 -1400 0 0 {name=Mref_n
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -740 -1400 0 0 {name=l25 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} -660 -1430 0 1 {name=l26 sig_type=std_logic lab=irefin}
C {devices/lab_pin.sym} -660 -1400 0 1 {name=l27 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -660 -1370 0 1 {name=l28 sig_type=std_logic lab=iref}
C {sky130_fd_pr/pfet_01v8.sym} -700 -1280 0 0 {name=Mref_p
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -740 -1280 0 0 {name=l29 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -660 -1310 0 1 {name=l30 sig_type=std_logic lab=irefin}
C {devices/lab_pin.sym} -660 -1280 0 1 {name=l31 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -660 -1250 0 1 {name=l32 sig_type=std_logic lab=iref}
C {sky130_fd_pr/nfet_01v8.sym} -700 -1140 0 0 {name=Mref_clamp
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -740 -1140 0 0 {name=l33 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -660 -1170 0 1 {name=l34 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -660 -1140 0 1 {name=l35 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -660 -1110 0 1 {name=l36 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -700 -960 0 0 {name=Mboost
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -740 -960 0 0 {name=l37 sig_type=std_logic lab=boost_n}
C {devices/lab_pin.sym} -660 -990 0 1 {name=l38 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -660 -960 0 1 {name=l39 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -660 -930 0 1 {name=l40 sig_type=std_logic lab=boost_feed}
C {sky130_fd_pr/res_high_po.sym} -680 -820 0 0 {name=Rboost
W=1.41
L=82
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -640 -850 0 1 {name=l41 sig_type=std_logic lab=boost_feed}
C {devices/lab_pin.sym} -640 -790 0 1 {name=l42 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -720 -820 0 0 {name=l43 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -200 -960 0 0 {name=Mboost_up
W=0.84
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -240 -960 0 0 {name=l56 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} -160 -990 0 1 {name=l57 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -160 -960 0 1 {name=l58 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -160 -930 0 1 {name=l59 sig_type=std_logic lab=boost_n}
C {sky130_fd_pr/nfet_01v8.sym} -200 -820 0 0 {name=Mboost_down
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -240 -820 0 0 {name=l60 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} -160 -850 0 1 {name=l61 sig_type=std_logic lab=boost_n}
C {devices/lab_pin.sym} -160 -820 0 1 {name=l62 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -160 -790 0 1 {name=l63 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 250 -1380 0 0 {name=Mclamp_vtn
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 210 -1380 0 0 {name=l64 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 290 -1410 0 1 {name=l65 sig_type=std_logic lab=vtn}
C {devices/lab_pin.sym} 290 -1380 0 1 {name=l66 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 290 -1350 0 1 {name=l67 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 470 -1380 0 0 {name=Mclamp_vsn
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 430 -1380 0 0 {name=l72 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 510 -1410 0 1 {name=l73 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 510 -1380 0 1 {name=l74 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 510 -1350 0 1 {name=l75 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 690 -1380 0 0 {name=Mclamp_vcn
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 650 -1380 0 0 {name=l80 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 730 -1410 0 1 {name=l81 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 730 -1380 0 1 {name=l82 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 730 -1350 0 1 {name=l83 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 250 -1240 0 0 {name=Mclamp_vcm
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 210 -1240 0 0 {name=l84 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 290 -1270 0 1 {name=l85 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 290 -1240 0 1 {name=l86 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 290 -1210 0 1 {name=l87 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 250 -1010 0 0 {name=Mclamp_vcp
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 210 -1010 0 0 {name=l88 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} 290 -1040 0 1 {name=l89 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 290 -1010 0 1 {name=l90 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 290 -980 0 1 {name=l91 sig_type=std_logic lab=vcp}
C {sky130_fd_pr/pfet_01v8.sym} 470 -1010 0 0 {name=Mclamp_vsp
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 430 -1010 0 0 {name=l92 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} 510 -1040 0 1 {name=l93 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 510 -1010 0 1 {name=l94 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 510 -980 0 1 {name=l95 sig_type=std_logic lab=vsp}
C {sky130_fd_pr/nfet_01v8.sym} 250 -780 0 0 {name=Mclamp_nap
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 210 -780 0 0 {name=l100 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 290 -810 0 1 {name=l101 sig_type=std_logic lab=nap}
C {devices/lab_pin.sym} 290 -780 0 1 {name=l102 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 290 -750 0 1 {name=l103 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 470 -780 0 0 {name=Mclamp_nan
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 430 -780 0 0 {name=l104 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 510 -810 0 1 {name=l105 sig_type=std_logic lab=nan}
C {devices/lab_pin.sym} 510 -780 0 1 {name=l106 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 510 -750 0 1 {name=l107 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 690 -780 0 0 {name=Mclamp_nbp
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 650 -780 0 0 {name=l108 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 730 -810 0 1 {name=l109 sig_type=std_logic lab=nbp}
C {devices/lab_pin.sym} 730 -780 0 1 {name=l110 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 730 -750 0 1 {name=l111 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 910 -780 0 0 {name=Mclamp_nbn
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 870 -780 0 0 {name=l112 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 950 -810 0 1 {name=l113 sig_type=std_logic lab=nbn}
C {devices/lab_pin.sym} 950 -780 0 1 {name=l114 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 950 -750 0 1 {name=l115 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -1400 0 0 {name=Mfeed
W=40
L=0.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -1400 0 0 {name=l116 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1340 -1430 0 1 {name=l117 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1340 -1400 0 1 {name=l118 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1340 -1370 0 1 {name=l119 sig_type=std_logic lab=feed}
C {sky130_fd_pr/res_high_po.sym} 1320 -1260 0 0 {name=Rfeed
W=5.73
L=64.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1360 -1290 0 1 {name=l120 sig_type=std_logic lab=feed}
C {devices/lab_pin.sym} 1360 -1230 0 1 {name=l121 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1280 -1260 0 0 {name=l122 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -1120 0 0 {name=Mreplica
W=2
L=8
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -1120 0 0 {name=l123 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1340 -1150 0 1 {name=l124 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1340 -1120 0 1 {name=l125 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1340 -1090 0 1 {name=l126 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -1120 0 0 {name=Mreplica_clamp
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1510 -1120 0 0 {name=l130 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1590 -1150 0 1 {name=l131 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1590 -1120 0 1 {name=l132 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1590 -1090 0 1 {name=l133 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1850 -1380 0 0 {name=Mpass_nap_n
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1810 -1380 0 0 {name=l134 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 1890 -1410 0 1 {name=l135 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1890 -1380 0 1 {name=l136 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1890 -1350 0 1 {name=l137 sig_type=std_logic lab=nap}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 -1240 0 0 {name=Mpass_nap_p
W=12
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1810 -1240 0 0 {name=l138 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1890 -1270 0 1 {name=l139 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1890 -1240 0 1 {name=l140 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1890 -1210 0 1 {name=l141 sig_type=std_logic lab=nap}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2070 -1380 0 0 {name=Mpass_nan_n
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2030 -1380 0 0 {name=l142 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 2110 -1410 0 1 {name=l143 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 2110 -1380 0 1 {name=l144 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2110 -1350 0 1 {name=l145 sig_type=std_logic lab=nan}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2070 -1240 0 0 {name=Mpass_nan_p
W=12
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2030 -1240 0 0 {name=l146 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 2110 -1270 0 1 {name=l147 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 2110 -1240 0 1 {name=l148 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2110 -1210 0 1 {name=l149 sig_type=std_logic lab=nan}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2290 -1380 0 0 {name=Mpass_nbp_n
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2250 -1380 0 0 {name=l150 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 2330 -1410 0 1 {name=l151 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 2330 -1380 0 1 {name=l152 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2330 -1350 0 1 {name=l153 sig_type=std_logic lab=nbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2290 -1240 0 0 {name=Mpass_nbp_p
W=12
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2250 -1240 0 0 {name=l154 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 2330 -1270 0 1 {name=l155 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 2330 -1240 0 1 {name=l156 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2330 -1210 0 1 {name=l157 sig_type=std_logic lab=nbp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2510 -1380 0 0 {name=Mpass_nbn_n
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2470 -1380 0 0 {name=l158 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 2550 -1410 0 1 {name=l159 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 2550 -1380 0 1 {name=l160 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2550 -1350 0 1 {name=l161 sig_type=std_logic lab=nbn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2510 -1240 0 0 {name=Mpass_nbn_p
W=12
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2470 -1240 0 0 {name=l162 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 2550 -1270 0 1 {name=l163 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 2550 -1240 0 1 {name=l164 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2550 -1210 0 1 {name=l165 sig_type=std_logic lab=nbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2730 -1380 0 0 {name=Mpass_vcm_n
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2690 -1380 0 0 {name=l166 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 2770 -1410 0 1 {name=l167 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 2770 -1380 0 1 {name=l168 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2770 -1350 0 1 {name=l169 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2730 -1240 0 0 {name=Mpass_vcm_p
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2690 -1240 0 0 {name=l170 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 2770 -1270 0 1 {name=l171 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 2770 -1240 0 1 {name=l172 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2770 -1210 0 1 {name=l173 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/pfet_01v8.sym} -450 -960 0 0 {name=Mset_ref
W=0.42
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -490 -960 0 0 {name=l201 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} -410 -990 0 1 {name=l202 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -410 -960 0 1 {name=l203 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -410 -930 0 1 {name=l204 sig_type=std_logic lab=set_ref}
C {sky130_fd_pr/nfet_01v8.sym} -450 -820 0 0 {name=Mset_diode
W=0.42
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -490 -820 0 0 {name=l205 sig_type=std_logic lab=set_ref}
C {devices/lab_pin.sym} -410 -850 0 1 {name=l206 sig_type=std_logic lab=set_ref}
C {devices/lab_pin.sym} -410 -820 0 1 {name=l207 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -410 -790 0 1 {name=l208 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} -450 -680 0 0 {name=Mset_pull
W=0.42
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -490 -680 0 0 {name=l209 sig_type=std_logic lab=set_ref}
C {devices/lab_pin.sym} -410 -710 0 1 {name=l210 sig_type=std_logic lab=settle}
C {devices/lab_pin.sym} -410 -680 0 1 {name=l211 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -410 -650 0 1 {name=l212 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -700 -400 0 0 {name=Mset_sense
W=5
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -740 -400 0 0 {name=l213 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} -660 -430 0 1 {name=l214 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -660 -400 0 1 {name=l215 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -660 -370 0 1 {name=l216 sig_type=std_logic lab=settle}
C {sky130_fd_pr/nfet_01v8.sym} -700 -260 0 0 {name=Mset_hold
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -740 -260 0 0 {name=l217 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -660 -290 0 1 {name=l218 sig_type=std_logic lab=settle}
C {devices/lab_pin.sym} -660 -260 0 1 {name=l219 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -660 -230 0 1 {name=l220 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -450 -400 0 0 {name=Mnor_p1
W=0.84
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -490 -400 0 0 {name=l221 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} -410 -430 0 1 {name=l222 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -410 -400 0 1 {name=l223 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -410 -370 0 1 {name=l224 sig_type=std_logic lab=nor_mid}
C {sky130_fd_pr/pfet_01v8.sym} -450 -260 0 0 {name=Mnor_p2
W=0.84
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -490 -260 0 0 {name=l225 sig_type=std_logic lab=settle}
C {devices/lab_pin.sym} -410 -290 0 1 {name=l226 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} -410 -260 0 1 {name=l227 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -410 -230 0 1 {name=l228 sig_type=std_logic lab=boost}
C {sky130_fd_pr/nfet_01v8.sym} -200 -400 0 0 {name=Mnor_n1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -240 -400 0 0 {name=l229 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} -160 -430 0 1 {name=l230 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} -160 -400 0 1 {name=l231 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -160 -370 0 1 {name=l232 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} -200 -260 0 0 {name=Mnor_n2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -240 -260 0 0 {name=l233 sig_type=std_logic lab=settle}
C {devices/lab_pin.sym} -160 -290 0 1 {name=l234 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} -160 -260 0 1 {name=l235 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -160 -230 0 1 {name=l236 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 230 -400 0 0 {name=Mlift_sn_pull
W=0.42
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 190 -400 0 0 {name=l237 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 270 -430 0 1 {name=l238 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 270 -400 0 1 {name=l239 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 270 -370 0 1 {name=l240 sig_type=std_logic lab=lift_sn}
C {sky130_fd_pr/nfet_01v8.sym} 230 -260 0 0 {name=Mlift_sn_sense
W=3
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 190 -260 0 0 {name=l241 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 270 -290 0 1 {name=l242 sig_type=std_logic lab=lift_sn}
C {devices/lab_pin.sym} 270 -260 0 1 {name=l243 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 270 -230 0 1 {name=l244 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 450 -260 0 0 {name=Mlift_sn_hold
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 410 -260 0 0 {name=l245 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 490 -290 0 1 {name=l246 sig_type=std_logic lab=lift_sn}
C {devices/lab_pin.sym} 490 -260 0 1 {name=l247 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 490 -230 0 1 {name=l248 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 670 -400 0 0 {name=Mlift_sn_up
W=0.84
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 630 -400 0 0 {name=l249 sig_type=std_logic lab=lift_sn}
C {devices/lab_pin.sym} 710 -430 0 1 {name=l250 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 710 -400 0 1 {name=l251 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 710 -370 0 1 {name=l252 sig_type=std_logic lab=lift_sn_n}
C {sky130_fd_pr/nfet_01v8.sym} 670 -260 0 0 {name=Mlift_sn_down
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 630 -260 0 0 {name=l253 sig_type=std_logic lab=lift_sn}
C {devices/lab_pin.sym} 710 -290 0 1 {name=l254 sig_type=std_logic lab=lift_sn_n}
C {devices/lab_pin.sym} 710 -260 0 1 {name=l255 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 710 -230 0 1 {name=l256 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 890 -400 0 0 {name=Mlift_sn
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 850 -400 0 0 {name=l257 sig_type=std_logic lab=lift_sn_n}
C {devices/lab_pin.sym} 930 -430 0 1 {name=l258 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 930 -400 0 1 {name=l259 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 930 -370 0 1 {name=l260 sig_type=std_logic lab=lift_sn_feed}
C {sky130_fd_pr/res_high_po.sym} 910 -260 0 0 {name=Rlift_sn
W=1.41
L=93
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 950 -290 0 1 {name=l261 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 950 -230 0 1 {name=l262 sig_type=std_logic lab=lift_sn_feed}
C {devices/lab_pin.sym} 870 -260 0 0 {name=l263 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 230 -70 0 0 {name=Mlift_tn_pull
W=0.42
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 190 -70 0 0 {name=l264 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 270 -100 0 1 {name=l265 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 270 -70 0 1 {name=l266 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 270 -40 0 1 {name=l267 sig_type=std_logic lab=lift_tn}
C {sky130_fd_pr/nfet_01v8.sym} 230 70 0 0 {name=Mlift_tn_sense
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 190 70 0 0 {name=l268 sig_type=std_logic lab=vtn}
C {devices/lab_pin.sym} 270 40 0 1 {name=l269 sig_type=std_logic lab=lift_tn}
C {devices/lab_pin.sym} 270 70 0 1 {name=l270 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 270 100 0 1 {name=l271 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 450 70 0 0 {name=Mlift_tn_hold
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 410 70 0 0 {name=l272 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 490 40 0 1 {name=l273 sig_type=std_logic lab=lift_tn}
C {devices/lab_pin.sym} 490 70 0 1 {name=l274 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 490 100 0 1 {name=l275 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 670 -70 0 0 {name=Mlift_tn_up
W=0.84
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 630 -70 0 0 {name=l276 sig_type=std_logic lab=lift_tn}
C {devices/lab_pin.sym} 710 -100 0 1 {name=l277 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 710 -70 0 1 {name=l278 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 710 -40 0 1 {name=l279 sig_type=std_logic lab=lift_tn_n}
C {sky130_fd_pr/nfet_01v8.sym} 670 70 0 0 {name=Mlift_tn_down
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 630 70 0 0 {name=l280 sig_type=std_logic lab=lift_tn}
C {devices/lab_pin.sym} 710 40 0 1 {name=l281 sig_type=std_logic lab=lift_tn_n}
C {devices/lab_pin.sym} 710 70 0 1 {name=l282 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 710 100 0 1 {name=l283 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 890 -70 0 0 {name=Mlift_tn
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 850 -70 0 0 {name=l284 sig_type=std_logic lab=lift_tn_n}
C {devices/lab_pin.sym} 930 -100 0 1 {name=l285 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 930 -70 0 1 {name=l286 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 930 -40 0 1 {name=l287 sig_type=std_logic lab=lift_tn_feed}
C {sky130_fd_pr/res_high_po.sym} 910 70 0 0 {name=Rlift_tn
W=1.41
L=93
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 950 40 0 1 {name=l288 sig_type=std_logic lab=vtn}
C {devices/lab_pin.sym} 950 100 0 1 {name=l289 sig_type=std_logic lab=lift_tn_feed}
C {devices/lab_pin.sym} 870 70 0 0 {name=l290 sig_type=std_logic lab=vssa}
