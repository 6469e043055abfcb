# ldo_bias layout

# Load the procedures beside this script
set layout_dir [file dirname [file normalize [info script]]]
foreach part {primitives devices channels rows} {
    source [file join $layout_dir $part.tcl]
}

# Read the sizes
source build/layout/ldo_core.tcl
set cell ldo_bias
puts "ldo_bias layout: drawing $cell from build/layout/ldo_core.tcl"

# Connect each transistor as the schematic's generator does: drain gate source
array set terminal {
    MQ1 {reference_n reference_n VSS}
    MQ2 {reference_p reference_n reference_source}
    MQ3 {reference_n reference_p VIN}
    MQ4 {reference_p reference_p VIN}
    MQ5 {IBIAS reference_p VIN}
    MS1 {reference_p start VSS}
    MS2 {start reference_n VSS}
    MS3 {start reference_n start_stack}
    MS4 {start_stack reference_n VIN}
}

# Order the rows; after each device, the nets whose trunks pass its gap
#
# A trunk in the NMOS row joins the bottom and middle channels, one in the
# PMOS row the middle and top channels. Keep MQ5 at the right, next to the
# IBIAS port. The start-up group (MS1 to MS4) is absent when the design
# file has none.
set nmos_row [present {MQ1 reference_n MQ2 reference_source MS2 start MS1 {}}]
set pmos_row [present {MS4 {} MS3 reference_n MQ3 {} MQ4 reference_p MQ5 {}}]
foreach name {MQ1 MQ2 MQ3 MQ4 MQ5} {
    if {![info exists transistor($name)]} {
        error "ldo_bias layout: the design file has no $name"
    }
}

# Open the cell, refusing a stale copy on disk
cell_open $cell

# Draw the resistor chain first, its top at y = 0, since its start is a pin of the bottom channel
set chain [bleeder_draw RQ RQ $resistor(RQ) 0 0]
lassign [dict get $chain start] chain_x chain_y
puts "ldo_bias layout: resistor chain drawn"

# Lay out x: both rows from the left ring
lassign [rows_x $nmos_row $pmos_row] nmos_x nmos_trunks pmos_x pmos_trunks right
puts [format "ldo_bias layout: rows end at %.2f um" $right]

# Collect the pins, the trunks, the IBIAS port at the right edge and the chain's start
foreach name {bottom middle top} {channel_new $name}
rows_collect $nmos_row $nmos_x $pmos_row $pmos_x
dict for {net x} $nmos_trunks {
    foreach name {bottom middle} {channel_reach $name $net $x}
}
dict for {net x} $pmos_trunks {
    foreach name {middle top} {channel_reach $name $net $x}
}
channel_reach middle IBIAS [expr {$right - 0.2}]
channel_reach bottom reference_source $chain_x

# Plan the channels
channels_plan ldo_bias {bottom middle top}

# Lay out y: channels and rows above the chain
lassign [rows_place $nmos_row $pmos_row 0.5] nmos_ring_bottom nmos_top nmos_ring_top pmos_ring_bottom pmos_bottom pmos_ring_top
puts "ldo_bias layout: rows and channels placed"

# Draw the NMOS row in its P+ ring, the PMOS row in its N-well and N+ ring
row_draw n $nmos_row $nmos_x $right $nmos_ring_bottom $nmos_top $nmos_ring_top
row_draw p $pmos_row $pmos_x $right $pmos_ring_bottom $pmos_bottom $pmos_ring_top
puts "ldo_bias layout: rows drawn"

# Draw the channels and the trunks between them
foreach name {bottom middle top} {channel_draw $name}
dict for {net x} $nmos_trunks {trunk $net $x {bottom middle}}
dict for {net x} $pmos_trunks {trunk $net $x {middle top}}

# Take the chain's start, reference_source, up into the bottom channel
via_stack $chain_x $chain_y 1 2
channel_from_below bottom reference_source $chain_x $chain_y

# Tie the chain's ring to the NMOS ring on metal1 at both ends
lassign [dict get $chain ring_top] ring_x0 ring_x1 ring_y
set ring_x1 [expr {min($ring_x1, $right - 0.3)}]
foreach x [list $ring_x0 $ring_x1] {
    rect metal1 [expr {$x - 0.3}] $ring_y [expr {$x + 0.3}] [expr {$nmos_ring_bottom + 0.2}]
}
puts "ldo_bias layout: resistor chain joined"

# Label the ports in the schematic's order, all at the right end
#
# VIN lies on the PMOS ring's top side, VSS on the NMOS ring's bottom side,
# IBIAS on its track's end at the right edge.
set line [expr {$pmos_ring_top - $ring_width / 2.0}]
port_label VIN metal1 [expr {$right - 2.0}] [expr {$line - 0.145}] $right [expr {$line + 0.145}] 1
set line [expr {$nmos_ring_bottom + $ring_width / 2.0}]
port_label VSS metal1 [expr {$right - 2.0}] [expr {$line - 0.145}] $right [expr {$line + 0.145}] 2
set y [channel_y middle IBIAS]
port_label IBIAS metal3 [expr {$right - 1.0}] [expr {$y - 0.2}] $right [expr {$y + 0.2}] 3

# Note the rings that the top cell joins
place_note nmos_ring 0 $nmos_ring_bottom $right $nmos_ring_top
place_note pmos_ring 0 $pmos_ring_bottom $right $pmos_ring_top

# Report the size, write the places and the GDS
cell_write $cell layout/ldo_bias.tcl
quit -noprompt
