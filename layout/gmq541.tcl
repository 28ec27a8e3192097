# gmq541 transconductor layout

set cell gmq541

# Sizes {type W L}, W in total over the units of a device
set pair      {nfet_01v8_lvt 11.38 7.79}
set dda       {nfet_01v8_lvt 3 6}
set sink      {nfet_01v8 11.09 17.3}
set tail      {nfet_01v8 19.22 4}
set dda_tail  {nfet_01v8 16 4}
set ncascode  {nfet_01v8 14.78 1}
set nswitch   {nfet_01v8 1.85 0.15}
set fold      {pfet_01v8 49.2 3}
set steer     {pfet_01v8_lvt 23 4.18}
set diode     {pfet_01v8_lvt 41 4.18}
set pcascode  {pfet_01v8_lvt 29.56 1}
set pswitch   {pfet_01v8 18.48 0.35}

# Cross capacitors {W L}, slice A and slice B
set cross_a {17.19 9.3}
set cross_b {17.19 9.3}

# Degeneration stripes {W L}, and stripes a slice
set resistor {0.35 47.5}
set stripes 9

source [file join [file dirname [info script]] gm_table.tcl]

# Rows with every unit as wide as gm's or the nearest that the matching allows
# Four units a device keep the pair and cascode units near gm's, and the sinks take
# one unit each, because two units of 5.545 um would be narrower than the 6 um replica
# unit that they mirror. The folding sources take three units of 16.4 um to keep
# their diffusion within 15 um of the n-well taps (LU.3). Every order names each
# side of a slice at the same centroid.
set rows {
    {{0 {Mkpa Mkpb Mknb Mkna}} {0 {Mswkp Mswkn Mswkn Mswkp}}}
    {{1 {Mtpa Mtpb Mtna Mtnb Mtp Mtn Mtn Mtp Mtnb Mtna Mtpb Mtpa}} {1 {Mcnp Mcnn Mcnn Mcnp Mcnp Mcnn Mcnn Mcnp}} {0 {Mswtp Mswtn Mswtn Mswtp}}}
    {{1 {Msp Mrp Mrn Msn Msn Mrn Mrp Msp}}}
    {{1 {Mipa Mina Mipb Minb Minb Mipb Mina Mipa Mipa Mina Mipb Minb Minb Mipb Mina Mipa}}}
    {{1 {Mfpa Mfna Mfpb Mfnb Mfna Mfnb Mfpa Mfpb Mfpb Mfnb Mfpa Mfna}} {0 {Mswfp Mswfn Mswfn Mswfp}} {1 {Mspa Mspb Md Msnb Msna Md Md Msna Msnb Md Mspb Mspa}} {1 {Mcpp Mcpn Mcpn Mcpp Mcpp Mcpn Mcpn Mcpp}}}
}

# Ports in schematic order
set ports {inp inn outp outn senp senn vcm vtn vsn vcn vcp vsp rng rng_n vdda vssa}

# Tap rings {net {rows}}: the matched pairs, and the n-well row
set rings {{vssa {2 3}} {vdda {4}}}

source [file join [file dirname [info script]] rows.tcl]
