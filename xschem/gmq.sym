v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -170 100 -170 {}
L 4 100 -170 100 170 {}
L 4 100 170 -100 170 {}
L 4 -100 170 -100 -170 {}
L 4 -120 -140 -100 -140 {}
T {inp} -95 -146 0 0 0.2 0.2 {}
L 4 -120 -120 -100 -120 {}
T {inn} -95 -126 0 0 0.2 0.2 {}
L 4 -120 -100 -100 -100 {}
T {senp} -95 -106 0 0 0.2 0.2 {}
L 4 -120 -80 -100 -80 {}
T {senn} -95 -86 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
T {vcm} -95 -66 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
T {vtn} -95 -46 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
T {vtn_b} -95 -26 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
T {vsn} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {vsn_b} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
T {vcn} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
T {vcp} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
T {vsp} -95 74 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
T {vsp_b} -95 94 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
T {rng} -95 114 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
T {rng_n} -95 134 0 0 0.2 0.2 {}
L 4 100 -140 120 -140 {}
T {outp} 95 -146 0 1 0.2 0.2 {}
L 4 100 -120 120 -120 {}
T {outn} 95 -126 0 1 0.2 0.2 {}
L 4 100 -100 120 -100 {}
T {vdda} 95 -106 0 1 0.2 0.2 {}
L 4 100 -80 120 -80 {}
T {vssa} 95 -86 0 1 0.2 0.2 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=inp dir=in}
B 5 -122.5 -122.5 -117.5 -117.5 {name=inn dir=in}
B 5 117.5 -142.5 122.5 -137.5 {name=outp dir=out}
B 5 117.5 -122.5 122.5 -117.5 {name=outn dir=out}
B 5 -122.5 -102.5 -117.5 -97.5 {name=senp dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=senn dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vcm dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vtn dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vtn_b dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=vsn dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=vsn_b dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=vcn dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=vcp dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=vsp dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=vsp_b dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=rng dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=rng_n dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=vdda dir=inout}
B 5 117.5 -82.5 122.5 -77.5 {name=vssa dir=inout}
T {@symname} -60 -195 0 0 0.3 0.3 {}
T {@name} -60 175 0 0 0.25 0.25 {}
