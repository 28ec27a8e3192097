# refsplit cell layout

set cell refsplit

# Sizes {type W L}, W in total over the units of a device
set inverter_n {nfet_01v8 0.42 0.5}
set inverter_p {pfet_01v8 0.42 1}
set pass_n     {nfet_01v8_lvt 2 0.5}
set pass_p     {pfet_01v8 2 0.5}
set clamp_n    {nfet_01v8 0.42 0.15}
set clamp_p    {pfet_01v8 0.42 0.5}
set mirror_n   {nfet_01v8 10 8}
set top_n      {nfet_01v8 20 4}
set mirror_p   {pfet_01v8_lvt 40 8}
set cascode_p  {pfet_01v8_lvt 80 1}
set switch_p   {pfet_01v8 8 0.5}

# Devices {size drain gate source}
array set device {
    Minvn    {inverter_n pd_n pd vssa}
    Minvp    {inverter_p pd_n pd vdda}
    Mpn      {pass_n iref pd_n ref}
    Mpp      {pass_p ref pd iref}
    Mclamp_n {clamp_n ref pd vssa}
    Mclamp_p {clamp_p pg pd_n vdda}
    Mi       {mirror_n ni ref vssa}
    Mc       {mirror_n nc ref vssa}
    Mit      {top_n ref ref ni}
    Mct      {top_n pc ref nc}
    Mp0      {mirror_p x0 pg vdda}
    Mp1      {mirror_p x1 pg vdda}
    Mp2      {mirror_p x2 pg vdda}
    Mp0c     {cascode_p pg pc x0}
    Mp1c     {cascode_p o1 pc x1}
    Mp2c     {cascode_p o2 pc x2}
    Ms1      {switch_p iref1 pd o1}
    Ms2      {switch_p iref2 pd o2}
}

# Rows from the bottom, each group {dummies order}
# A device's unit width is its W over the number of times the row names it.
# The input mirror and its self-cascode tops are common-centroid. The output mirror
# and its cascodes are palindromes, so the three copies share one centroid. Two
# mirror units of 20 um keep the row about as long as Rc below it. The cascodes take
# units of 10 um, because the switch row's tracks put the middle of a 20 um unit over
# 15 um from the n-taps (LU.3).
set rows {
    {{1 {Mi Mc Mc Mi}} {1 {Mit Mct Mct Mit}} {0 {Mpn Minvn Mclamp_n}}}
    {{0 {Mpp Minvp Mclamp_p}} {0 {Ms1 Ms2}}
     {1 {Mp1c Mp0c Mp2c Mp1c Mp0c Mp2c Mp1c Mp0c Mp2c Mp1c Mp0c Mp2c
         Mp2c Mp0c Mp1c Mp2c Mp0c Mp1c Mp2c Mp0c Mp1c Mp2c Mp0c Mp1c}}}
    {{1 {Mp1 Mp0 Mp2 Mp2 Mp0 Mp1}}}
}

# Ports in schematic order
set ports {iref iref1 iref2 pd vdda vssa}

# Tap rings {net {rows}}: the input mirror, and the n-well rows
set rings {{vssa {0}} {vdda {1 2}}}

# Rc {W L}, between pg and pc
set resistor {1.41 100}

# Draw Rc on its side below the bottom rail and take each end up to its track
proc extras {} {
    global resistor track reach device_left device_right
    lassign $resistor width length
    set variant [string map {. p} [format %.2f $width]]

    # Place the resistor on its side below the rail, right of the trunks
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_$variant Rc w $width l $length guard 1
    select cell Rc
    clockwise 90
    lassign [box values] x1 y1 x2 y2
    move to $device_left [expr {-[u 0.5] - ($y2 - $y1)}]
    select cell Rc
    lassign [box values] x1 y1 x2 y2

    # Find the end pads
    edit
    set pads {}
    foreach window [list [list $x1 [expr {$x1 + [u 5]}]] [list [expr {$x2 - [u 5]}] $x2]] {
        box values [lindex $window 0] $y1 [lindex $window 1] $y2
        select area m1
        lassign [select bbox] px1 py1 px2 py2
        lappend pads [list [expr {($px1 + $px2) / 2}] [expr {($py1 + $py2) / 2}]]
    }
    select clear
    select top cell
    edit

    # Tie the guard ring to the bottom rail, which ends short of Rc's right end
    # The kit draws the guard's li 0.18 um inside the cell edge and 0.17 um wide.
    set guard_top [expr {$y2 - 36}]
    set right [expr {min($x2, $device_right) - [u 1.5]}]
    foreach x [list [expr {$x1 + [u 1.5]}] [expr {($x1 + $right) / 2}] $right] {
        rect li [expr {$x - 40}] [expr {$guard_top - 34}] [expr {$x + 40}] 0
    }

    # Take each end up an m3 column to the lowest track of its net
    # A track is the only second metal at its height, so it can run on to the column.
    foreach pad $pads net {pg pc} {
        lassign $pad px py
        set ty {}
        foreach key [array names track "*,$net"] {
            if {$ty eq {} || $track($key) < $ty} {
                set ty $track($key)
                set reach_x $reach($key)
            }
        }
        rect m1 [expr {$px - 40}] [expr {$py - 40}] [expr {$px + 40}] [expr {$py + 40}]
        via1 $px $py
        rect m2 [expr {$px - 40}] [expr {$py - 40}] [expr {$px + 40}] [expr {$py + 40}]
        via2 $px $py
        rect m3 [expr {$px - 40}] [expr {$py - 40}] [expr {$px + 40}] [expr {$ty + 40}]
        via2 $px $ty
        set xs [concat $reach_x $px]
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 40}] [expr {$ty - 40}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 40}] [expr {$ty + 40}]
    }
}

source [file join [file dirname [info script]] rows.tcl]
