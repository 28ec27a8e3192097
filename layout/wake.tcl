# wake cell layout

set cell wake

# Sizes {type W L}, W in total over the units of a device
set logic_n     {nfet_01v8 0.42 0.15}
set logic_nw    {nfet_01v8 1 0.15}
set logic_p     {pfet_01v8 0.84 0.35}
set logic_pw    {pfet_01v8 2 0.35}
set clamp_n     {nfet_01v8 0.42 0.15}
set clamp_p     {pfet_01v8 0.42 0.5}
set ref_n       {nfet_01v8_lvt 2 0.5}
set ref_p       {pfet_01v8 2 0.5}
set boost       {pfet_01v8 4 0.5}
set weak_p      {pfet_01v8 0.42 8}
set preset_p    {pfet_01v8 0.42 0.5}
set mirror_n    {nfet_01v8 0.42 2}
set sense_p     {pfet_01v8 10 2}
set sense_sn    {nfet_01v8 6 16}
set sense_tn    {nfet_01v8 8 4}
set lift        {pfet_01v8 2 0.5}
set pass_n      {nfet_01v8_lvt 2 0.5}
set pass_n_vcm  {nfet_01v8_lvt 0.42 0.5}
set pass_p      {pfet_01v8_lvt 12 0.35}
set pass_p_vcm  {pfet_01v8_lvt 4 0.35}
set switch_n    {nfet_01v8 2 0.15}
set tail_switch {nfet_01v8 10 0.15}
set tail_source {nfet_01v8 20 2}
set delay_n     {nfet_01v8 0.42 3}
set delay_cap   {nfet_01v8 6 6}
set level_sink  {nfet_01v8 8 4}
set level_n     {nfet_01v8 13.5 5}
set level_p     {pfet_01v8_lvt 5 1}
set level_rest  {pfet_01v8_lvt 60 1}
set level_switch {pfet_01v8_lvt 8 0.35}
set buffer_in   {nfet_01v8_lvt 20 0.5}
set buffer_n    {nfet_01v8_lvt 40 0.5}
set buffer_diode {pfet_01v8_lvt 20 1}
set buffer_p    {pfet_01v8_lvt 40 1}

# Devices {size drain gate source}
array set device {
    Mpd_up         {logic_p pd_n pd vdda}
    Mpd_down       {logic_n pd_n pd vssa}
    Mpre_up        {logic_pw pre_n pre vdda}
    Mpre_down      {logic_nw pre_n pre vssa}
    Mrng_up        {logic_pw rng_n rng vdda}
    Mrng_down      {logic_nw rng_n rng vssa}
    Mref_n         {ref_n irefin pd_n iref}
    Mref_p         {ref_p iref pd irefin}
    Mref_clamp     {clamp_n iref pd vssa}
    Mboost         {boost boost_feed boost_n vdda}
    Mset_ref       {weak_p set_ref pre_n vdda}
    Mset_diode     {mirror_n set_ref set_ref vssa}
    Mset_pull      {mirror_n settle set_ref vssa}
    Mset_sense     {sense_p settle vsp vdda}
    Mset_hold      {logic_n settle pd vssa}
    Mnor_p1        {logic_p nor_mid pre_n vdda}
    Mnor_p2        {logic_p boost settle nor_mid}
    Mnor_n1        {logic_n boost pre_n vssa}
    Mnor_n2        {logic_n boost settle vssa}
    Mlift_sn_preset {preset_p lift_sn pd_n vdda}
    Mlift_sn_pull  {weak_p lift_sn pre_n vdda}
    Mlift_sn_sense {sense_sn lift_sn vsn vssa}
    Mlift_sn_up    {logic_p lift_sn_n lift_sn vdda}
    Mlift_sn_up_pre {logic_p lift_sn_n pre vdda}
    Mlift_sn_down  {logic_n lift_sn_n lift_sn lift_sn_mid}
    Mlift_sn_down_pre {logic_n lift_sn_mid pre vssa}
    Mlift_sn       {lift lift_sn_feed lift_sn_n vdda}
    Mlift_tn_preset {preset_p lift_tn pd_n vdda}
    Mlift_tn_pull  {weak_p lift_tn pre_n vdda}
    Mlift_tn_sense {sense_tn lift_tn vtn vssa}
    Mlift_tn_up    {logic_p lift_tn_n lift_tn vdda}
    Mlift_tn_up_pre {logic_p lift_tn_n pre vdda}
    Mlift_tn_down  {logic_n lift_tn_n lift_tn lift_tn_mid}
    Mlift_tn_down_pre {logic_n lift_tn_mid pre vssa}
    Mlift_tn       {lift lift_tn_feed lift_tn_n vdda}
    Mboost_up      {logic_p boost_n boost vdda}
    Mboost_down    {logic_n boost_n boost vssa}
    Mclamp_vtn     {clamp_n vtn pd vssa}
    Mclamp_vsn     {clamp_n vsn pd vssa}
    Mclamp_vcn     {clamp_n vcn pd vssa}
    Mclamp_vcm     {clamp_n vcm pd vssa}
    Mclamp_vcp     {clamp_p vcp pd_n vdda}
    Mclamp_vsp     {clamp_p vsp pd_n vdda}
    Mclamp_nap     {clamp_n nap pd vssa}
    Mclamp_nan     {clamp_n nan pd vssa}
    Mclamp_nbp     {clamp_n nbp pd vssa}
    Mclamp_nbn     {clamp_n nbn pd vssa}
    Mlevel_sink    {level_sink level_on iref vssa}
    Mlevel_on      {switch_n flip pre level_on}
    Mlevel_flip    {level_p flip flip vdda}
    Mlevel_feed_sw {logic_pw level_feed level_gate_n vdda}
    Mgate_up       {logic_p level_gate_n level_gate vdda}
    Mgate_down     {logic_n level_gate_n level_gate vssa}
    Mlevel_rest    {level_rest level_rest flip vdda}
    Mlevel_sw      {level_switch level mirror_off level_rest}
    Mmirror_up     {logic_p mirror_off level_gate_n vdda}
    Mmirror_down   {logic_n mirror_off level_gate_n vssa}
    Mlevel         {level_n level level vssa}
    Mdelay_up      {logic_p level_gate boost_n vdda}
    Mdelay_down    {delay_n level_gate boost_n vssa}
    Mdelay_cap     {delay_cap vssa level_gate vssa}
    Mbuf_in        {buffer_in mirror level tail}
    Mbuf_fb        {buffer_n replica replica tail}
    Mbuf_diode     {buffer_diode mirror mirror vdda}
    Mbuf_out       {buffer_p replica mirror vdda}
    Mtail_sw       {tail_switch tail_sw pre vssa}
    Mtail          {tail_source tail level tail_sw}
    Mreplica_clamp {clamp_n replica pre_n vssa}
    Mpass_nap_n    {pass_n replica pre nap}
    Mpass_nap_p    {pass_p nap pre_n replica}
    Mpass_nan_n    {pass_n replica pre nan}
    Mpass_nan_p    {pass_p nan pre_n replica}
    Mpass_nbp_n    {pass_n replica pre nbp}
    Mpass_nbp_p    {pass_p nbp pre_n replica}
    Mpass_nbn_n    {pass_n replica pre nbn}
    Mpass_nbn_p    {pass_p nbn pre_n replica}
    Mpass_vcm_n    {pass_n_vcm replica pre vcm}
    Mpass_vcm_p    {pass_p_vcm vcm pre_n replica}
}

