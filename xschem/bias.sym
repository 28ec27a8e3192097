v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -130 100 -130 {}
L 4 100 -130 100 130 {}
L 4 100 130 -100 130 {}
L 4 -100 130 -100 -130 {}
L 4 -120 -100 -100 -100 {}
T {iref} -95 -106 0 0 0.2 0.2 {}
L 4 -120 -80 -100 -80 {}
T {rng} -95 -86 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
T {rng_n} -95 -66 0 0 0.2 0.2 {}
L 4 100 -100 120 -100 {}
T {vcm} 95 -106 0 1 0.2 0.2 {}
L 4 100 -80 120 -80 {}
T {vtn} 95 -86 0 1 0.2 0.2 {}
L 4 100 -60 120 -60 {}
T {vtn_b} 95 -66 0 1 0.2 0.2 {}
L 4 100 -40 120 -40 {}
T {vsn} 95 -46 0 1 0.2 0.2 {}
L 4 100 -20 120 -20 {}
T {vsn_b} 95 -26 0 1 0.2 0.2 {}
L 4 100 0 120 0 {}
T {vcn} 95 -6 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
T {vcp} 95 14 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
T {vsp} 95 34 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
T {vsp_b} 95 54 0 1 0.2 0.2 {}
L 4 100 80 120 80 {}
T {vdda} 95 74 0 1 0.2 0.2 {}
L 4 100 100 120 100 {}
T {vssa} 95 94 0 1 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=iref dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=vcm dir=out}
B 5 117.5 -82.5 122.5 -77.5 {name=vtn dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=vtn_b dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=vsn dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=vsn_b dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=vcn dir=out}
B 5 117.5 17.5 122.5 22.5 {name=vcp dir=out}
B 5 117.5 37.5 122.5 42.5 {name=vsp dir=out}
B 5 117.5 57.5 122.5 62.5 {name=vsp_b dir=out}
B 5 -122.5 -82.5 -117.5 -77.5 {name=rng dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=rng_n dir=in}
B 5 117.5 77.5 122.5 82.5 {name=vdda dir=inout}
B 5 117.5 97.5 122.5 102.5 {name=vssa dir=inout}
T {@symname} -60 -155 0 0 0.3 0.3 {}
T {@name} -60 135 0 0 0.25 0.25 {}
