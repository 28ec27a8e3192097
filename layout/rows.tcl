# Row placer shared by the drawn leaves
#
# A cell script sets cell, its size table, device, rows, ports and rings, then
# sources this file, which places the rows, routes tracks and trunks, draws rails,
# rings and taps, labels the ports and writes $cell.gds. A cell may define a proc
# extras, run before the labels, for what its rows do not hold.

# Grid in um
set unit_gap 0.5
set group_gap 1.5
set track_pitch 0.6
set trunk_pitch 0.8
set supply_width 2.0

# Work in internal units of 5 nm
units internal
snap internal
proc u {value} {expr {int(round($value * 200))}}

# Paint boxes and vias
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}
proc via1 {x y} {rect m2c [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]}
proc via2 {x y} {rect m3c [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]}

# Measure a generated device once: diffusion offset, size and gate pad depth
proc shape {type w l} {
    global shapes
    set key "$type $w $l"
    if {![info exists shapes($key)]} {
        box values -40000 -40000 -40000 -40000
        magic::gencell sky130::sky130_fd_pr__$type probe w $w l $l nf 1 m 1 \
            guard 0 topc 0 botc 1
        set def [instance list celldef probe]
        select cell probe
        lassign [box values] ix iy
        edit
        box values -80000 -80000 0 0
        select area ndiff,pdiff
        lassign [select bbox] dx1 dy1 dx2 dy2
        select area m1
        set pad [lindex [select bbox] 1]
        select clear
        select top cell
        edit
        select cell probe
        delete
        set shapes($key) [list $def [expr {$dx1 - $ix}] [expr {$dy1 - $iy}] \
            [expr {$dx2 - $dx1}] [expr {$dy2 - $dy1}] [expr {$dy1 - $pad}]]
    }
    return $shapes($key)
}

# Place a device with its diffusion corner at x, y
proc place {name type w l x y} {
    lassign [shape $type $w $l] def dx dy width height
    box values [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x - $dx}] [expr {$y - $dy}]
    getcell $def
    identify $name
    return [list $width $height]
}

# Draw a tap strip under first metal, across or upright
proc strip {net x1 y1 x2 y2} {
    if {$net eq "vssa"} {
        set tap psd
        set contact psc
    } else {
        set tap nsd
        set contact nsc
    }
    if {$x2 - $x1 > $y2 - $y1} {
        set cuts [list [expr {$x1 + 60}] $y1 [expr {$x2 - 60}] $y2]
        set metal [list $x1 [expr {$y1 - 43}] $x2 [expr {$y2 + 43}]]
    } else {
        set cuts [list $x1 [expr {$y1 + 60}] $x2 [expr {$y2 - 60}]]
        set metal [list [expr {$x1 - 43}] $y1 [expr {$x2 + 43}] $y2]
    }
    rect li $x1 $y1 $x2 $y2
    rect $contact {*}$cuts
    rect $tap $x1 $y1 $x2 $y2
    rect mcon {*}$cuts
    rect m1 {*}$metal
}
proc rail {net y x1 x2} {strip $net $x1 [expr {$y - 17}] $x2 [expr {$y + 17}]}

# Close a guard ring over the rails at ys, with sides centred on x1 and x2
# Each side is broken at every rail it meets, to keep its contacts 0.3 um clear of
# the rail's.
proc ring {net x1 x2 ys} {
    rail $net [lindex $ys 0] [expr {$x1 - 17}] [expr {$x2 + 17}]
    rail $net [lindex $ys end] [expr {$x1 - 17}] [expr {$x2 + 17}]
    foreach bottom [lrange $ys 0 end-1] top [lrange $ys 1 end] {
        foreach x [list $x1 $x2] {
            strip $net [expr {$x - 17}] [expr {$bottom + 17}] [expr {$x + 17}] [expr {$top - 17}]
        }
    }
}

# Drop the empty start cell so that only the cell and its devices are written
load $cell
cellname delete (UNNAMED)
puts "$cell: building from [llength [array names device]] devices"

