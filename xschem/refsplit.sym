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
L 4 100 -140 100 -20 {}
L 4 100 -20 -100 -20 {}
L 4 -100 -20 -100 -140 {}
L 4 -120 -110 -100 -110 {}
T {iref} -95 -116 0 0 0.2 0.2 {}
L 4 -120 -90 -100 -90 {}
T {pd} -95 -96 0 0 0.2 0.2 {}
L 4 100 -110 120 -110 {}
T {iref1} 95 -116 0 1 0.2 0.2 {}
L 4 100 -90 120 -90 {}
T {iref2} 95 -96 0 1 0.2 0.2 {}
L 4 100 -70 120 -70 {}
T {vdda} 95 -76 0 1 0.2 0.2 {}
L 4 100 -50 120 -50 {}
T {vssa} 95 -56 0 1 0.2 0.2 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=iref dir=in}
B 5 117.5 -112.5 122.5 -107.5 {name=iref1 dir=out}
B 5 117.5 -92.5 122.5 -87.5 {name=iref2 dir=out}
B 5 -122.5 -92.5 -117.5 -87.5 {name=pd dir=in}
B 5 117.5 -72.5 122.5 -67.5 {name=vdda dir=inout}
B 5 117.5 -52.5 122.5 -47.5 {name=vssa dir=inout}
T {@symname} -60 -165 0 0 0.3 0.3 {}
T {@name} -60 -15 0 0 0.25 0.25 {}