# Rows from the bottom, each group {dummies order}
# A device's unit width is its W over the number of times the row names it.
# The level diodes and the buffer pair are each one array with a dummy at each end.
set rows {
    {{1 {Mlevel Mlevel Mlevel Mlevel Mlevel Mlevel}} {0 {Mlevel_sink Mlevel_sink}}}
    {{1 {Mbuf_fb Mbuf_in Mbuf_fb Mbuf_fb Mbuf_in Mbuf_fb Mbuf_fb Mbuf_in Mbuf_fb Mbuf_fb Mbuf_in Mbuf_fb}} {0 {Mtail_sw Mtail_sw}} {0 {Mtail Mtail Mtail Mtail}}}
}
lappend rows {
    {0 {Mpd_down Mpre_down Mrng_down Mboost_down Mref_clamp Mreplica_clamp}}
    {0 {Mset_hold Mnor_n1 Mnor_n2 Mset_diode Mset_pull}}
    {0 {Mlift_sn_down Mlift_sn_down_pre Mlift_tn_down Mlift_tn_down_pre}}
    {0 {Mref_n Mlift_tn_sense Mlift_tn_sense}}
    {0 {Mlift_sn_sense Mlift_sn_sense}}
    {0 {Mclamp_vtn Mclamp_vsn Mclamp_vcn}}
    {0 {Mclamp_nap Mclamp_nan}} {0 {Mpass_nap_n Mpass_nan_n}}
    {0 {Mclamp_nbp Mclamp_nbn}} {0 {Mpass_nbp_n Mpass_nbn_n}}
    {0 {Mclamp_vcm}} {0 {Mpass_vcm_n}}
    {0 {Mlevel_on Mgate_down Mmirror_down Mdelay_down Mdelay_cap Mdelay_cap}}
}
lappend rows {
    {0 {Mpd_up Mpre_up Mrng_up Mboost_up Mref_p Mboost Mclamp_vcp Mclamp_vsp}}
    {0 {Mnor_p1 Mnor_p2 Mlift_sn_up Mlift_sn_up_pre Mlift_tn_up Mlift_tn_up_pre Mlift_sn Mlift_tn}}
    {0 {Mlift_sn_preset Mlift_tn_preset}}
    {0 {Mset_ref Mlift_sn_pull Mlift_tn_pull}}
    {0 {Mset_sense Mset_sense}}
    {0 {Mpass_nap_p Mpass_nan_p Mpass_nan_p Mpass_nap_p}}
    {0 {Mpass_nbp_p Mpass_nbn_p Mpass_nbn_p Mpass_nbp_p}}
    {0 {Mpass_vcm_p}}
}
lappend rows {
    {1 {Mbuf_out Mbuf_diode Mbuf_out Mbuf_out Mbuf_diode Mbuf_out Mbuf_out Mbuf_diode Mbuf_out Mbuf_out Mbuf_diode Mbuf_out}}
}

