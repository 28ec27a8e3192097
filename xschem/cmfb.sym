v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 100 -70 100 70 {}
L 4 100 70 -100 70 {}
L 4 -100 70 -100 -70 {}
L 4 -120 -40 -100 -40 {}
T {senp} -95 -46 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
T {senn} -95 -26 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
T {vcm} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {vtn} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
T {vst} -95 34 0 0 0.2 0.2 {}
L 4 100 -40 120 -40 {}
T {vdda} 95 -46 0 1 0.2 0.2 {}
L 4 100 -20 120 -20 {}
T {vssa} 95 -26 0 1 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=senp dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=senn dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=vcm dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=vtn dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=vst dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=vdda dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=vssa dir=inout}
T {@symname} -60 -95 0 0 0.3 0.3 {}
T {@name} -60 75 0 0 0.25 0.25 {}
