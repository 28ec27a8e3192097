v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1600 -700 0 0 {name=p1 lab=iref}
C {opin.sym} -1600 -660 0 0 {name=p2 lab=vcm}
C {opin.sym} -1600 -620 0 0 {name=p3 lab=vtn}
C {opin.sym} -1600 -580 0 0 {name=p4 lab=vsn}
C {opin.sym} -1600 -540 0 0 {name=p5 lab=vcn}
C {opin.sym} -1600 -500 0 0 {name=p6 lab=vcp}
C {opin.sym} -1600 -460 0 0 {name=p7 lab=vsp}
C {iopin.sym} -1600 -420 0 0 {name=p8 lab=vdda}
C {iopin.sym} -1600 -380 0 0 {name=p9 lab=vssa}
T {bias, every reference branch at 4 uA, vsn at 16 uA} -1300 -950 0 0 0.5 0.5 {}
T {input diode and pull mirrors} -1300 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 200 0 0 {name=Mi
L=4
W=20
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} -1180 170 0 1 {name=l15 sig_type=std_logic lab=iref}
C {lab_pin.sym} -1220 200 0 0 {name=l16 sig_type=std_logic lab=iref}
C {lab_pin.sym} -1180 230 0 1 {name=l17 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -1180 200 0 1 {name=l18 sig_type=std_logic lab=vssa}
T {10 uA at the tail density} -1240 242 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 200 0 0 {name=Mpsp
L=4
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} -780 170 0 1 {name=l19 sig_type=std_logic lab=vsp}
C {lab_pin.sym} -820 200 0 0 {name=l20 sig_type=std_logic lab=iref}
C {lab_pin.sym} -780 230 0 1 {name=l21 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -780 200 0 1 {name=l22 sig_type=std_logic lab=vssa}
T {4 uA, W of 8 or more keeps narrow-width error small} -840 242 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 0 {name=Mpcp
L=4
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} -380 170 0 1 {name=l23 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -420 200 0 0 {name=l24 sig_type=std_logic lab=iref}
C {lab_pin.sym} -380 230 0 1 {name=l25 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -380 200 0 1 {name=l26 sig_type=std_logic lab=vssa}
T {as Mpsp} -440 242 0 0 0.22 0.22 {}
T {vsp} -900 -660 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -500 0 0 {name=Msp
L=2
W=10
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8}
C {lab_pin.sym} -780 -530 0 1 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -820 -500 0 0 {name=l28 sig_type=std_logic lab=vsp}
C {lab_pin.sym} -780 -470 0 1 {name=l29 sig_type=std_logic lab=xsp}
C {lab_pin.sym} -780 -500 0 1 {name=l30 sig_type=std_logic lab=vdda}
T {fixed source replica} -840 -458 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 -300 0 0 {name=Mspc
L=1
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8_lvt}
C {lab_pin.sym} -780 -330 0 1 {name=l31 sig_type=std_logic lab=xsp}
C {lab_pin.sym} -820 -300 0 0 {name=l32 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -780 -270 0 1 {name=l33 sig_type=std_logic lab=vsp}
C {lab_pin.sym} -780 -300 0 1 {name=l34 sig_type=std_logic lab=vdda}
T {puts the replica at the VSD of the sources} -840 -258 0 0 0.22 0.22 {}
T {vcp} -500 -660 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -500 0 0 {name=Mscp
L=2
W=20
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8}
C {lab_pin.sym} -380 -530 0 1 {name=l201 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -420 -500 0 0 {name=l202 sig_type=std_logic lab=vsp}
C {lab_pin.sym} -380 -470 0 1 {name=l203 sig_type=std_logic lab=ycp}
C {lab_pin.sym} -380 -500 0 1 {name=l204 sig_type=std_logic lab=vdda}
T {twice Msp, 8 uA, feeds Mcp and Mfcp} -440 -458 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -300 0 0 {name=Mcp
L=1
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8_lvt}
C {lab_pin.sym} -380 -330 0 1 {name=l38 sig_type=std_logic lab=ycp}
C {lab_pin.sym} -420 -300 0 0 {name=l39 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -380 -270 0 1 {name=l40 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -380 -300 0 1 {name=l41 sig_type=std_logic lab=vdda}
T {cascode replica at the 2 MHz density} -440 -258 0 0 0.22 0.22 {}
T {push mirrors: vtn, vsn, vcn, vcm} -100 -660 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=Mqtn
L=2
W=10
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8}
C {lab_pin.sym} 20 -530 0 1 {name=l42 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 -500 0 0 {name=l43 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 20 -470 0 1 {name=l44 sig_type=std_logic lab=xtn}
C {lab_pin.sym} 20 -500 0 1 {name=l45 sig_type=std_logic lab=vdda}
T {as Msp} -40 -458 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=Mqtnc
L=1
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8_lvt}
C {lab_pin.sym} 20 -330 0 1 {name=l46 sig_type=std_logic lab=xtn}
C {lab_pin.sym} -20 -300 0 0 {name=l47 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 -270 0 1 {name=l48 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 20 -300 0 1 {name=l49 sig_type=std_logic lab=vdda}
T {as Mspc} -40 -258 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=Mqsn
L=2
W=40
nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8}
C {lab_pin.sym} 420 -530 0 1 {name=l50 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 -500 0 0 {name=l51 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 420 -470 0 1 {name=l52 sig_type=std_logic lab=xsn}
C {lab_pin.sym} 420 -500 0 1 {name=l53 sig_type=std_logic lab=vdda}
T {16 uA, four times Msp, so vsn settles fast under 10 pF of sink gates} 360 -458 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=Mqsnc
L=1
W=32
nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8_lvt}
C {lab_pin.sym} 420 -330 0 1 {name=l54 sig_type=std_logic lab=xsn}
C {lab_pin.sym} 380 -300 0 0 {name=l55 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 420 -270 0 1 {name=l56 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 420 -300 0 1 {name=l57 sig_type=std_logic lab=vdda}
T {as Mspc, four times wider} 360 -258 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -500 0 0 {name=Mqcn
L=2
W=10
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8}
C {lab_pin.sym} 820 -530 0 1 {name=l58 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 780 -500 0 0 {name=l59 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 820 -470 0 1 {name=l60 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 820 -500 0 1 {name=l61 sig_type=std_logic lab=vdda}
T {no cascode, vcn is too high for one at 1.98 V} 760 -458 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=Mqcm
L=2
W=10
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8}
C {lab_pin.sym} 1220 -530 0 1 {name=l62 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 -500 0 0 {name=l63 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 1220 -470 0 1 {name=l64 sig_type=std_logic lab=xcm}
C {lab_pin.sym} 1220 -500 0 1 {name=l65 sig_type=std_logic lab=vdda}
T {as Msp} 1160 -458 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=Mqcmc
L=1
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8_lvt}
C {lab_pin.sym} 1220 -330 0 1 {name=l66 sig_type=std_logic lab=xcm}
C {lab_pin.sym} 1180 -300 0 0 {name=l67 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1220 -270 0 1 {name=l68 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1220 -300 0 1 {name=l69 sig_type=std_logic lab=vdda}
T {as Mspc} 1160 -258 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mtn
L=4
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 20 170 0 1 {name=l70 sig_type=std_logic lab=vtn}
C {lab_pin.sym} -20 200 0 0 {name=l71 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 20 230 0 1 {name=l72 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 200 0 1 {name=l73 sig_type=std_logic lab=vssa}
T {tail replica} -40 242 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Msnc
L=1
W=16
nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 420 -30 0 1 {name=l74 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 380 0 0 0 {name=l75 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 420 30 0 1 {name=l76 sig_type=std_logic lab=ysn}
C {lab_pin.sym} 420 0 0 1 {name=l77 sig_type=std_logic lab=vssa}
T {puts the sink replica at the sink VDS, 16 uA} 360 42 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=Msn
L=16
W=24
nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 420 170 0 1 {name=l78 sig_type=std_logic lab=ysn}
C {lab_pin.sym} 380 200 0 0 {name=l79 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 420 230 0 1 {name=l80 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 420 200 0 1 {name=l81 sig_type=std_logic lab=vssa}
T {four sink replicas wide, 16 uA} 360 242 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mcn
L=1
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 820 -30 0 1 {name=l82 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 780 0 0 0 {name=l83 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 820 30 0 1 {name=l84 sig_type=std_logic lab=ycn}
C {lab_pin.sym} 820 0 0 1 {name=l85 sig_type=std_logic lab=vssa}
T {cascode replica at the 2 MHz density} 760 42 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} 800 250 0 0 {name=Rcn
W=0.35
L=108
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 220 0 1 {name=l86 sig_type=std_logic lab=ycn}
C {lab_pin.sym} 800 280 0 1 {name=l87 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 780 250 0 0 {name=l88 sig_type=std_logic lab=vssa}
T {0.43 V, VDS of the sinks} 820 292 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=Mcm
L=6
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8_lvt}
C {lab_pin.sym} 1220 -30 0 1 {name=l89 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1180 0 0 0 {name=l90 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1220 30 0 1 {name=l91 sig_type=std_logic lab=ycm}
C {lab_pin.sym} 1220 0 0 1 {name=l92 sig_type=std_logic lab=vssa}
T {input device replica with the same body effect} 1160 42 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=Mtcm
L=4
W=16
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 1220 220 0 1 {name=l205 sig_type=std_logic lab=ycm}
C {lab_pin.sym} 1180 250 0 0 {name=l206 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 1220 280 0 1 {name=l207 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 250 0 1 {name=l208 sig_type=std_logic lab=vssa}
T {tail replica at 8 uA, sinks Mcm and Mfcm} 1160 292 0 0 0.22 0.22 {}
T {vcm drop} 1500 -660 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -500 0 0 {name=Mqg
L=2
W=10
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8}
C {lab_pin.sym} 1620 -530 0 1 {name=l209 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1580 -500 0 0 {name=l210 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 1620 -470 0 1 {name=l211 sig_type=std_logic lab=xgcm}
C {lab_pin.sym} 1620 -500 0 1 {name=l212 sig_type=std_logic lab=vdda}
T {as Msp} 1560 -458 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -300 0 0 {name=Mqgc
L=1
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8_lvt}
C {lab_pin.sym} 1620 -330 0 1 {name=l213 sig_type=std_logic lab=xgcm}
C {lab_pin.sym} 1580 -300 0 0 {name=l214 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1620 -270 0 1 {name=l215 sig_type=std_logic lab=gcm}
C {lab_pin.sym} 1620 -300 0 1 {name=l216 sig_type=std_logic lab=vdda}
T {as Mspc} 1560 -258 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=Mgcm
L=5
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 1620 170 0 1 {name=l217 sig_type=std_logic lab=gcm}
C {lab_pin.sym} 1580 200 0 0 {name=l218 sig_type=std_logic lab=gcm}
C {lab_pin.sym} 1620 230 0 1 {name=l219 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1620 200 0 1 {name=l220 sig_type=std_logic lab=vssa}
T {W/L a fifth of Mtn's at the same 4 uA, for about one tail overdrive of drop} 1560 242 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=Mfcm
L=4
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8_lvt}
C {lab_pin.sym} 2020 -30 0 1 {name=l221 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1980 0 0 0 {name=l222 sig_type=std_logic lab=gcm}
C {lab_pin.sym} 2020 30 0 1 {name=l223 sig_type=std_logic lab=ycm}
C {lab_pin.sym} 2020 0 0 1 {name=l224 sig_type=std_logic lab=vssa}
T {lvt, 4 uA, its threshold step under Mgcm adds about 0.1 V of tail margin} 1960 42 0 0 0.22 0.22 {}
T {vcp drop} 2300 -660 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -500 0 0 {name=Mgcp
L=4.5
W=2.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8_lvt}
C {lab_pin.sym} 2420 -530 0 1 {name=l225 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2380 -500 0 0 {name=l226 sig_type=std_logic lab=gcp}
C {lab_pin.sym} 2420 -470 0 1 {name=l227 sig_type=std_logic lab=gcp}
C {lab_pin.sym} 2420 -500 0 1 {name=l228 sig_type=std_logic lab=vdda}
T {W/L a ninth of Mfcp's, so the sources keep about 0.1 V over saturation} 2360 -458 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -300 0 0 {name=Mfcp
L=2
W=10
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8_lvt}
C {lab_pin.sym} 2420 -330 0 1 {name=l229 sig_type=std_logic lab=ycp}
C {lab_pin.sym} 2380 -300 0 0 {name=l230 sig_type=std_logic lab=gcp}
C {lab_pin.sym} 2420 -270 0 1 {name=l231 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2420 -300 0 1 {name=l232 sig_type=std_logic lab=vdda}
T {W/L of Msp, 4 uA} 2360 -258 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=Mpgcp
L=4
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 2420 170 0 1 {name=l233 sig_type=std_logic lab=gcp}
C {lab_pin.sym} 2380 200 0 0 {name=l234 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2420 230 0 1 {name=l235 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2420 200 0 1 {name=l236 sig_type=std_logic lab=vssa}
T {4 uA, as Mpsp} 2360 242 0 0 0.22 0.22 {}