lappend rows {
    {0 {Mdelay_up Mgate_up Mmirror_up Mlevel_sw Mlevel_sw Mlevel_feed_sw}}
    {1 {Mlevel_rest Mlevel_rest Mlevel_rest Mlevel_rest Mlevel_rest Mlevel_rest Mlevel_rest Mlevel_rest Mlevel_rest Mlevel_rest Mlevel_rest Mlevel_rest Mlevel_flip Mlevel_flip Mlevel_rest Mlevel_rest Mlevel_rest Mlevel_rest Mlevel_rest Mlevel_rest Mlevel_rest Mlevel_rest Mlevel_rest Mlevel_rest Mlevel_rest Mlevel_rest}}
}

# Ports in schematic order
set ports {pd pre rng rng_n irefin iref vcm vtn vsn vcn vcp vsp nap nan nbp nbn vdda vssa}

# Tap rings {net {rows}}: the matched n-channel arrays, the logic row and the n-well rows
set rings {{vssa {0 1}} {vssa {2}} {vdda {3 4 5}}}

# Resistors {name W L net net}, drawn on their sides in lanes under the bottom rail
set resistors {
    {Rlevel 1.41 93 level level_feed}
    {Rboost 1.41 82 iref boost_feed}
    {Rlift_sn 1.41 93 vsn lift_sn_feed}
    {Rlift_tn 1.41 93 vtn lift_tn_feed}
}

# Draw the resistors and take each end up to a track of its net on its own m3 column
proc extras {} {
    global resistors track reach device_left device_right
    set used {}
    set above {}
    set lane {}
    set lane_top [expr {-[u 0.5]}]
    set x $device_left
    foreach item $resistors {
        lassign $item name width length left_net right_net
        set variant [string map {. p} [format %.2f $width]]

        # Generate the resistor on its side
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__res_high_po_$variant $name w $width l $length guard 1
        select cell $name
        clockwise 90
        move to 0 0
        select cell $name
        lassign [box values] x1 y1 x2 y2

        # Find the end pads from the cell corner
        edit
        set pads {}
        foreach window [list [list $x1 [expr {$x1 + [u 5]}]] [list [expr {$x2 - [u 5]}] $x2]] {
            box values [lindex $window 0] $y1 [lindex $window 1] $y2
            select area m1
            lassign [select bbox] px1 py1 px2 py2
            lappend pads [list [expr {($px1 + $px2) / 2 - $x1}] [expr {($py1 + $py2) / 2 - $y1}]]
        }
        select clear
        select top cell
        edit

        # Start a new lane when this one is full
        if {$x + $x2 - $x1 > $device_right} {
            set above $lane
            set lane {}
            set lane_top [expr {[tcl::mathfunc::min {*}[lmap neighbour $above {lindex $neighbour 1}]] - [u 0.5]}]
            set x $device_left
        }

        # Slide right until both m3 columns clear the ones already used
        set clear 0
        while {!$clear} {
            set clear 1
            foreach pad $pads {
                foreach column $used {
                    if {abs($x + [lindex $pad 0] - $column) < [u 1.2]} {set clear 0}
                }
            }
            if {!$clear} {incr x [u 0.5]}
        }
        set y [expr {$lane_top - ($y2 - $y1)}]
        select cell $name
        move to $x $y
        set right [expr {$x + $x2 - $x1}]
        lappend lane [list $x $y $right]

        # Tie the guard ring to the rail, or to the guard of the lane above
        # The kit draws the guard's li 0.18 um inside the cell edge and 0.17 um wide.
        set guard_top [expr {$lane_top - 36}]
        foreach tie_x [list [expr {$x + [u 1.5]}] [expr {($x + $right) / 2}] [expr {$right - [u 1.5]}]] {
            set tie_top {}
            if {![llength $above]} {
                set tie_top 0
            }
            foreach neighbour $above {
                lassign $neighbour ax ay aright
                if {$tie_x > $ax + [u 1.0] && $tie_x < $aright - [u 1.0]} {
                    set tie_top [expr {$ay + 70}]
                }
            }
            if {$tie_top ne {}} {
                rect li [expr {$tie_x - 40}] [expr {$guard_top - 34}] [expr {$tie_x + 40}] $tie_top
            }
        }

        # Take each end to the lowest track of its net
        # A track is the only second metal at its height, so it can run on to the column.
        foreach pad $pads net [list $left_net $right_net] {
            set px [expr {$x + [lindex $pad 0]}]
            set py [expr {$y + [lindex $pad 1]}]
            lappend used $px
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
        set x [expr {$right + [u 0.5]}]
    }
}

source [file join [file dirname [info script]] rows.tcl]
