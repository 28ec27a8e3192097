v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1400 -700 0 0 {name=p1 lab=iref}
C {opin.sym} -1400 -660 0 0 {name=p2 lab=iref1}
C {opin.sym} -1400 -620 0 0 {name=p3 lab=iref2}
C {ipin.sym} -1400 -580 0 0 {name=p4 lab=pd}
C {iopin.sym} -1400 -540 0 0 {name=p5 lab=vdda}
C {iopin.sym} -1400 -500 0 0 {name=p6 lab=vssa}
T {reference splitter} -1200 -1000 0 0 0.5 0.5 {}
T {power-down control} -1100 -880 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -700 0 0 {name=Minvp
L=1
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8}
C {lab_pin.sym} -980 -730 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -1020 -700 0 0 {name=l2 sig_type=std_logic lab=pd}
C {lab_pin.sym} -980 -670 0 1 {name=l3 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} -980 -700 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {L 1 for ff leakage} -1040 -658 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -550 0 0 {name=Minvn
L=0.5
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} -980 -580 0 1 {name=l5 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} -1020 -550 0 0 {name=l6 sig_type=std_logic lab=pd}
C {lab_pin.sym} -980 -520 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -980 -550 0 1 {name=l8 sig_type=std_logic lab=vssa}
T {L 0.5 for ff leakage} -1040 -508 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 -300 0 0 {name=Mpn
L=0.5
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8_lvt}
C {lab_pin.sym} -980 -330 0 1 {name=l9 sig_type=std_logic lab=iref}
C {lab_pin.sym} -1020 -300 0 0 {name=l10 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} -980 -270 0 1 {name=l11 sig_type=std_logic lab=ref}
C {lab_pin.sym} -980 -300 0 1 {name=l12 sig_type=std_logic lab=vssa}
T {as the wake cell's input switch, lvt} -1040 -258 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -150 0 0 {name=Mpp
L=0.5
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8}
C {lab_pin.sym} -980 -180 0 1 {name=l13 sig_type=std_logic lab=iref}
C {lab_pin.sym} -1020 -150 0 0 {name=l14 sig_type=std_logic lab=pd}
C {lab_pin.sym} -980 -120 0 1 {name=l15 sig_type=std_logic lab=ref}
C {lab_pin.sym} -980 -150 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {L 0.5 for ff leakage} -1040 -108 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 0 0 0 {name=Mclamp_n
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} -980 -30 0 1 {name=l17 sig_type=std_logic lab=ref}
C {lab_pin.sym} -1020 0 0 0 {name=l18 sig_type=std_logic lab=pd}
C {lab_pin.sym} -980 30 0 1 {name=l19 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -980 0 0 1 {name=l20 sig_type=std_logic lab=vssa}
T {minimum, holds the mirror gates off} -1040 42 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 150 0 0 {name=Mclamp_p
L=0.5
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8}
C {lab_pin.sym} -980 120 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -1020 150 0 0 {name=l22 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} -980 180 0 1 {name=l23 sig_type=std_logic lab=pg}
C {lab_pin.sym} -980 150 0 1 {name=l24 sig_type=std_logic lab=vdda}
T {0.42/0.5, a 0.15 PMOS leaks at ff 85 C} -1040 192 0 0 0.22 0.22 {}
T {input mirror} -600 -880 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -150 0 0 {name=Mi
L=8
W=10
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} -480 -180 0 1 {name=l25 sig_type=std_logic lab=ni}
C {lab_pin.sym} -520 -150 0 0 {name=l26 sig_type=std_logic lab=ref}
C {lab_pin.sym} -480 -120 0 1 {name=l27 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -480 -150 0 1 {name=l28 sig_type=std_logic lab=vssa}
T {10 uA, L 8 for matching, W 10 clear of the narrow-width effect} -540 -108 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -300 0 0 {name=Mit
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
C {lab_pin.sym} -480 -330 0 1 {name=l29 sig_type=std_logic lab=ref}
C {lab_pin.sym} -520 -300 0 0 {name=l30 sig_type=std_logic lab=ref}
C {lab_pin.sym} -480 -270 0 1 {name=l31 sig_type=std_logic lab=ni}
C {lab_pin.sym} -480 -300 0 1 {name=l32 sig_type=std_logic lab=vssa}
T {W/L 4 times Mi's, holds Mi and Mc at one VDS} -540 -258 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -150 0 0 {name=Mc
L=8
W=10
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} -180 -180 0 1 {name=l33 sig_type=std_logic lab=nc}
C {lab_pin.sym} -220 -150 0 0 {name=l34 sig_type=std_logic lab=ref}
C {lab_pin.sym} -180 -120 0 1 {name=l35 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -180 -150 0 1 {name=l36 sig_type=std_logic lab=vssa}
T {as Mi} -240 -108 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -300 0 0 {name=Mct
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
C {lab_pin.sym} -180 -330 0 1 {name=l37 sig_type=std_logic lab=pc}
C {lab_pin.sym} -220 -300 0 0 {name=l38 sig_type=std_logic lab=ref}
C {lab_pin.sym} -180 -270 0 1 {name=l39 sig_type=std_logic lab=nc}
C {lab_pin.sym} -180 -300 0 1 {name=l40 sig_type=std_logic lab=vssa}
T {as Mit} -240 -258 0 0 0.22 0.22 {}
T {output mirror} 200 -880 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -700 0 0 {name=Mp0
L=8
W=40
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8_lvt}
C {lab_pin.sym} 320 -730 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 -700 0 0 {name=l42 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 -670 0 1 {name=l43 sig_type=std_logic lab=x0}
C {lab_pin.sym} 320 -700 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {10 uA, lvt holds pg at 0.73 V at ss -40 C for Mct, 320 um^2 for matching} 260 -658 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -550 0 0 {name=Mp0c
L=1
W=80
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8_lvt}
C {lab_pin.sym} 320 -580 0 1 {name=l45 sig_type=std_logic lab=x0}
C {lab_pin.sym} 280 -550 0 0 {name=l46 sig_type=std_logic lab=pc}
C {lab_pin.sym} 320 -520 0 1 {name=l47 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 -550 0 1 {name=l48 sig_type=std_logic lab=vdda}
T {cascode, wide for a small VSG} 260 -508 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} 320 -380 0 0 {name=Rc
W=1.41
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 -410 0 1 {name=l49 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 -350 0 1 {name=l50 sig_type=std_logic lab=pc}
C {lab_pin.sym} 300 -380 0 0 {name=l51 sig_type=std_logic lab=vssa}
T {0.23 V at 10 uA for the cascodes, 7 uA/um} 340 -338 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -700 0 0 {name=Mp1
L=8
W=40
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8_lvt}
C {lab_pin.sym} 620 -730 0 1 {name=l52 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 -700 0 0 {name=l53 sig_type=std_logic lab=pg}
C {lab_pin.sym} 620 -670 0 1 {name=l54 sig_type=std_logic lab=x1}
C {lab_pin.sym} 620 -700 0 1 {name=l55 sig_type=std_logic lab=vdda}
T {as Mp0} 560 -658 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -550 0 0 {name=Mp1c
L=1
W=80
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8_lvt}
C {lab_pin.sym} 620 -580 0 1 {name=l56 sig_type=std_logic lab=x1}
C {lab_pin.sym} 580 -550 0 0 {name=l57 sig_type=std_logic lab=pc}
C {lab_pin.sym} 620 -520 0 1 {name=l58 sig_type=std_logic lab=o1}
C {lab_pin.sym} 620 -550 0 1 {name=l59 sig_type=std_logic lab=vdda}
T {as Mp0c} 560 -508 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=Ms1
L=0.5
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8}
C {lab_pin.sym} 620 -430 0 1 {name=l60 sig_type=std_logic lab=o1}
C {lab_pin.sym} 580 -400 0 0 {name=l61 sig_type=std_logic lab=pd}
C {lab_pin.sym} 620 -370 0 1 {name=l62 sig_type=std_logic lab=iref1}
C {lab_pin.sym} 620 -400 0 1 {name=l63 sig_type=std_logic lab=vdda}
T {off in power-down, regular VT for leakage} 560 -358 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -700 0 0 {name=Mp2
L=8
W=40
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8_lvt}
C {lab_pin.sym} 920 -730 0 1 {name=l64 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 880 -700 0 0 {name=l65 sig_type=std_logic lab=pg}
C {lab_pin.sym} 920 -670 0 1 {name=l66 sig_type=std_logic lab=x2}
C {lab_pin.sym} 920 -700 0 1 {name=l67 sig_type=std_logic lab=vdda}
T {as Mp0} 860 -658 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -550 0 0 {name=Mp2c
L=1
W=80
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8_lvt}
C {lab_pin.sym} 920 -580 0 1 {name=l68 sig_type=std_logic lab=x2}
C {lab_pin.sym} 880 -550 0 0 {name=l69 sig_type=std_logic lab=pc}
C {lab_pin.sym} 920 -520 0 1 {name=l70 sig_type=std_logic lab=o2}
C {lab_pin.sym} 920 -550 0 1 {name=l71 sig_type=std_logic lab=vdda}
T {as Mp0c} 860 -508 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=Ms2
L=0.5
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8}
C {lab_pin.sym} 920 -430 0 1 {name=l72 sig_type=std_logic lab=o2}
C {lab_pin.sym} 880 -400 0 0 {name=l73 sig_type=std_logic lab=pd}
C {lab_pin.sym} 920 -370 0 1 {name=l74 sig_type=std_logic lab=iref2}
C {lab_pin.sym} 920 -400 0 1 {name=l75 sig_type=std_logic lab=vdda}
T {as Ms1} 860 -358 0 0 0.22 0.22 {}
T {The input is sunk by Mi and copied by Mc into the PMOS mirror, whose cascodes take their gate from the drop} -1100 300 0 0 0.25 0.25 {}
T {across Rc, so each copy runs at the VSD of Mp0 whatever its pin voltage. The self-cascode Mit and Mct holds} -1100 325 0 0 0.25 0.25 {}
T {Mi and Mc at one VDS while pc moves from 0.53 V at ss -40 C to 1.07 V at ff 85 C. The gate area on pg sets} -1100 350 0 0 0.25 0.25 {}
T {the wake-up, about 0.6 us from pd falling until both copies are within 2 %.} -1100 375 0 0 0.25 0.25 {}
