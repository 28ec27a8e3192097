v {xschem version=3.4.5 file_version=1.2
* generated from gmq.sym by scripts/scale_ota.py, never edit
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 4 -120 -110 -100 -110 {}
T {inp} -95 -116 0 0 0.2 0.2 {}
L 4 -120 -90 -100 -90 {}
T {inn} -95 -96 0 0 0.2 0.2 {}
L 4 -120 -70 -100 -70 {}
T {senp} -95 -76 0 0 0.2 0.2 {}
L 4 -120 -50 -100 -50 {}
T {senn} -95 -56 0 0 0.2 0.2 {}
L 4 -120 -30 -100 -30 {}
T {vcm} -95 -36 0 0 0.2 0.2 {}
L 4 -120 -10 -100 -10 {}
T {vtn} -95 -16 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
T {vsn} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
T {vcn} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
T {vcp} -95 44 0 0 0.2 0.2 {}
L 4 -120 70 -100 70 {}
T {vsp} -95 64 0 0 0.2 0.2 {}
L 4 -120 90 -100 90 {}
T {rng} -95 84 0 0 0.2 0.2 {}
L 4 -120 110 -100 110 {}
T {rng_n} -95 104 0 0 0.2 0.2 {}
L 4 100 -110 120 -110 {}
T {outp} 95 -116 0 1 0.2 0.2 {}
L 4 100 -90 120 -90 {}
T {outn} 95 -96 0 1 0.2 0.2 {}
L 4 100 -70 120 -70 {}
T {vdda} 95 -76 0 1 0.2 0.2 {}
L 4 100 -50 120 -50 {}
T {vssa} 95 -56 0 1 0.2 0.2 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=inp dir=in}
B 5 -122.5 -92.5 -117.5 -87.5 {name=inn dir=in}
B 5 117.5 -112.5 122.5 -107.5 {name=outp dir=out}
B 5 117.5 -92.5 122.5 -87.5 {name=outn dir=out}
B 5 -122.5 -72.5 -117.5 -67.5 {name=senp dir=in}
B 5 -122.5 -52.5 -117.5 -47.5 {name=senn dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vcm dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=vtn dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=vsn dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=vcn dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=vcp dir=in}
B 5 -122.5 67.5 -117.5 72.5 {name=vsp dir=in}
B 5 -122.5 87.5 -117.5 92.5 {name=rng dir=in}
B 5 -122.5 107.5 -117.5 112.5 {name=rng_n dir=in}
B 5 117.5 -72.5 122.5 -67.5 {name=vdda dir=inout}
B 5 117.5 -52.5 122.5 -47.5 {name=vssa dir=inout}
T {@symname} -60 -165 0 0 0.3 0.3 {}
T {@name} -60 145 0 0 0.25 0.25 {}
