# gm and gmq devices and rows

# Devices {size drain gate source}, the sizes from the cell's own table
array set device {
    Mipa  {pair fold_n inp src_pa}
    Mina  {pair fold_p inn src_na}
    Mipb  {pair fold_n inp src_pb}
    Minb  {pair fold_p inn src_nb}
    Mtpa  {tail src_pa vtn vssa}
    Mtna  {tail src_na vtn vssa}
    Mtpb  {tail tail_pbs vtn vssa}
    Mtnb  {tail tail_nbs vtn vssa}
    Mkpa  {sink sink_p vsn vssa}
    Mkna  {sink sink_n vsn vssa}
    Mkpb  {sink sink_pb vsn vssa}
    Mknb  {sink sink_nb vsn vssa}
    Mcnp  {ncascode outp vcn sink_p}
    Mcnn  {ncascode outn vcn sink_n}
    Mswtp {nswitch src_pb rng tail_pbs}
    Mswtn {nswitch src_nb rng tail_nbs}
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

# Degeneration resistors {slice left right}, each a block of parallel stripes
set resistors {{a src_pa src_na} {b src_pb src_nb}}

# Cross capacitors {name size top bottom} in placement order, over the p-channel row
# Each slice's two sides sit mirror-symmetric about the middle of the group.
set capacitors {
    {Cxnb cross_b sink_nb inn}
    {Cxpa cross_a sink_p inp}
    {Cxna cross_a sink_n inn}
    {Cxpb cross_b sink_pb inp}
}

# Rows from the bottom, each group {dummies order}
# A device's unit width is its W over the number of times the row names it.
# Keep tail and source units at least as wide as the bias device or diode unit
# that they mirror, because a narrower unit carries less current per um.
set rows {
    {{0 {Mkpa Mkpb Mknb Mkna}} {0 {Mswkp Mswkn}}}
    {{1 {Mtpa Mtpb Mtp Mtn Mtn Mtp Mtnb Mtna}} {1 {Mcnp Mcnn Mcnn Mcnp}} {0 {Mswtp Mswtn}}}
    {{1 {Msp Mrp Mrn Msn Msn Mrn Mrp Msp}}}
    {{1 {Mipa Mina Mipb Minb Minb Mipb Mina Mipa}}}
    {{1 {Mfpa Mfpb Mfnb Mfna}} {0 {Mswfp Mswfn}} {1 {Mspa Mspb Md Msnb Msna Md Md Msna Msnb Md Mspb Mspa}} {1 {Mcpp Mcpn Mcpn Mcpp}}}
}

# Draw what the rows do not hold
proc extras {} {
    resistor_blocks
    cross_capacitors
}

# Draw the degeneration resistors below the bottom rail and route their ends
proc resistor_blocks {} {
    global resistor stripes resistors track reach device_left used_columns
    lassign $resistor width length
    set variant [string map {. p} [format %.2f $width]]
    set used {}
    set x $device_left
    foreach item $resistors {
        lassign $item slice left_net right_net
        set name R$slice

        # Generate the stripes on their side
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__res_high_po_$variant $name w $width l $length \
            nx $stripes guard 1
        select cell $name
        clockwise 90
        move to 0 0
        select cell $name
        lassign [box values] x1 y1 x2 y2

        # Find the end pads of every stripe from the cell corner
        edit
        set ends {}
        foreach window [list [list $x1 [expr {$x1 + [u 5]}]] [list [expr {$x2 - [u 5]}] $x2]] {
            box values [lindex $window 0] $y1 [lindex $window 1] $y2
            select area m1
            lappend ends [lmap value [select bbox] {expr {$value}}]
        }
        select clear
        select top cell
        edit

        # Slide right until both third-metal columns clear the ones already used
        set clear 0
        while {!$clear} {
            set clear 1
            foreach end $ends {
                lassign $end px1 - px2
                set column [expr {$x + ($px1 + $px2) / 2 - $x1}]
                foreach other $used {
                    if {abs($column - $other) < [u 1.2]} {set clear 0}
                }
            }
            if {!$clear} {incr x [u 0.5]}
        }
        set y [expr {-[u 0.8] - ($y2 - $y1)}]
        select cell $name
        move to $x $y
        set right [expr {$x + $x2 - $x1}]

        # Tie the guard ring to the bottom rail
        # The kit draws the guard's li 0.18 um inside the cell edge and 0.17 um wide.
        set guard_top [expr {$y + $y2 - $y1 - [u 0.18]}]
        foreach tie_x [list [expr {$x + [u 1.5]}] [expr {($x + $right) / 2}] [expr {$right - [u 1.5]}]] {
            rect li [expr {$tie_x - 40}] [expr {$guard_top - 34}] [expr {$tie_x + 40}] 0
        }

        # Join the stripe ends and take each side to the lowest track of its net
        # A track is the only second metal at its height, so it can run on to the column.
        foreach end $ends net [list $left_net $right_net] {
            lassign $end px1 py1 px2 py2
            set px1 [expr {$x + $px1 - $x1}]
            set px2 [expr {$x + $px2 - $x1}]
            set py1 [expr {$y + $py1 - $y1}]
            set py2 [expr {$y + $py2 - $y1}]
            rect m1 $px1 $py1 $px2 $py2
            set px [expr {($px1 + $px2) / 2}]
            set py [expr {($py1 + $py2) / 2}]
            lappend used $px
            set ty {}
            foreach key [array names track "*,$net"] {
                if {$ty eq {} || $track($key) < $ty} {
                    set ty $track($key)
                    set reach_x $reach($key)
                }
            }
            via1 $px $py
            rect m2 [expr {$px - 40}] [expr {$py - 40}] [expr {$px + 40}] [expr {$py + 40}]
            via2 $px $py
            rect m3 [expr {$px - 40}] [expr {$py - 40}] [expr {$px + 40}] [expr {$ty + 40}]
            via2 $px $ty
            set xs [concat $reach_x $px]
            rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 40}] [expr {$ty - 40}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 40}] [expr {$ty + 40}]
        }
        set x [expr {$right + [u 1.0]}]
    }
    set used_columns $used
}

