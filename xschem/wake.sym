v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -142.5 -112.5 -137.5 -107.5 {name=pd dir=in}
L 4 -140 -110 -120 -110 {}
T {pd} -115 -116 0 0 0.2 0.2 {}
B 5 -142.5 -92.5 -137.5 -87.5 {name=pre dir=in}
L 4 -140 -90 -120 -90 {}
T {pre} -115 -96 0 0 0.2 0.2 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=rng dir=in}
L 4 -140 -70 -120 -70 {}
T {rng} -115 -76 0 0 0.2 0.2 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=rng_n dir=out}
L 4 -140 -50 -120 -50 {}
T {rng_n} -115 -56 0 0 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=irefin dir=inout}
L 4 -140 -30 -120 -30 {}
T {irefin} -115 -36 0 0 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=iref dir=inout}
L 4 -140 -10 -120 -10 {}
T {iref} -115 -16 0 0 0.2 0.2 {}
B 5 137.5 -112.5 142.5 -107.5 {name=vcm dir=inout}
L 4 120 -110 140 -110 {}
T {vcm} 115 -116 0 1 0.2 0.2 {}
B 5 137.5 -92.5 142.5 -87.5 {name=vtn dir=inout}
L 4 120 -90 140 -90 {}
T {vtn} 115 -96 0 1 0.2 0.2 {}
B 5 137.5 -72.5 142.5 -67.5 {name=vsn dir=inout}
L 4 120 -70 140 -70 {}
T {vsn} 115 -76 0 1 0.2 0.2 {}
B 5 137.5 -52.5 142.5 -47.5 {name=vcn dir=inout}
L 4 120 -50 140 -50 {}
T {vcn} 115 -56 0 1 0.2 0.2 {}
B 5 137.5 -32.5 142.5 -27.5 {name=vcp dir=inout}
L 4 120 -30 140 -30 {}
T {vcp} 115 -36 0 1 0.2 0.2 {}
B 5 137.5 -12.5 142.5 -7.5 {name=vsp dir=inout}
L 4 120 -10 140 -10 {}
T {vsp} 115 -16 0 1 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=nap dir=inout}
L 4 120 10 140 10 {}
T {nap} 115 4 0 1 0.2 0.2 {}
B 5 137.5 27.5 142.5 32.5 {name=nan dir=inout}
L 4 120 30 140 30 {}
T {nan} 115 24 0 1 0.2 0.2 {}
B 5 137.5 47.5 142.5 52.5 {name=nbp dir=inout}
L 4 120 50 140 50 {}
T {nbp} 115 44 0 1 0.2 0.2 {}
B 5 137.5 67.5 142.5 72.5 {name=nbn dir=inout}
L 4 120 70 140 70 {}
T {nbn} 115 64 0 1 0.2 0.2 {}
B 5 -142.5 47.5 -137.5 52.5 {name=vdda dir=inout}
L 4 -140 50 -120 50 {}
T {vdda} -115 44 0 0 0.2 0.2 {}
B 5 -142.5 67.5 -137.5 72.5 {name=vssa dir=inout}
L 4 -140 70 -120 70 {}
T {vssa} -115 64 0 0 0.2 0.2 {}
L 4 -120 -130 120 -130 {}
L 4 120 -130 120 90 {}
L 4 120 90 -120 90 {}
L 4 -120 90 -120 -130 {}
T {@symname} -30 -160 0 0 0.3 0.3 {}
T {@name} -30 100 0 0 0.2 0.2 {}
