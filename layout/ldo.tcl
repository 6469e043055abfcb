# ldo layout

# Load the procedures beside this script
set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir primitives.tcl]

# Read both cells and the places their scripts noted
#
# Share the kit cells that both hold: the kit names a generated cell by a
# hash of its parameters, so equal names are equal drawings.
set cell ldo
puts "ldo layout: drawing $cell from $layout_gds/ldo_core.gds and $layout_gds/ldo_bias.gds"
foreach part {ldo_core ldo_bias} {
    foreach file [list $layout_gds/$part.gds $layout_places/$part.places.tcl] {
        if {![file exists $file]} {error "ldo layout: $file is missing; draw $part first"}
    }
    source $layout_places/$part.places.tcl
}
gds noduplicates true
gds read $layout_gds/ldo_core.gds
gds read $layout_gds/ldo_bias.gds

# Give the 5 V cells back their HVI rectangles
#
# Magic reads HVI only to find thick-oxide devices, and would write it anew
# from their diffusion, with its notches.
foreach part {ldo_core ldo_bias} {
    if {[info exists ${part}_place(hvi)]} {
        load $part
        hvi_mark [set ${part}_place(hvi)]
        puts "ldo layout: HVI over [llength [set ${part}_place(hvi)]] rings of $part"
    }
}

# Open the cell, refusing a stale copy on disk
cell_open $cell

# Measure a cell as read from GDS, in um
#
# Use this box, not the one where the cell was drawn: there the kit's cells
# carry boxes of their own, a little larger than their drawing.
proc cell_box {child} {
    global cell
    load $child
    select top cell
    set box {}
    foreach value [box values] {lappend box [expr {$value * 0.005}]}
    select clear
    load $cell
    return $box
}

# Turn a rectangle a quarter clockwise about the origin, then shift it
#
# Magic's orientation 90 maps x, y to y, -x.
proc quarter_turn {rectangle dx dy} {
    lassign $rectangle x0 y0 x1 y1
    return [list [expr {$y0 + $dx}] [expr {-$x1 + $dy}] [expr {$y1 + $dx}] [expr {-$x0 + $dy}]]
}

# Place an instance by its origin, and check that it lands on its box
proc instance_place {child name orientation x y} {
    set own [cell_box $child]
    if {$orientation eq "90"} {set own [quarter_turn $own 0 0]}
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $child $orientation child 0 0
    identify $name
    select cell $name
    set drawn [box values]
    select clear
    foreach value $drawn expected $own offset [list $x $y $x $y] {
        if {abs($value * 0.005 - $expected - $offset) > 0.003} {
            error "ldo layout: $name is placed at $drawn, not with its origin at $x, $y um"
        }
    }
}

# Set the gap between the cells, and the room under the reference for its wires
set gap 2.0
set under 2.0

# Place the core at the origin
#
# Turn the reference a quarter clockwise and place it left of the core:
# its top channel faces the core, and its ports, at its right end, come
# to its lower end, over the core's bottom channel.
lassign [cell_box ldo_core] core_left core_bottom
lassign [quarter_turn [cell_box ldo_bias] 0 0] - bias_bottom bias_right
set bias_dx [snap_grid [expr {$core_left - $gap - $bias_right}]]
set bias_dy [snap_grid [expr {$core_bottom + $under - $bias_bottom}]]
instance_place ldo_core core 0 0 0
instance_place ldo_bias bias 90 $bias_dx $bias_dy
puts [format "ldo layout: core at the origin, reference turned a quarter at %.2f, %.2f um" $bias_dx $bias_dy]

# Move a noted place of the reference into the top cell
proc bias_place {key} {
    global ldo_bias_place bias_dx bias_dy
    set value $ldo_bias_place($key)
    return [list {*}[lrange $value 0 end-4] {*}[quarter_turn [lrange $value end-3 end] $bias_dx $bias_dy]]
}

# Tie VIN on metal1 from the reference's PMOS ring straight to the core's, across the reference's top channel
#
# The reference's PMOS ring now stands upright: its side that faced the top
# channel faces the core. Refuse rings that do not overlap in height.
lassign [bias_place pmos_ring] - bias_low bias_right bias_high
lassign $ldo_core_place(pmos_ring) core_ring_left core_low - core_high
set low [expr {max($bias_low, $core_low) + 0.5}]
set high [expr {min($bias_high, $core_high) - 0.5}]
if {$low > $high} {
    error "ldo layout: the reference's PMOS ring ($bias_low to $bias_high um) and the core's ($core_low to $core_high um) do not overlap in height"
}
set y [expr {($low + $high) / 2.0}]
horizontal_wire 1 $y [expr {$bias_right - 0.35}] [expr {$core_ring_left + 0.35}] 0.5

# Tie VSS on metal1 from the reference's port down, under the reference, and up into the core's NMOS ring
lassign [bias_place port,VSS] - x0 y0 x1
set port_x [expr {($x0 + $x1) / 2.0}]
set wire_y [expr {$core_bottom + $under / 2.0 + 0.3}]
lassign $ldo_core_place(nmos_ring) core_ring_left core_low - core_high
set core_y [expr {$core_low + 1.0}]
set jog_x [expr {$core_left - $gap / 2.0}]
vertical_wire 1 $port_x [expr {$wire_y - 0.25}] [expr {$y0 + 0.1}] 0.29
horizontal_wire 1 $wire_y [expr {$port_x - 0.145}] [expr {$jog_x + 0.25}] 0.5
vertical_wire 1 $jog_x [expr {$wire_y - 0.25}] [expr {$core_y + 0.25}] 0.5
horizontal_wire 1 $core_y [expr {$jog_x - 0.25}] [expr {$core_ring_left + 0.35}] 0.5

# Take IBIAS on metal3 from the reference's port down and along to the core's
lassign [bias_place port,IBIAS] - x0 y0 x1
lassign $ldo_core_place(port,IBIAS) - core_x0 core_y0 - core_y1
set port_x [expr {($x0 + $x1) / 2.0}]
set wire_y [expr {($core_y0 + $core_y1) / 2.0}]
vertical_wire 3 $port_x [expr {$wire_y - 0.2}] [expr {$y0 + 0.1}] 0.4
horizontal_wire 3 $wire_y [expr {$port_x - 0.2}] [expr {$core_x0 + 0.5}] 0.4
net_label IBIAS metal3 [expr {$port_x - 0.2}] [expr {$wire_y - 0.2}] [expr {$port_x + 0.2}] [expr {$wire_y + 0.2}]
puts "ldo layout: VIN, VSS and IBIAS joined"

# Label the ports in the schematic's order, on metal over the core's
set index 1
foreach net {VIN VSS VREF FB VOUT} {
    port_label $net {*}$ldo_core_place(port,$net) $index
    incr index
}

# Report the size, write the places and the GDS
cell_write $cell layout/ldo.tcl
quit -noprompt
