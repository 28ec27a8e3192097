* Bench reference current

* PTAT current on the bench's own supply, mirrored into the IP by a PMOS pair.
* out carries 10 uA at 27 C.
.subckt bench_iref out
vref vref 0 1.8
bptat dref 0 i = 10u*(temper+273.15)/300.15
xdiode dref dref vref vref sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout out dref vref vref sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends bench_iref
