# gmq transconductor layout

set cell gmq

# Sizes {type W L}, W in total over the units of a device
set pair      {nfet_01v8_lvt 8.715 7.79}
set dda       {nfet_01v8_lvt 3 6}
set sink      {nfet_01v8 8.484 17.3}
set tail      {nfet_01v8 14.705 4}
set dda_tail  {nfet_01v8 16 4}
set ncascode  {nfet_01v8 11.312 1}
set nswitch   {nfet_01v8 1.41 0.15}
set fold      {pfet_01v8 26.37 3}
set steer     {pfet_01v8_lvt 32.52 4.18}
set diode     {pfet_01v8_lvt 41 4.18}
set pcascode  {pfet_01v8_lvt 22.624 1}
set pswitch   {pfet_01v8 14.14 0.35}

# Cross capacitors {W L}, slice A and slice B
set cross_a {13.15 9.3}
set cross_b {13.15 9.3}

# Degeneration stripes {W L}, and stripes a slice
set resistor {0.35 47.5}
set stripes 7

source [file join [file dirname [info script]] gm_table.tcl]

# Rows with the pair and cascode units about as wide as those of gm
# Three units a device keep each pair's two centroids equal in this order. The
# folding sources take two units, because one unit of 26 um leaves its diffusion
# over 15 um from the n-well taps (LU.3).
set rows {
    {{0 {Mkpa Mkpb Mknb Mkna}} {0 {Mswkp Mswkn}}}
    {{1 {Mtpa Mtpb Mtp Mtn Mtn Mtp Mtnb Mtna}} {1 {Mcnp Mcnn Mcnn Mcnp Mcnp Mcnn}} {0 {Mswtp Mswtn}}}
    {{1 {Msp Mrp Mrn Msn Msn Mrn Mrp Msp}}}
    {{1 {Mipa Mina Mipb Minb Mina Minb Mipa Mipb Mipb Minb Mipa Mina}}}
    {{1 {Mfpa Mfpb Mfnb Mfna Mfna Mfnb Mfpb Mfpa}} {0 {Mswfp Mswfn}} {1 {Mspa Mspb Md Msnb Msna Md Md Msna Msnb Md Mspb Mspa}} {1 {Mcpp Mcpn Mcpn Mcpp Mcpp Mcpn}}}
}

# Ports in schematic order
set ports {inp inn outp outn senp senn vcm vtn vsn vcn vcp vsp rng rng_n vdda vssa}

# Tap rings {net {rows}}: the matched pairs, and the n-well row
set rings {{vssa {2 3}} {vdda {4}}}

source [file join [file dirname [info script]] rows.tcl]
