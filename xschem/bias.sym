v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -140 {}
L 4 -120 -110 -100 -110 {}
T {iref} -95 -116 0 0 0.2 0.2 {}
L 4 100 -110 120 -110 {}
T {vcm} 95 -116 0 1 0.2 0.2 {}
L 4 100 -90 120 -90 {}
T {vtn} 95 -96 0 1 0.2 0.2 {}
L 4 100 -70 120 -70 {}
T {vsn} 95 -76 0 1 0.2 0.2 {}
L 4 100 -50 120 -50 {}
T {vcn} 95 -56 0 1 0.2 0.2 {}
L 4 100 -30 120 -30 {}
T {vcp} 95 -36 0 1 0.2 0.2 {}
L 4 100 -10 120 -10 {}
T {vsp} 95 -16 0 1 0.2 0.2 {}
L 4 100 10 120 10 {}
T {vdda} 95 4 0 1 0.2 0.2 {}
L 4 100 30 120 30 {}
T {vssa} 95 24 0 1 0.2 0.2 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=iref dir=in}
B 5 117.5 -112.5 122.5 -107.5 {name=vcm dir=out}
B 5 117.5 -92.5 122.5 -87.5 {name=vtn dir=out}
B 5 117.5 -72.5 122.5 -67.5 {name=vsn dir=out}
B 5 117.5 -52.5 122.5 -47.5 {name=vcn dir=out}
B 5 117.5 -32.5 122.5 -27.5 {name=vcp dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=vsp dir=out}
B 5 117.5 7.5 122.5 12.5 {name=vdda dir=inout}
B 5 117.5 27.5 122.5 32.5 {name=vssa dir=inout}
T {@symname} -60 -165 0 0 0.3 0.3 {}
T {@name} -60 65 0 0 0.25 0.25 {}