# List the units of each row and its tracks
set row_index 0
foreach row $rows {
    array unset count
    foreach group $row {
        foreach name [lindex $group 1] {incr count($name)}
    }
    set units {}
    set gate_nets {}
    set drain_nets {}
    set first [lindex $row 0 1 0]
    set family [string range [lindex [set [lindex $device($first) 0]] 0] 0 3]
    set supply [expr {$family eq "pfet" ? "vdda" : "vssa"}]
    foreach group $row {
        lassign $group dummies order
        set sequence $order
        if {$dummies} {
            set sequence [list dummy {*}$order dummy]
        }
        set position 0
        foreach name $sequence {
            # Size a dummy like its neighbour and tie it to the supply, so LVS drops it
            if {$name eq "dummy"} {
                set neighbour [lindex $order [expr {$position == 0 ? 0 : "end"}]]
                lassign [set [lindex $device($neighbour) 0]] type total l
                set w [expr {double($total) / $count($neighbour)}]
                set nets [list $supply $supply $supply]
            } else {
                lassign $device($name) size drain gate source
                lassign [set $size] type total l
                set w [expr {double($total) / $count($name)}]
                set nets [list $drain $gate $source]
            }
            lappend units [list $name $type $w $l $nets [expr {$position == [llength $sequence] - 1}]]
            incr position
            lassign $nets drain gate source
            if {$gate ne $supply && [lsearch $gate_nets $gate] < 0} {lappend gate_nets $gate}
            foreach net [list $drain $source] {
                if {$net ne $supply && [lsearch $drain_nets $net] < 0} {lappend drain_nets $net}
            }
        }
    }
    set row_units($row_index) $units
    set row_supply($row_index) $supply
    set row_gates($row_index) $gate_nets
    set row_drains($row_index) $drain_nets
    incr row_index
}
set row_count $row_index

# Assign a trunk column to every net that crosses channels
array unset uses
for {set row 0} {$row < $row_count} {incr row} {
    foreach net [concat $row_gates($row) $row_drains($row)] {incr uses($net)}
}
set trunks {}
foreach net [lsort [array names uses]] {
    if {$uses($net) > 1 && $net ni {vdda vssa}} {lappend trunks $net}
}
set bus_left [u [expr {$supply_width + 1.0}]]
set column 0
foreach net $trunks {
    set trunk_x($net) [expr {$bus_left + $column * [u $trunk_pitch]}]
    incr column
}
set device_left [expr {$bus_left + $column * [u $trunk_pitch] + [u 1.0]}]

# Stack rows and channels from the bottom rail up
set pitch [u $track_pitch]
set serial 0
set y 0
set rails [list [list $row_supply(0) $y]]
for {set row 0} {$row < $row_count} {incr row} {
    puts "$cell: placing row [expr {$row + 1}] of $row_count"
    set rail_below($row) $y
    set y [expr {$y + [u 0.8] - $pitch}]
    foreach net $row_gates($row) {
        set y [expr {$y + $pitch}]
        set track($row,gate,$net) $y
    }

    # Place units with their diffusions on one base line
    set depth 0
    foreach unit $row_units($row) {
        lassign $unit name type w l
        set depth [expr {max($depth, [lindex [shape $type $w $l] 5])}]
    }
    set base [expr {$y + [u 0.45] + $depth}]
    set x $device_left
    set top $base
    set placed {}
    foreach unit $row_units($row) {
        lassign $unit name type w l nets last
        lassign [place "${name}_[incr serial]" $type $w $l $x $base] width height
        lappend placed [list $x [expr {$x + $width}] [expr {$base + $height}] [expr {$base - $depth}] $nets]
        set top [expr {max($top, $base + $height)}]
        set x [expr {$x + $width + [u [expr {$last ? $group_gap : $unit_gap}]]}]
    }
    set row_right($row) $x
    set row_placed($row) $placed

    # Add drain and source tracks, then the rail or rails above
    set y [expr {$top + [u 0.5] - $pitch}]
    foreach net $row_drains($row) {
        set y [expr {$y + $pitch}]
        set track($row,drain,$net) $y
    }
    set y [expr {$y + [u 0.8]}]
    set rail_above($row) $y
    lappend rails [list $row_supply($row) $y]
    # Put both rails where the n-well starts
    if {$row + 1 < $row_count && $row_supply([expr {$row + 1}]) ne $row_supply($row)} {
        set well_bottom [expr {$y + [u 0.9]}]
        set y [expr {$y + [u 1.8]}]
        lappend rails [list $row_supply([expr {$row + 1}]) $y]
    }
}

# Find the cell edges
set cell_top [expr {$y + [u 0.6]}]
set device_right 0
for {set row 0} {$row < $row_count} {incr row} {
    set device_right [expr {max($device_right, $row_right($row))}]
}
set vdda_left [expr {$device_right + [u 1.0]}]
set vdda_right [expr {$vdda_left + [u $supply_width]}]

# Draw stubs from every terminal to its track or rail
array unset reach
for {set row 0} {$row < $row_count} {incr row} {
    foreach unit $row_placed($row) {
        lassign $unit left right top pad nets
        lassign $nets drain gate source
        set gate_x [expr {($left + $right) / 2}]
        if {$gate eq $row_supply($row)} {
            rect m1 [expr {$gate_x - 26}] [expr {$rail_below($row) - 60}] [expr {$gate_x + 26}] [expr {$pad + 40}]
        } else {
            set ty $track($row,gate,$gate)
            rect m1 [expr {$gate_x - 26}] [expr {$ty - 38}] [expr {$gate_x + 26}] [expr {$pad + 40}]
            via1 $gate_x $ty
            lappend reach($row,gate,$gate) $gate_x
        }
        foreach net [list $drain $source] x [list [expr {$left + 29}] [expr {$right - 29}]] {
            if {$net eq $row_supply($row)} {
                rect m1 [expr {$x - 26}] [expr {$top - 40}] [expr {$x + 26}] [expr {$rail_above($row) + 60}]
            } else {
                set ty $track($row,drain,$net)
                rect m1 [expr {$x - 26}] [expr {$top - 40}] [expr {$x + 26}] [expr {$ty + 38}]
                via1 $x $ty
                lappend reach($row,drain,$net) $x
            }
        }
    }
}

