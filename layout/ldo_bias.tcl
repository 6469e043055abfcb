# ldo_bias layout

# Load the procedures beside this script
set layout_dir [file dirname [file normalize [info script]]]
foreach part {primitives devices channels rows} {
    source [file join $layout_dir $part.tcl]
}

# Read the sizes and their flavour
set cell ldo_bias
sizes_read $cell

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
    MT0 {ctat_gate reference_n VSS}
    MT1 {ctat_gate ctat_source VIN}
    MT2 {IBIAS ctat_gate ctat_source}
}

# Order the rows; after each device, the nets whose trunks pass its gap
#
# A trunk in the NMOS row joins the bottom and middle channels, one in the
# PMOS row the middle and top channels. Keep MQ5 at the right, next to the
# IBIAS port. The start-up group (MS1 to MS4) and the CTAT branch (MT0 to
# MT2 and RT) are absent when the design file has none.
set nmos_row [present {MQ1 reference_n MQ2 reference_source MS2 start MS1 {} MT0 ctat_source}]
set pmos_row [present {MS4 {} MS3 reference_n MQ3 {} MQ4 reference_p MT1 {ctat_source ctat_gate} MT2 {} MQ5 {}}]
foreach name {MQ1 MQ2 MQ3 MQ4 MQ5} {
    if {![info exists transistor($name)]} {
        error "ldo_bias layout: the design file has no $name"
    }
}

# Refuse a CTAT branch that is neither whole nor absent
set ctat_found {}
foreach name {MT0 MT1 MT2} {
    if {[info exists transistor($name)]} {lappend ctat_found $name}
}
if {[info exists resistor(RT)]} {lappend ctat_found RT}
set ctat [expr {[llength $ctat_found] == 4}]
if {!$ctat && [llength $ctat_found] > 0} {
    error "ldo_bias layout: the CTAT branch has only $ctat_found of MT0, MT1, MT2 and RT"
}

# Open the cell, refusing a stale copy on disk
cell_open $cell

# Draw the resistor chain first, its top at y = 0, since its start is a pin of the bottom channel
set chain [bleeder_draw RQ RQ $resistor(RQ) 0 0]
lassign [dict get $chain start] chain_x chain_y
puts "ldo_bias layout: resistor chain drawn"

# Draw RT 1 um under RQ's ring, both ends free
#
# Its start takes VIN, its end ctat_source.
set chain_gap 1.0
if {$ctat} {
    set ctat_top [expr {[dict get $chain bottom] - $chain_gap}]
    set ctat_chain [bleeder_draw RT RT $resistor(RT) 0 $ctat_top free]
    lassign [dict get $ctat_chain start] ctat_start_x ctat_start_y
    lassign [dict get $ctat_chain end] ctat_end_x ctat_end_y
    puts "ldo_bias layout: CTAT resistor chain drawn"
}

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
if {$ctat} {
    if {$ctat_end_x > $right - 0.5} {
        error "ldo_bias layout: RT's end at $ctat_end_x um lies beyond the rows, which end at $right um"
    }
    channel_reach bottom ctat_source $ctat_end_x
}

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

# Take the chain's start, reference_source, up into the bottom channel, and tie its ring to the NMOS ring
chain_join $chain reference_source $right $nmos_ring_bottom
puts "ldo_bias layout: resistor chain joined"

# Join RT: its end up into the bottom channel, its ring to RQ's, its start to VIN
#
# VIN comes down on metal2 along the left ring lines, from the PMOS ring
# over the NMOS ring and both chains' rings, to RT's start.
if {$ctat} {
    via_stack $ctat_end_x $ctat_end_y 1 2
    channel_from_below bottom ctat_source $ctat_end_x $ctat_end_y

    # Tie RT's ring to RQ's on metal1 at both ends
    lassign [dict get $chain ring_bottom] - - upper_y
    lassign [dict get $ctat_chain ring_top] ring_x0 ring_x1 lower_y
    foreach x [list $ring_x0 $ring_x1] {
        rect metal1 [expr {$x - 0.3}] $lower_y [expr {$x + 0.3}] $upper_y
    }

    # Take VIN from the PMOS ring's left side down to RT's start
    set x [expr {$ring_width / 2.0}]
    set y [expr {($pmos_ring_bottom + $pmos_ring_top) / 2.0}]
    via_stack $x $y 1 2
    vertical_wire 2 $x $ctat_start_y $y 0.3
    horizontal_wire 2 $ctat_start_y [expr {$x - 0.15}] $ctat_start_x 0.3
    via_stack $ctat_start_x $ctat_start_y 1 2
    puts "ldo_bias layout: CTAT resistor chain joined"
}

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
