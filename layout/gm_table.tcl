# gm and gmq devices and rows

# Devices {size drain gate source}, the sizes from the cell's own table
array set device {
    Mipa  {pair fold_n inp tail_a}
    Mina  {pair fold_p inn tail_a}
    Mipb  {pair fold_n inp tail_b}
    Minb  {pair fold_p inn tail_b}
    Mta   {tail tail_a vtn vssa}
    Mtb   {tail tail_bs vtn vssa}
    Mkpa  {sink sink_p vsn vssa}
    Mkna  {sink sink_n vsn vssa}
    Mkpb  {sink sink_pb vsn vssa}
    Mknb  {sink sink_nb vsn vssa}
    Mcnp  {ncascode outp vcn sink_p}
    Mcnn  {ncascode outn vcn sink_n}
    Mswt  {nswitch tail_b rng tail_bs}
    Mswkp {nswitch sink_p rng sink_pb}
    Mswkn {nswitch sink_n rng sink_nb}
    Mfpa  {fold fold_p vsp vdda}
    Mfna  {fold fold_n vsp vdda}
    Mfpb  {fold fold_pb vsp vdda}
    Mfnb  {fold fold_nb vsp vdda}
    Mspa  {steer fold_p vst vdda}
    Msna  {steer fold_n vst vdda}
    Mspb  {steer fold_pb vst vdda}
    Msnb  {steer fold_nb vst vdda}
    Mcpp  {pcascode outp vcp fold_p}
    Mcpn  {pcascode outn vcp fold_n}
    Mswfp {pswitch fold_p rng_n fold_pb}
    Mswfn {pswitch fold_n rng_n fold_nb}
    Md    {diode vst vst vdda}
    Msp   {dda vdda senp tail_p}
    Mrp   {dda vst vcm tail_p}
    Msn   {dda vdda senn tail_n}
    Mrn   {dda vst vcm tail_n}
    Mtp   {dda_tail tail_p vtn vssa}
    Mtn   {dda_tail tail_n vtn vssa}
}

# Rows from the bottom, each group {dummies order}
# A device's unit width is its W over the number of times the row names it.
# Keep tail and source units at least as wide as the bias device or diode unit
# that they mirror, because a narrower unit carries less current per um.
set rows {
    {{0 {Mkpa Mkpb Mknb Mkna}} {0 {Mswkp Mswkn}}}
    {{1 {Mta Mtb Mtp Mtn Mtn Mtp Mtb Mta}} {1 {Mcnp Mcnn Mcnn Mcnp}} {0 {Mswt}}}
    {{1 {Msp Mrp Mrn Msn Msn Mrn Mrp Msp}}}
    {{1 {Mipa Mina Mipb Minb Minb Mipb Mina Mipa}}}
    {{1 {Mfpa Mfpb Mfnb Mfna}} {0 {Mswfp Mswfn}} {1 {Mspa Mspb Md Msnb Msna Md Md Msna Msnb Md Mspb Mspa}} {1 {Mcpp Mcpn Mcpn Mcpp}}}
}