# Draw tracks with vias to trunks, and the CMFB drains to the vdda strap
array unset trunk_span
foreach key [array names track] {
    lassign [split $key ,] row side net
    set ty $track($key)
    set xs $reach($key)
    if {[info exists trunk_x($net)]} {
        lappend xs $trunk_x($net)
        via2 $trunk_x($net) $ty
        lappend trunk_span($net) $ty
    }
    if {$net eq "vdda"} {
        set strap [expr {($vdda_left + $vdda_right) / 2}]
        lappend xs $strap
        via1 $strap $ty
    }
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 40}] [expr {$ty - 40}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 40}] [expr {$ty + 40}]
}

# Draw trunks
foreach net $trunks {
    set ys $trunk_span($net)
    rect m3 [expr {$trunk_x($net) - 40}] [expr {[tcl::mathfunc::min {*}$ys] - 40}] \
        [expr {$trunk_x($net) + 40}] [expr {[tcl::mathfunc::max {*}$ys] + 40}]
}

# Draw rails and the supply straps on both sides
set vssa_top 0
set vdda_bottom $cell_top
foreach item $rails {
    lassign $item net ry
    if {$net eq "vssa"} {
        rail vssa $ry 0 [expr {$device_right + [u 0.2]}]
        set vssa_top [expr {max($vssa_top, $ry)}]
    } else {
        rail vdda $ry 0 $vdda_right
        set vdda_bottom [expr {min($vdda_bottom, $ry)}]
    }
}
foreach key [array names track] {
    if {[lindex [split $key ,] 2] eq "vdda"} {
        set vdda_bottom [expr {min($vdda_bottom, $track($key))}]
    }
}
rect m1 0 -60 [u $supply_width] [expr {$vssa_top + 60}]
rect m1 $vdda_left [expr {$vdda_bottom - 60}] $vdda_right [expr {$cell_top - [u 0.6] + 60}]

# Ring the rows that the cell names: {net {rows}}, the vdda ring closing on its strap
foreach item $rings {
    lassign $item net ring_rows
    set ring_right 0
    set ys [list $rail_below([lindex $ring_rows 0])]
    foreach row $ring_rows {
        set ring_right [expr {max($ring_right, $row_right($row) - [u $group_gap] + [u 1.0])}]
        lappend ys $rail_above($row)
    }
    if {$net eq "vdda"} {
        set ring_right [expr {($vdda_left + $vdda_right) / 2}]
    }
    ring $net 60 $ring_right $ys
}

# Draw what the cell adds to its rows
if {[llength [info procs extras]]} {
    extras
}

# Draw the n-well over the p-channel rows
rect nwell [u -0.4] $well_bottom [expr {$vdda_right + [u 0.4]}] [expr {$cell_top + [u 0.2]}]

# Label the ports in schematic order
set index 0
foreach net $ports {
    incr index
    if {$net eq "vssa"} {
        set box [list 0 [expr {$vssa_top / 2}] [u $supply_width] [expr {$vssa_top / 2 + 100}]]
        set layer m1
    } elseif {$net eq "vdda"} {
        set mid [expr {($vdda_bottom + $cell_top) / 2}]
        set box [list $vdda_left $mid $vdda_right [expr {$mid + 100}]]
        set layer m1
    } elseif {[info exists trunk_x($net)]} {
        set ty [lindex $trunk_span($net) 0]
        set box [list [expr {$trunk_x($net) - 40}] [expr {$ty - 40}] [expr {$trunk_x($net) + 40}] [expr {$ty + 40}]]
        set layer m3
    } else {
        set key [lindex [array names track "*,$net"] 0]
        set ty $track($key)
        set x [lindex $reach($key) 0]
        set box [list [expr {$x - 40}] [expr {$ty - 40}] [expr {$x + 40}] [expr {$ty + 40}]]
        set layer m2
    }
    box values {*}$box
    label $net c $layer
    port make $index
}

# Write the views
select top cell
puts "$cell: cell [expr {[lindex [box values] 2] / 200.0}] x [expr {[lindex [box values] 3] / 200.0}] um"
writeall force
gds write $cell.gds
puts "$cell: wrote $cell.gds"
quit -noprompt
