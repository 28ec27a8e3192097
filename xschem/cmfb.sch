v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -500 0 0 {name=p1 lab=senp}
C {ipin.sym} -900 -460 0 0 {name=p2 lab=senn}
C {ipin.sym} -900 -420 0 0 {name=p3 lab=vcm}
C {ipin.sym} -900 -380 0 0 {name=p4 lab=vtn}
C {opin.sym} -900 -340 0 0 {name=p5 lab=vst}
C {iopin.sym} -900 -300 0 0 {name=p6 lab=vdda}
C {iopin.sym} -900 -260 0 0 {name=p7 lab=vssa}
T {common-mode feedback} -700 -700 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -450 0 0 {name=Md
L=4.18
W=41
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8_lvt}
C {lab_pin.sym} 20 -480 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 -450 0 0 {name=l9 sig_type=std_logic lab=vst}
C {lab_pin.sym} 20 -420 0 1 {name=l10 sig_type=std_logic lab=vst}
C {lab_pin.sym} 20 -450 0 1 {name=l11 sig_type=std_logic lab=vdda}
T {8 uA, W set so that the output common mode sits on vcm} -40 -408 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -200 0 0 {name=Msp
L=6
W=3
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8_lvt}
C {lab_pin.sym} -380 -230 0 1 {name=l12 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -420 -200 0 0 {name=l13 sig_type=std_logic lab=senp}
C {lab_pin.sym} -380 -170 0 1 {name=l14 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} -380 -200 0 1 {name=l15 sig_type=std_logic lab=vssa}
T {4 uA, W 3 keeps the tails 80 mV clear of triode at ss 85 C} -440 -158 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -200 0 0 {name=Mrp
L=6
W=3
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8_lvt}
C {lab_pin.sym} -80 -230 0 1 {name=l16 sig_type=std_logic lab=vst}
C {lab_pin.sym} -120 -200 0 0 {name=l17 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -80 -170 0 1 {name=l18 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} -80 -200 0 1 {name=l19 sig_type=std_logic lab=vssa}
T {as Msp} -140 -158 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} -250 0 0 0 {name=Mtp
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
C {lab_pin.sym} -230 -30 0 1 {name=l20 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} -270 0 0 0 {name=l21 sig_type=std_logic lab=vtn}
C {lab_pin.sym} -230 30 0 1 {name=l22 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -230 0 0 1 {name=l23 sig_type=std_logic lab=vssa}
T {8 uA at the tail density, puts the vst pole well above crossover} -290 42 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=Msn
L=6
W=3
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8_lvt}
C {lab_pin.sym} 320 -230 0 1 {name=l24 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 -200 0 0 {name=l25 sig_type=std_logic lab=senn}
C {lab_pin.sym} 320 -170 0 1 {name=l26 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 320 -200 0 1 {name=l27 sig_type=std_logic lab=vssa}
T {4 uA, W 3 keeps the tails 80 mV clear of triode at ss 85 C} 260 -158 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -200 0 0 {name=Mrn
L=6
W=3
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8_lvt}
C {lab_pin.sym} 620 -230 0 1 {name=l28 sig_type=std_logic lab=vst}
C {lab_pin.sym} 580 -200 0 0 {name=l29 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 -170 0 1 {name=l30 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 620 -200 0 1 {name=l31 sig_type=std_logic lab=vssa}
T {as Msn} 560 -158 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=Mtn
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
C {lab_pin.sym} 470 -30 0 1 {name=l32 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 430 0 0 0 {name=l33 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 470 30 0 1 {name=l34 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 470 0 0 1 {name=l35 sig_type=std_logic lab=vssa}
T {8 uA at the tail density, puts the vst pole well above crossover} 410 42 0 0 0.22 0.22 {}
T {An output common mode above vcm lowers the current in Md, so the steered sources back off.} -700 150 0 0 0.3 0.3 {}
T {Md and the steered sources are lvt. With regular VT vst fell to 0.36 V at ss, -40 C and 1.62 V and Mrp, Mrn} -700 190 0 0 0.3 0.3 {}
T {reached triode, so their drain conductance passed supply ripple to the output common mode.} -700 215 0 0 0.3 0.3 {}
