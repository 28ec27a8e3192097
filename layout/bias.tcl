# bias cell layout

set cell bias

# Sizes {type W L}, W in total over the units of a device
set ref_diode    {nfet_01v8 20 4}
set ref_pull     {nfet_01v8 8 4}
set tail         {nfet_01v8 8 4}
set tail_copy    {nfet_01v8 16 4}
set drop_n       {nfet_01v8 2 5}
set sink         {nfet_01v8 24 16}
set sink_cascode {nfet_01v8 16 1}
set ncascode     {nfet_01v8 4 1}
set input_copy   {nfet_01v8_lvt 4 6}
set follower_n   {nfet_01v8_lvt 8 4}
set push         {pfet_01v8 10 2}
set push_cp      {pfet_01v8 20 2}
set push_sn      {pfet_01v8 40 2}
set pcascode     {pfet_01v8_lvt 8 1}
set pcascode_sn  {pfet_01v8_lvt 32 1}
set follower_p   {pfet_01v8_lvt 10 2}
set drop_p       {pfet_01v8_lvt 2.5 4.5}

# Rcn {W L}
set resistor {0.35 108}

# Devices {size drain gate source}
array set device {
    Mi     {ref_diode iref iref vssa}
    Mpsp   {ref_pull vsp iref vssa}
    Mpcp   {ref_pull vcp iref vssa}
    Mpgcp  {ref_pull gcp iref vssa}
    Mtn    {tail vtn vtn vssa}
    Mtcm   {tail_copy ycm vtn vssa}
    Mgcm   {drop_n gcm gcm vssa}
    Msn    {sink ysn vsn vssa}
    Msnc   {sink_cascode vsn vcn ysn}
    Mcn    {ncascode vcn vcn ycn}
    Mcm    {input_copy vcm vcm ycm}
    Mfcm   {follower_n vdda gcm ycm}
    Msp    {push xsp vsp vdda}
    Mscp   {push_cp ycp vsp vdda}
    Mqtn   {push xtn vsp vdda}
    Mqsn   {push_sn xsn vsp vdda}
    Mqcn   {push vcn vsp vdda}
    Mqcm   {push xcm vsp vdda}
    Mqg    {push xgcm vsp vdda}
    Mspc   {pcascode vsp vcp xsp}
    Mcp    {pcascode vcp vcp ycp}
    Mqtnc  {pcascode vtn vcp xtn}
    Mqsnc  {pcascode_sn vsn vcp xsn}
    Mqcmc  {pcascode vcm vcp xcm}
    Mqgc   {pcascode gcm vcp xgcm}
    Mfcp   {follower_p vssa gcp ycp}
    Mgcp   {drop_p gcp gcp vdda}
}

# Rows from the bottom, each group {dummies order}
# A device's unit width is its W over the number of times the row names it.
# Mi takes five units and each iref pull two, so every iref unit is 4 um wide and
# the ratios hold by count. Msn keeps the 6 um sink unit of gm. Mgcm sits beside the
# tail diode Mtn, whose drop it tracks, and Mgcp beside Mfcp.
set rows {
    {{1 {Mpsp Mi Mpcp Mi Mpgcp Mi Mpgcp Mi Mpcp Mi Mpsp}} {1 {Mtcm Mtn Mgcm Mtcm}}}
    {{1 {Msn Msn Msn Msn}}}
    {{1 {Msnc Msnc Mcn Msnc Msnc}} {1 {Mfcm Mcm}}}
    {{1 {Mqsn Mscp Mqtn Mqcn Mqsn Msp Mqsn Mqcm Mqg Mscp Mqsn}} {1 {Mfcp Mgcp}}
     {1 {Mqsnc Mqtnc Mcp Mqsnc Mspc Mqsnc Mqcmc Mqgc Mqsnc}}}
}

# Ports in schematic order
set ports {iref vcm vtn vsn vcn vcp vsp vdda vssa}

# Tap rings {net {rows}}
set rings {{vssa {0 1 2}} {vdda {3}}}

# Draw Rcn below the bottom rail and route its ends
# Mfcp drains into vssa from the n-well row, so its track gets its own m3 drop to the strap.
proc extras {} {
    global resistor track reach vssa_top
    lassign $resistor width length
    set variant [string map {. p} [format %.2f $width]]

    # Place the resistor on its side below the rail
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_$variant Rcn w $width l $length guard 1
    select cell Rcn
    clockwise 90
    lassign [box values] x1 y1 x2 y2
    move to 0 [expr {-[u 0.5] - ($y2 - $y1)}]
    select cell Rcn
    lassign [box values] x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2}]

    # Find the end pads
    edit
    box values $x1 $y1 [expr {$x1 + [u 5]}] $y2
    select area m1
    lassign [select bbox] left_x1 - left_x2
    box values [expr {$x2 - [u 5]}] $y1 $x2 $y2
    select area m1
    lassign [select bbox] right_x1 - right_x2
    select clear
    select top cell
    edit

    # Tie the guard ring to the bottom rail
    # The ring's tap lies 0.18 um inside the generated cell's bounds.
    set ring_top [expr {$y2 - [u 0.18]}]
    foreach x [list [expr {$x1 + [u 4]}] [expr {($x1 + $x2) / 2}] [expr {$x2 - [u 4]}]] {
        rect li [expr {$x - 40}] [expr {$ring_top - [u 0.17]}] [expr {$x + 40}] 0
    }

    # Join the vssa end to the left strap
    rect m1 [expr {$left_x1 + 10}] [expr {$middle - 25}] [u 1.9] -60

    # Take the ycn end up to its track
    set x [expr {($right_x1 + $right_x2) / 2}]
    set key [lindex [array names track *,drain,ycn] 0]
    set ty $track($key)
    rect m1 [expr {$x - 40}] [expr {$middle - 40}] [expr {$x + 40}] [expr {$middle + 40}]
    via1 $x $middle
    rect m2 [expr {$x - 40}] [expr {$middle - 40}] [expr {$x + 40}] [expr {$middle + 40}]
    via2 $x $middle
    rect m3 [expr {$x - 40}] [expr {$middle - 40}] [expr {$x + 40}] [expr {$ty + 40}]
    via2 $x $ty
    rect m2 [tcl::mathfunc::min {*}$reach($key)] [expr {$ty - 40}] [expr {$x + 40}] [expr {$ty + 40}]

    # Drop the Mfcp drain track to the left strap
    set x [u 1.0]
    set key [lindex [array names track *,drain,vssa] 0]
    set ty $track($key)
    rect m2 [expr {$x - 40}] [expr {$ty - 40}] [tcl::mathfunc::max {*}$reach($key)] [expr {$ty + 40}]
    via2 $x $ty
    rect m3 [expr {$x - 40}] [expr {$vssa_top - 40}] [expr {$x + 40}] [expr {$ty + 40}]
    via2 $x $vssa_top
    rect m2 [expr {$x - 40}] [expr {$vssa_top - 40}] [expr {$x + 40}] [expr {$vssa_top + 40}]
    via1 $x $vssa_top
}

source [file join [file dirname [info script]] rows.tcl]
