# gmq1307 transconductor layout

set cell gmq1307

# Sizes {type W L}, W in total over the units of a device
set pair      {nfet_01v8_lvt 4.71 7.79}
set dda       {nfet_01v8_lvt 3 6}
set sink      {nfet_01v8 6 17.3}
set tail      {nfet_01v8 8 4}
set dda_tail  {nfet_01v8 16 4}
set ncascode  {nfet_01v8 8 1}
set nswitch   {nfet_01v8 0.77 0.15}
set sswitch   {nfet_01v8 1 0.15}
set fold      {pfet_01v8 16.13 3}
set steer     {pfet_01v8_lvt 19.895 4.18}
set diode     {pfet_01v8_lvt 41 4.18}
set pcascode  {pfet_01v8_lvt 16 1}
set pswitch   {pfet_01v8 8.65 0.35}

# Cross capacitors {W L}, slice A and slice B
set cross_a {7.11 9.3}
set cross_b {7.11 9.3}

# Degeneration stripes {W L}, and stripes a slice
set resistor {0.35 49.675}
set stripes 4

source [file join [file dirname [info script]] gm_table.tcl]

# Sink switches at ota's width, with the held sink branch
set device(Mswkp) {sswitch sink_p rng sink_pb}
set device(Mswkn) {sswitch sink_n rng sink_nb}

# Rows with every unit as wide as gm's or the nearest that the matching allows
# The steered sources take one unit each, because two units of 9.95 um would be
# narrower than the 10.25 um diode unit that they mirror. Slice A's pair sits in
# the middle, next to each other, to keep its gradient error small.
set rows {
    {{0 {Mkpa Mkpb Mknb Mkna}} {0 {Mswkp Mswkn}}}
    {{1 {Mtpa Mtpb Mtp Mtn Mtn Mtp Mtnb Mtna}} {1 {Mcnp Mcnn Mcnn Mcnp}} {0 {Mswtp Mswtn}}}
    {{1 {Msp Mrp Mrn Msn Msn Mrn Mrp Msp}}}
    {{1 {Mipa Mina Mipb Minb Minb Mipb Mina Mipa}}}
    {{1 {Mfpa Mfpb Mfnb Mfna}} {0 {Mswfp Mswfn}} {1 {Md Md Mspb Mspa Msna Msnb Md Md}} {1 {Mcpp Mcpn Mcpn Mcpp}}}
}

# Ports in schematic order
set ports {inp inn outp outn senp senn vcm vtn vsn vcn vcp vsp rng rng_n vdda vssa}

# Tap rings {net {rows}}: the matched pairs, and the n-well row
set rings {{vssa {2 3}} {vdda {4}}}

source [file join [file dirname [info script]] rows.tcl]