proc via3 {x y} {rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]}

# Drop a fourth-metal column from y_from to a track, and run the track on to it
proc drop {x y_from key half} {
    global track reach
    set ty $track($key)
    rect m4 [expr {$x - $half}] [expr {min($y_from, $ty - 48)}] [expr {$x + $half}] [expr {max($y_from, $ty + 48)}]
    via3 $x $ty
    rect m3 [expr {$x - 60}] [expr {$ty - 60}] [expr {$x + 60}] [expr {$ty + 60}]
    via2 $x $ty
    set xs [concat $reach($key) $x]
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 40}] [expr {$ty - 40}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 40}] [expr {$ty + 40}]
}

# Topmost track of a net on one side of its rows
proc top_track {side net} {
    global track
    set best {}
    foreach key [array names track "*,$side,$net"] {
        if {$best eq {} || $track($key) > $track($best)} {set best $key}
    }
    if {$best eq {}} {error "no $side track for $net"}
    return $best
}

# Draw the cross capacitors over the p-channel row, between its gate and drain tracks
# Each top plate drops to the highest track of its sink node, and each bottom plate's
# strip to its input's gate track in the pair row.
proc cross_capacitors {} {
    global capacitors track device_left used_columns row_count
    upvar #0 cross_a cross_a cross_b cross_b
    set row [expr {$row_count - 1}]
    set floor 0
    set ceiling {}
    foreach key [array names track "$row,*"] {
        if {[lindex [split $key ,] 1] eq "gate"} {
            set floor [expr {max($floor, $track($key))}]
        } elseif {$ceiling eq {} || $track($key) < $ceiling} {
            set ceiling $track($key)
        }
    }
    set y [expr {$floor + [u 0.8]}]

    # Generate each capacitor left of the cell and read its plates
    # Magic refuses a copy on top of an identical cell, so each starts in its own place.
    set shapes {}
    set start 0
    foreach item $capacitors {
        lassign $item name size top bottom
        lassign [set $size] width length
        set start [expr {$start - [u 40]}]
        box values $start $y $start $y
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $width l $length
        select cell $name
        move to $start $y
        select cell $name
        lassign [box values] x1 y1 x2 y2
        if {$y2 > $ceiling - [u 1.0]} {error "$name reaches the drain tracks of row [expr {$row + 1}]"}
        edit
        box values [expr {$x2 - [u 0.8]}] $y1 $x2 $y2
        select area m4
        set strip [lmap value [select bbox] offset [list $x1 0 $x1 0] {expr {$value - $offset}}]
        box values [expr {$x1 + [u 1.0]}] $y1 [expr {$x2 - [u 2.0]}] $y2
        select area m4
        set plate [lmap value [select bbox] offset [list $x1 0 $x1 0] {expr {$value - $offset}}]
        select clear
        select top cell
        edit
        lappend shapes [list $name [expr {$x2 - $x1}] $strip $plate $top $bottom]
    }

    # Slide the group right until no drop meets a resistor column
    set x $device_left
    while 1 {
        set clear 1
        set left $x
        foreach shape $shapes {
            lassign $shape - width strip plate
            foreach box [list $strip $plate] {
                set column [expr {$left + ([lindex $box 0] + [lindex $box 2]) / 2}]
                foreach other $used_columns {
                    if {abs($column - $other) < [u 1.2]} {set clear 0}
                }
            }
            set left [expr {$left + $width + [u 1.5]}]
        }
        if {$clear} break
        incr x [u 0.5]
    }

    # Place and connect
    foreach shape $shapes {
        lassign $shape name width strip plate top bottom
        select cell $name
        move to $x $y
        lassign $strip sx1 sy1 sx2 sy2
        lassign $plate px1 py1 px2 py2
        set key [top_track drain $top]
        set edge [expr {$track($key) < $y ? $py1 + [u 0.5] : $py2 - [u 0.5]}]
        drop [expr {$x + ($px1 + $px2) / 2}] $edge $key 60
        drop [expr {$x + ($sx1 + $sx2) / 2}] [expr {$sy1 + [u 0.5]}] [top_track gate $bottom] 48
        set x [expr {$x + $width + [u 1.5]}]
    }
}
