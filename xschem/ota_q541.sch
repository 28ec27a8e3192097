v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1700 -700 0 0 {name=p1 lab=inp}
C {ipin.sym} -1700 -660 0 0 {name=p2 lab=inn}
C {opin.sym} -1700 -620 0 0 {name=p3 lab=outp}
C {opin.sym} -1700 -580 0 0 {name=p4 lab=outn}
C {ipin.sym} -1700 -540 0 0 {name=p5 lab=vst}
C {ipin.sym} -1700 -500 0 0 {name=p6 lab=vtn}
C {ipin.sym} -1700 -460 0 0 {name=p7 lab=vsn}
C {ipin.sym} -1700 -420 0 0 {name=p8 lab=vcn}
C {ipin.sym} -1700 -380 0 0 {name=p9 lab=vcp}
C {ipin.sym} -1700 -340 0 0 {name=p10 lab=vsp}
C {ipin.sym} -1700 -300 0 0 {name=p11 lab=rng}
C {ipin.sym} -1700 -260 0 0 {name=p12 lab=rng_n}
C {iopin.sym} -1700 -220 0 0 {name=p13 lab=vdda}
C {iopin.sym} -1700 -180 0 0 {name=p14 lab=vssa}
T {generated from ota.sch by scripts/scale_ota.py, every width x 1.848 unless a note below the device says otherwise} -1500 -1060 0 0 0.3 0.3 {}
T {folded-cascode OTA} -1500 -1000 0 0 0.5 0.5 {}
T {slice A} -1300 -880 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -700 0 0 {name=Mfpa
L=3
W=49.2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8}
C {lab_pin.sym} -1180 -730 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -1220 -700 0 0 {name=l18 sig_type=std_logic lab=vsp}
C {lab_pin.sym} -1180 -670 0 1 {name=l19 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} -1180 -700 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {fixed part, 4.5 uA x 2.6395, 56 um^2 x 2.6395, larger slows vsp and the wake-up} -1240 -658 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -700 0 0 {name=Mspa
L=4.18
W=23
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8_lvt}
C {lab_pin.sym} -880 -730 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -920 -700 0 0 {name=l22 sig_type=std_logic lab=vst}
C {lab_pin.sym} -880 -670 0 1 {name=l23 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} -880 -700 0 1 {name=l24 sig_type=std_logic lab=vdda}
T {steered part, 4.2 uA, 96 um^2, lvt for vst headroom, area held by the vst pole} -940 -658 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -700 0 0 {name=Mfna
L=3
W=49.2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8}
C {lab_pin.sym} -580 -730 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -620 -700 0 0 {name=l26 sig_type=std_logic lab=vsp}
C {lab_pin.sym} -580 -670 0 1 {name=l27 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} -580 -700 0 1 {name=l28 sig_type=std_logic lab=vdda}
T {as Mfpa} -640 -658 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -700 0 0 {name=Msna
L=4.18
W=23
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8_lvt}
C {lab_pin.sym} -280 -730 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -320 -700 0 0 {name=l30 sig_type=std_logic lab=vst}
C {lab_pin.sym} -280 -670 0 1 {name=l31 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} -280 -700 0 1 {name=l32 sig_type=std_logic lab=vdda}
T {as Mspa} -340 -658 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1050 -380 0 0 {name=Mipa
L=7.79
W=11.38
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8_lvt}
C {lab_pin.sym} -1030 -410 0 1 {name=l33 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} -1070 -380 0 0 {name=l34 sig_type=std_logic lab=inp}
C {lab_pin.sym} -1030 -350 0 1 {name=l35 sig_type=std_logic lab=src_pa}
C {lab_pin.sym} -1030 -380 0 1 {name=l36 sig_type=std_logic lab=vssa}
T {5 uA x 1.848, gm/Id 8.5, 48 um^2 x 1.848 sets offset and excess phase} -1090 -338 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -450 -380 0 0 {name=Mina
L=7.79
W=11.38
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8_lvt}
C {lab_pin.sym} -430 -410 0 1 {name=l37 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} -470 -380 0 0 {name=l38 sig_type=std_logic lab=inn}
C {lab_pin.sym} -430 -350 0 1 {name=l39 sig_type=std_logic lab=src_na}
C {lab_pin.sym} -430 -380 0 1 {name=l40 sig_type=std_logic lab=vssa}
T {as Mipa} -490 -338 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} -1050 -60 0 0 {name=Mtpa
L=4
W=19.22
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} -1030 -90 0 1 {name=l145 sig_type=std_logic lab=src_pa}
C {lab_pin.sym} -1070 -60 0 0 {name=l146 sig_type=std_logic lab=vtn}
C {lab_pin.sym} -1030 -30 0 1 {name=l147 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -1030 -60 0 1 {name=l148 sig_type=std_logic lab=vssa}
T {5 uA x 1.848, VDSsat 0.12 V, L 4 for mirror accuracy} -1090 -18 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} -450 -60 0 0 {name=Mtna
L=4
W=19.22
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} -430 -90 0 1 {name=l149 sig_type=std_logic lab=src_na}
C {lab_pin.sym} -470 -60 0 0 {name=l150 sig_type=std_logic lab=vtn}
C {lab_pin.sym} -430 -30 0 1 {name=l151 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -430 -60 0 1 {name=l152 sig_type=std_logic lab=vssa}
T {as Mtpa} -490 -18 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} -1050 300 0 0 {name=Mkpa
L=17.3
W=11.09
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} -1030 270 0 1 {name=l45 sig_type=std_logic lab=sink_p}
C {lab_pin.sym} -1070 300 0 0 {name=l46 sig_type=std_logic lab=vsn}
C {lab_pin.sym} -1030 330 0 1 {name=l47 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -1030 300 0 1 {name=l48 sig_type=std_logic lab=vssa}
T {3.7 uA x 1.848, the replica's W with L 17.3, keeps the cascode on over the hd3 swing} -1090 342 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} -450 300 0 0 {name=Mkna
L=17.3
W=11.09
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} -430 270 0 1 {name=l49 sig_type=std_logic lab=sink_n}
C {lab_pin.sym} -470 300 0 0 {name=l50 sig_type=std_logic lab=vsn}
C {lab_pin.sym} -430 330 0 1 {name=l51 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -430 300 0 1 {name=l52 sig_type=std_logic lab=vssa}
T {as Mkpa} -490 342 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} -900 -230 0 0 {name=Rda1
W=0.35
L=47.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -900 -260 0 1 {name=l169 sig_type=std_logic lab=src_pa}
C {lab_pin.sym} -900 -200 0 1 {name=l170 sig_type=std_logic lab=src_na}
C {lab_pin.sym} -920 -230 0 0 {name=l171 sig_type=std_logic lab=vssa}
T {5.33 kOhm in 9 parallel stripes, about a quarter of the pair's gm fed back. The stripe count is the width.} -940 -188 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} -840 -230 0 0 {name=Rda2
W=0.35
L=47.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -840 -260 0 1 {name=l172 sig_type=std_logic lab=src_pa}
C {lab_pin.sym} -840 -200 0 1 {name=l173 sig_type=std_logic lab=src_na}
C {lab_pin.sym} -860 -230 0 0 {name=l174 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} -780 -230 0 0 {name=Rda3
W=0.35
L=47.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -780 -260 0 1 {name=l175 sig_type=std_logic lab=src_pa}
C {lab_pin.sym} -780 -200 0 1 {name=l176 sig_type=std_logic lab=src_na}
C {lab_pin.sym} -800 -230 0 0 {name=l177 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} -720 -230 0 0 {name=Rda4
W=0.35
L=47.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -720 -260 0 1 {name=l178 sig_type=std_logic lab=src_pa}
C {lab_pin.sym} -720 -200 0 1 {name=l179 sig_type=std_logic lab=src_na}
C {lab_pin.sym} -740 -230 0 0 {name=l180 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} -660 -230 0 0 {name=Rda5
W=0.35
L=47.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -660 -260 0 1 {name=l181 sig_type=std_logic lab=src_pa}
C {lab_pin.sym} -660 -200 0 1 {name=l182 sig_type=std_logic lab=src_na}
C {lab_pin.sym} -680 -230 0 0 {name=l183 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} -600 -230 0 0 {name=Rda6
W=0.35
L=47.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -600 -260 0 1 {name=l207 sig_type=std_logic lab=src_pa}
C {lab_pin.sym} -600 -200 0 1 {name=l208 sig_type=std_logic lab=src_na}
C {lab_pin.sym} -620 -230 0 0 {name=l209 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} -540 -230 0 0 {name=Rda7
W=0.35
L=47.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -540 -260 0 1 {name=l210 sig_type=std_logic lab=src_pa}
C {lab_pin.sym} -540 -200 0 1 {name=l211 sig_type=std_logic lab=src_na}
C {lab_pin.sym} -560 -230 0 0 {name=l212 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} -480 -230 0 0 {name=Rda8
W=0.35
L=47.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -480 -260 0 1 {name=l213 sig_type=std_logic lab=src_pa}
C {lab_pin.sym} -480 -200 0 1 {name=l214 sig_type=std_logic lab=src_na}
C {lab_pin.sym} -500 -230 0 0 {name=l215 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} -420 -230 0 0 {name=Rda9
W=0.35
L=47.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -420 -260 0 1 {name=l216 sig_type=std_logic lab=src_pa}
C {lab_pin.sym} -420 -200 0 1 {name=l217 sig_type=std_logic lab=src_na}
C {lab_pin.sym} -440 -230 0 0 {name=l218 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 400 -230 0 0 {name=Rdb1
W=0.35
L=47.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -260 0 1 {name=l184 sig_type=std_logic lab=src_pb}
C {lab_pin.sym} 400 -200 0 1 {name=l185 sig_type=std_logic lab=src_nb}
C {lab_pin.sym} 380 -230 0 0 {name=l186 sig_type=std_logic lab=vssa}
T {as Rda1} 360 -188 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} 460 -230 0 0 {name=Rdb2
W=0.35
L=47.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 460 -260 0 1 {name=l187 sig_type=std_logic lab=src_pb}
C {lab_pin.sym} 460 -200 0 1 {name=l188 sig_type=std_logic lab=src_nb}
C {lab_pin.sym} 440 -230 0 0 {name=l189 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 520 -230 0 0 {name=Rdb3
W=0.35
L=47.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 -260 0 1 {name=l190 sig_type=std_logic lab=src_pb}
C {lab_pin.sym} 520 -200 0 1 {name=l191 sig_type=std_logic lab=src_nb}
C {lab_pin.sym} 500 -230 0 0 {name=l192 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 580 -230 0 0 {name=Rdb4
W=0.35
L=47.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 580 -260 0 1 {name=l193 sig_type=std_logic lab=src_pb}
C {lab_pin.sym} 580 -200 0 1 {name=l194 sig_type=std_logic lab=src_nb}
C {lab_pin.sym} 560 -230 0 0 {name=l195 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 640 -230 0 0 {name=Rdb5
W=0.35
L=47.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 -260 0 1 {name=l196 sig_type=std_logic lab=src_pb}
C {lab_pin.sym} 640 -200 0 1 {name=l197 sig_type=std_logic lab=src_nb}
C {lab_pin.sym} 620 -230 0 0 {name=l198 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 700 -230 0 0 {name=Rdb6
W=0.35
L=47.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 -260 0 1 {name=l219 sig_type=std_logic lab=src_pb}
C {lab_pin.sym} 700 -200 0 1 {name=l220 sig_type=std_logic lab=src_nb}
C {lab_pin.sym} 680 -230 0 0 {name=l221 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 760 -230 0 0 {name=Rdb7
W=0.35
L=47.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 760 -260 0 1 {name=l222 sig_type=std_logic lab=src_pb}
C {lab_pin.sym} 760 -200 0 1 {name=l223 sig_type=std_logic lab=src_nb}
C {lab_pin.sym} 740 -230 0 0 {name=l224 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 820 -230 0 0 {name=Rdb8
W=0.35
L=47.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 820 -260 0 1 {name=l225 sig_type=std_logic lab=src_pb}
C {lab_pin.sym} 820 -200 0 1 {name=l226 sig_type=std_logic lab=src_nb}
C {lab_pin.sym} 800 -230 0 0 {name=l227 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 880 -230 0 0 {name=Rdb9
W=0.35
L=47.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 880 -260 0 1 {name=l228 sig_type=std_logic lab=src_pb}
C {lab_pin.sym} 880 -200 0 1 {name=l229 sig_type=std_logic lab=src_nb}
C {lab_pin.sym} 860 -230 0 0 {name=l230 sig_type=std_logic lab=vssa}
T {slice B} 0 -880 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -700 0 0 {name=Mfpb
L=3
W=49.2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8}
C {lab_pin.sym} 120 -730 0 1 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 -700 0 0 {name=l54 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 120 -670 0 1 {name=l55 sig_type=std_logic lab=fold_pb}
C {lab_pin.sym} 120 -700 0 1 {name=l56 sig_type=std_logic lab=vdda}
T {fixed part, 4.5 uA x 2.6395, 56 um^2 x 2.6395, larger slows vsp and the wake-up} 60 -658 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -700 0 0 {name=Mspb
L=4.18
W=23
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8_lvt}
C {lab_pin.sym} 420 -730 0 1 {name=l57 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 -700 0 0 {name=l58 sig_type=std_logic lab=vst}
C {lab_pin.sym} 420 -670 0 1 {name=l59 sig_type=std_logic lab=fold_pb}
C {lab_pin.sym} 420 -700 0 1 {name=l60 sig_type=std_logic lab=vdda}
T {steered part, 4.2 uA, 96 um^2, lvt for vst headroom, area held by the vst pole} 360 -658 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -700 0 0 {name=Mfnb
L=3
W=49.2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8}
C {lab_pin.sym} 720 -730 0 1 {name=l61 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 680 -700 0 0 {name=l62 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 720 -670 0 1 {name=l63 sig_type=std_logic lab=fold_nb}
C {lab_pin.sym} 720 -700 0 1 {name=l64 sig_type=std_logic lab=vdda}
T {as Mfpb} 660 -658 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -700 0 0 {name=Msnb
L=4.18
W=23
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8_lvt}
C {lab_pin.sym} 1020 -730 0 1 {name=l65 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 980 -700 0 0 {name=l66 sig_type=std_logic lab=vst}
C {lab_pin.sym} 1020 -670 0 1 {name=l67 sig_type=std_logic lab=fold_nb}
C {lab_pin.sym} 1020 -700 0 1 {name=l68 sig_type=std_logic lab=vdda}
T {as Mspb} 960 -658 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 -380 0 0 {name=Mipb
L=7.79
W=11.38
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8_lvt}
C {lab_pin.sym} 270 -410 0 1 {name=l69 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 230 -380 0 0 {name=l70 sig_type=std_logic lab=inp}
C {lab_pin.sym} 270 -350 0 1 {name=l71 sig_type=std_logic lab=src_pb}
C {lab_pin.sym} 270 -380 0 1 {name=l72 sig_type=std_logic lab=vssa}
T {5 uA x 1.848, gm/Id 8.5, 48 um^2 x 1.848 sets offset and excess phase} 210 -338 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 850 -380 0 0 {name=Minb
L=7.79
W=11.38
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8_lvt}
C {lab_pin.sym} 870 -410 0 1 {name=l73 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 830 -380 0 0 {name=l74 sig_type=std_logic lab=inn}
C {lab_pin.sym} 870 -350 0 1 {name=l75 sig_type=std_logic lab=src_nb}
C {lab_pin.sym} 870 -380 0 1 {name=l76 sig_type=std_logic lab=vssa}
T {as Mipb} 810 -338 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -60 0 0 {name=Mtpb
L=4
W=19.22
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 270 -90 0 1 {name=l153 sig_type=std_logic lab=tail_pbs}
C {lab_pin.sym} 230 -60 0 0 {name=l154 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 270 -30 0 1 {name=l155 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 270 -60 0 1 {name=l156 sig_type=std_logic lab=vssa}
T {5 uA x 1.848, VDSsat 0.12 V, L 4 for mirror accuracy} 210 -18 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 -60 0 0 {name=Mtnb
L=4
W=19.22
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 870 -90 0 1 {name=l157 sig_type=std_logic lab=tail_nbs}
C {lab_pin.sym} 830 -60 0 0 {name=l158 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 870 -30 0 1 {name=l159 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 870 -60 0 1 {name=l160 sig_type=std_logic lab=vssa}
T {as Mtpb} 810 -18 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 300 0 0 {name=Mkpb
L=17.3
W=11.09
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 270 270 0 1 {name=l81 sig_type=std_logic lab=sink_pb}
C {lab_pin.sym} 230 300 0 0 {name=l82 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 270 330 0 1 {name=l83 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 270 300 0 1 {name=l84 sig_type=std_logic lab=vssa}
T {3.7 uA x 1.848, the replica's W with L 17.3, keeps the cascode on over the hd3 swing} 210 342 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 300 0 0 {name=Mknb
L=17.3
W=11.09
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 870 270 0 1 {name=l85 sig_type=std_logic lab=sink_nb}
C {lab_pin.sym} 830 300 0 0 {name=l86 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 870 330 0 1 {name=l87 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 870 300 0 1 {name=l88 sig_type=std_logic lab=vssa}
T {as Mkpb} 810 342 0 0 0.22 0.22 {}
T {cascodes} -150 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -450 0 0 {name=Mcpp
L=1
W=29.57
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8_lvt}
C {lab_pin.sym} 20 -480 0 1 {name=l89 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} -20 -450 0 0 {name=l90 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 -420 0 1 {name=l91 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 -450 0 1 {name=l92 sig_type=std_logic lab=vdda}
T {7.4 uA x 1.848 in the 2 MHz range, lvt for vcp headroom} -40 -408 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -250 0 0 {name=Mcpn
L=1
W=29.57
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8_lvt}
C {lab_pin.sym} 20 -280 0 1 {name=l93 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} -20 -250 0 0 {name=l94 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 -220 0 1 {name=l95 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 -250 0 1 {name=l96 sig_type=std_logic lab=vdda}
T {as Mcpp} -40 -208 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=Mcnp
L=1
W=14.78
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 20 20 0 1 {name=l97 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 50 0 0 {name=l98 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 80 0 1 {name=l99 sig_type=std_logic lab=sink_p}
C {lab_pin.sym} 20 50 0 1 {name=l100 sig_type=std_logic lab=vssa}
T {7.4 uA x 1.848 in the 2 MHz range, gm/Id 18} -40 92 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mcnn
L=1
W=14.78
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 20 170 0 1 {name=l101 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 200 0 0 {name=l102 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 230 0 1 {name=l103 sig_type=std_logic lab=sink_n}
C {lab_pin.sym} 20 200 0 1 {name=l104 sig_type=std_logic lab=vssa}
T {as Mcnp} -40 242 0 0 0.22 0.22 {}
T {slice B switches} 1300 -880 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -700 0 0 {name=Mswfp
L=0.35
W=18.48
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8}
C {lab_pin.sym} 1420 -730 0 1 {name=l125 sig_type=std_logic lab=fold_pb}
C {lab_pin.sym} 1380 -700 0 0 {name=l126 sig_type=std_logic lab=rng_n}
C {lab_pin.sym} 1420 -670 0 1 {name=l127 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 1420 -700 0 1 {name=l128 sig_type=std_logic lab=vdda}
T {8.7 uA x 1.848 at 10 mV drop, L 0.35 for leakage at ff 85 C} 1360 -658 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -700 0 0 {name=Mswfn
L=0.35
W=18.48
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8}
C {lab_pin.sym} 1720 -730 0 1 {name=l129 sig_type=std_logic lab=fold_nb}
C {lab_pin.sym} 1680 -700 0 0 {name=l130 sig_type=std_logic lab=rng_n}
C {lab_pin.sym} 1720 -670 0 1 {name=l131 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 1720 -700 0 1 {name=l132 sig_type=std_logic lab=vdda}
T {as Mswfp} 1660 -658 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -180 0 0 {name=Mswtp
L=0.15
W=1.85
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 1420 -210 0 1 {name=l161 sig_type=std_logic lab=src_pb}
C {lab_pin.sym} 1380 -180 0 0 {name=l162 sig_type=std_logic lab=rng}
C {lab_pin.sym} 1420 -150 0 1 {name=l163 sig_type=std_logic lab=tail_pbs}
C {lab_pin.sym} 1420 -180 0 1 {name=l164 sig_type=std_logic lab=vssa}
T {5 uA x 1.848 at 5 mV drop} 1360 -138 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -180 0 0 {name=Mswtn
L=0.15
W=1.85
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 1720 -210 0 1 {name=l165 sig_type=std_logic lab=src_nb}
C {lab_pin.sym} 1680 -180 0 0 {name=l166 sig_type=std_logic lab=rng}
C {lab_pin.sym} 1720 -150 0 1 {name=l167 sig_type=std_logic lab=tail_nbs}
C {lab_pin.sym} 1720 -180 0 1 {name=l168 sig_type=std_logic lab=vssa}
T {as Mswtp} 1660 -138 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=Mswkp
L=0.15
W=1.85
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 1420 270 0 1 {name=l137 sig_type=std_logic lab=sink_p}
C {lab_pin.sym} 1380 300 0 0 {name=l138 sig_type=std_logic lab=rng}
C {lab_pin.sym} 1420 330 0 1 {name=l139 sig_type=std_logic lab=sink_pb}
C {lab_pin.sym} 1420 300 0 1 {name=l140 sig_type=std_logic lab=vssa}
T {3.7 uA x 1.848 at 4 mV drop} 1360 342 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=Mswkn
L=0.15
W=1.85
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 1720 270 0 1 {name=l141 sig_type=std_logic lab=sink_n}
C {lab_pin.sym} 1680 300 0 0 {name=l142 sig_type=std_logic lab=rng}
C {lab_pin.sym} 1720 330 0 1 {name=l143 sig_type=std_logic lab=sink_nb}
C {lab_pin.sym} 1720 300 0 1 {name=l144 sig_type=std_logic lab=vssa}
T {as Mswkp} 1660 342 0 0 0.22 0.22 {}
T {transcapacitance cancellation} -1300 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1050 640 0 0 {name=Cxna model=cap_mim_m3_1 W=17.19 L=9.3 MF=1 spiceprefix=X}
C {lab_pin.sym} -1050 610 0 1 {name=l199 sig_type=std_logic lab=sink_n}
C {lab_pin.sym} -1050 670 0 1 {name=l200 sig_type=std_logic lab=inn}
T {0.18 pF x 1.848, cancels the drain-charge lag of Mipa, centred over the MIM corners} -1090 692 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -450 640 0 0 {name=Cxpa model=cap_mim_m3_1 W=17.19 L=9.3 MF=1 spiceprefix=X}
C {lab_pin.sym} -450 610 0 1 {name=l201 sig_type=std_logic lab=sink_p}
C {lab_pin.sym} -450 670 0 1 {name=l202 sig_type=std_logic lab=inp}
T {as Cxna} -490 692 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 640 0 0 {name=Cxnb model=cap_mim_m3_1 W=17.19 L=9.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 250 610 0 1 {name=l203 sig_type=std_logic lab=sink_nb}
C {lab_pin.sym} 250 670 0 1 {name=l204 sig_type=std_logic lab=inn}
T {0.18 pF x 1.848, on sink_nb so that it reaches sink_n only with slice B} 210 692 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 640 0 0 {name=Cxpb model=cap_mim_m3_1 W=17.19 L=9.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 850 610 0 1 {name=l205 sig_type=std_logic lab=sink_pb}
C {lab_pin.sym} 850 670 0 1 {name=l206 sig_type=std_logic lab=inp}
T {as Cxnb} 810 692 0 0 0.22 0.22 {}
T {The capacitors join the sink nodes, which carry the pair's current to the same outputs. On the fold nodes they slowed the CMFB loop, and slice B's fold nodes sit at vdda in the 1 MHz range, which coupled supply ripple into the inputs.} -1300 780 0 0 0.3 0.3 {}
T {x 2.6395 = (1.848 x 8.7 - 4.2) / 4.5, the scaled source current less the held steered part} -1240 -638 0 0 0.2 0.2 {}
T {mirrors Msp of bias.sch: at most 4 units, none under 10 um} -1240 -618 0 0 0.2 0.2 {}
T {held at ota's width and 4.2 uA, because steered sources x 1.848 would raise the CMFB loop gain of their node by 1.848. The fixed sources carry the rest of the scaled source current} -940 -638 0 0 0.2 0.2 {}
T {mirrors Md of cmfb.sch: at most 2 units, none under 10.25 um} -940 -618 0 0 0.2 0.2 {}
T {x 2.6395 = (1.848 x 8.7 - 4.2) / 4.5, the scaled source current less the held steered part} -640 -638 0 0 0.2 0.2 {}
T {mirrors Msp of bias.sch: at most 4 units, none under 10 um} -640 -618 0 0 0.2 0.2 {}
T {held at ota's width and 4.2 uA, because steered sources x 1.848 would raise the CMFB loop gain of their node by 1.848. The fixed sources carry the rest of the scaled source current} -340 -638 0 0 0.2 0.2 {}
T {mirrors Md of cmfb.sch: at most 2 units, none under 10.25 um} -340 -618 0 0 0.2 0.2 {}
T {mirrors Mtn of bias.sch: at most 2 units, none under 8 um} -1090 2 0 0 0.2 0.2 {}
T {mirrors Mtn of bias.sch: at most 2 units, none under 8 um} -490 2 0 0 0.2 0.2 {}
T {mirrors Msn of bias.sch: one unit, none under 6 um} -1090 362 0 0 0.2 0.2 {}
T {mirrors Msn of bias.sch: one unit, none under 6 um} -490 362 0 0 0.2 0.2 {}
T {9 stripes for 5 x 1.848 = 9.24 give 1.8 of ota's conductance, -2.6 % against the factor} -940 -168 0 0 0.2 0.2 {}
T {9 stripes for 5 x 1.848 = 9.24 give 1.8 of ota's conductance, -2.6 % against the factor} 360 -168 0 0 0.2 0.2 {}
T {x 2.6395 = (1.848 x 8.7 - 4.2) / 4.5, the scaled source current less the held steered part} 60 -638 0 0 0.2 0.2 {}
T {mirrors Msp of bias.sch: at most 4 units, none under 10 um} 60 -618 0 0 0.2 0.2 {}
T {held at ota's width and 4.2 uA, because steered sources x 1.848 would raise the CMFB loop gain of their node by 1.848. The fixed sources carry the rest of the scaled source current} 360 -638 0 0 0.2 0.2 {}
T {mirrors Md of cmfb.sch: at most 2 units, none under 10.25 um} 360 -618 0 0 0.2 0.2 {}
T {x 2.6395 = (1.848 x 8.7 - 4.2) / 4.5, the scaled source current less the held steered part} 660 -638 0 0 0.2 0.2 {}
T {mirrors Msp of bias.sch: at most 4 units, none under 10 um} 660 -618 0 0 0.2 0.2 {}
T {held at ota's width and 4.2 uA, because steered sources x 1.848 would raise the CMFB loop gain of their node by 1.848. The fixed sources carry the rest of the scaled source current} 960 -638 0 0 0.2 0.2 {}
T {mirrors Md of cmfb.sch: at most 2 units, none under 10.25 um} 960 -618 0 0 0.2 0.2 {}
T {mirrors Mtn of bias.sch: at most 2 units, none under 8 um} 210 2 0 0 0.2 0.2 {}
T {mirrors Mtn of bias.sch: at most 2 units, none under 8 um} 810 2 0 0 0.2 0.2 {}
T {mirrors Msn of bias.sch: one unit, none under 6 um} 210 362 0 0 0.2 0.2 {}
T {mirrors Msn of bias.sch: one unit, none under 6 um} 810 362 0 0 0.2 0.2 {}
