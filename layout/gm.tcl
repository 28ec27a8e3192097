# gm transconductor layout

set cell gm

# Sizes {type W L}, W in total over the units of a device
set pair      {nfet_01v8_lvt 6.16 7.79}
set dda       {nfet_01v8_lvt 3 6}
set sink      {nfet_01v8 6 17.3}
set tail      {nfet_01v8 10.4 4}
set dda_tail  {nfet_01v8 16 4}
set ncascode  {nfet_01v8 8 1}
set nswitch   {nfet_01v8 1 0.15}
set fold      {pfet_01v8 18.65 3}
set steer     {pfet_01v8_lvt 23 4.18}
set diode     {pfet_01v8_lvt 41 4.18}
set pcascode  {pfet_01v8_lvt 16 1}
set pswitch   {pfet_01v8 10 0.35}

# Cross capacitors {W L}, slice A and slice B
set cross_a {9.3 9.3}
set cross_b {9.3 9.3}

# Degeneration stripes {W L}, and stripes a slice
set resistor {0.35 47.5}
set stripes 5

source [file join [file dirname [info script]] gm_table.tcl]

# Ports in schematic order
set ports {inp inn outp outn senp senn vcm vtn vsn vcn vcp vsp rng rng_n vdda vssa}

# Tap rings {net {rows}}: the matched pairs, and the n-well row
set rings {{vssa {2 3}} {vdda {4}}}

source [file join [file dirname [info script]] rows.tcl]
