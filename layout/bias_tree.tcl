# bias_tree layout

# Load the procedures beside this script
set layout_dir [file dirname [file normalize [info script]]]
foreach part {primitives devices channels rows tree} {
    source [file join $layout_dir $part.tcl]
}

# Read the sizes and nets
source build/layout/bias_tree.tcl
set cell $design(cell)
puts "bias_tree layout: drawing $cell from build/layout/bias_tree.tcl"

# Sort the devices by family, in the generator's order
set by_family [dict create]
foreach name $devices {
    dict lappend by_family [dict get $device($name) family] $name
}
foreach family [dict keys $by_family] {
    if {$family ni {MR MRC MP MPC MNB MBP MBQ MBN}} {
        error "bias_tree layout: no row takes the family $family"
    }
}
proc family {name} {
    global by_family
    if {[dict exists $by_family $name]} {return [dict get $by_family $name]}
    return {}
}
foreach name {MR MP} {
    if {[llength [family $name]] == 0} {error "bias_tree layout: the design has no $name devices"}
}

# Make a row of kind n or p from its units
proc row_new {name kind units matched} {
    set rail [expr {$kind eq "n" ? "VSS" : "VIN"}]
    return [dict create name $name ring $kind rail $rail units $units matched $matched]
}

# List each group's matched devices, its diode first
proc group_devices {group} {
    global device
    set diode MP$group
    if {$diode ni [family MP]} {error "bias_tree layout: group $group has no diode $diode"}
    set names [list $diode]
    foreach name [family MP] {
        if {$name ne $diode && [dict get $device($name) gate] eq "group$group"} {lappend names $name}
    }
    return $names
}

# Build the rows, lowest first, with the root mirror and each group in a number of rows
#
# NMOS ring: the root mirror, IREF's diode MR0 in the middle and one copy a
# group around it, then MNB, the root cascodes and the MBN stack. PMOS ring:
# each group's diode and outputs interleaved in matched rows, then the
# branch cascodes with MBP and MBQ. Each matched row has a dummy at both
# ends.
proc tree_rows {root_rows group_rows} {
    global design
    set rows {}
    foreach units [matched_rows [family MR] VSS root $root_rows] {
        lappend rows [row_new root n $units 1]
    }
    set plain {}
    foreach name [concat [family MNB] [family MRC] [family MBN]] {lappend plain [plain_unit $name]}
    if {[llength $plain] > 0} {lappend rows [row_new bias n $plain 0]}
    for {set group 0} {$group < $design(groups)} {incr group} {
        foreach units [matched_rows [group_devices $group] VIN group$group $group_rows] {
            lappend rows [row_new group$group p $units 1]
        }
    }
    set plain {}
    foreach name [concat [family MPC] [family MBP] [family MBQ]] {lappend plain [plain_unit $name]}
    if {[llength $plain] > 0} {lappend rows [row_new cascode p $plain 0]}
    return $rows
}

# Choose the row counts that give the smallest estimated area, the fewest rows on a tie
set best ""
foreach root_rows [matched_row_counts [family MR]] {
    foreach group_rows [matched_row_counts [group_devices 0]] {
        set area [rows_area [tree_rows $root_rows $group_rows]]
        if {$best eq "" || $area < [lindex $best 0] - 1e-6} {
            set best [list $area $root_rows $group_rows]
        }
    }
}
lassign $best area root_rows group_rows
puts [format "bias_tree layout: root mirror in %d row(s), each group in %d, some %.0f um2 estimated" $root_rows $group_rows $area]
set rows [tree_rows $root_rows $group_rows]

# Refuse a device that no row holds
set drawn {}
foreach row $rows {
    foreach unit [dict get $row units] {lappend drawn [dict get $unit name]}
}
foreach name $devices {
    if {$name ni $drawn && [lsearch -glob $drawn ${name}_*] < 0} {
        error "bias_tree layout: $name is in no row"
    }
}

# Turn each row's units to share columns, and find the longest row
set widest 0
set turned {}
foreach row $rows {
    dict set row units [row_orient [dict get $row units]]
    set widest [expr {max($widest, [row_length [dict get $row units]])}]
    lappend turned $row
}
set inner_left [expr {$ring_width + $row_inset}]
set right [snap_grid [expr {$inner_left + $widest + $row_inset + $ring_width}]]

# Centre each row between the rings' sides and find its gate bars
set placed {}
foreach row $turned {
    set units [dict get $row units]
    set x0 [expr {$inner_left + ($widest - [row_length $units]) / 2.0}]
    lassign [row_place_x $units $x0] units
    dict set row units $units
    dict set row bars [row_bars $row]
    lappend placed $row
}
set rows [rows_sides $placed]
puts [format "bias_tree layout: %d rows, the longest %.2f um" [llength $rows] $widest]
foreach row $rows {
    set names {}
    foreach unit [dict get $row units] {
        if {[dict get $unit shared]} {lappend names .}
        lappend names [dict get $unit name]
    }
    puts "bias_tree layout: row [dict get $row name]: $names"
}

# Gather the nets, choose their lanes and plan the tracks over each row
#
# IREF leaves at the bottom edge, each output at the top.
set ports [dict create IREF bottom]
for {set output 0} {$output < $design(outputs)} {incr output} {
    dict set ports OUT$output top
}
nets_gather $rows $ports
set lanes [lanes_plan [llength $rows] 1.0 [expr {$right - 1.0}]]
bands_plan bias_tree $rows $lanes
puts "bias_tree layout: [dict size $lanes] lanes for [llength $routed] nets"

# Stack the rows in their rings
lassign [rows_stack $rows] rows rings straps
lassign [dict get $rings n] nmos_bottom nmos_top
lassign [dict get $rings p] pmos_bottom pmos_top
set top [expr {$pmos_top + 0.18}]

# Open the cell, refusing a stale copy on disk
cell_open $cell

# Draw the rows, their tracks and the columns' joins to them
set contacts {}
set index 0
foreach row $rows {
    lappend contacts [row_draw_tree $row]
    channel_place band$index [dict get $row band_low]
    channel_draw band$index
    row_pins_draw $row band$index
    incr index
}
bars_join $contacts
puts "bias_tree layout: rows drawn"

# Draw the lanes
lanes_draw $lanes $contacts [dict create top $top bottom 0]
puts "bias_tree layout: lanes drawn"

# Ring the NMOS rows in P+ (VSS), the PMOS rows in an N-well with N+ (VIN)
tap_ring p 0 $nmos_bottom $right $nmos_top
tap_ring n 0 $pmos_bottom $right $pmos_top
rect nwell -0.18 [expr {$pmos_bottom - 0.18}] [expr {$right + 0.18}] $top

# Draw the rail straps between rows, joined to the rings' sides
foreach {kind y} $straps {
    strap_draw [expr {$kind eq "n" ? "p" : "n"}] $y $right
}

# Label the ports in the schematic's order
#
# VIN lies on the PMOS ring's top side, VSS on the NMOS ring's bottom side,
# IREF and the outputs at their lanes' ends on metal4.
set line [expr {$pmos_top - $ring_width / 2.0}]
port_label VIN metal1 [expr {$right - 2.0}] [expr {$line - 0.145}] $right [expr {$line + 0.145}] 1
set line [expr {$nmos_bottom + $ring_width / 2.0}]
port_label VSS metal1 [expr {$right - 2.0}] [expr {$line - 0.145}] $right [expr {$line + 0.145}] 2
set index 3
foreach net [concat IREF [lsort -dictionary [lsearch -all -inline [dict keys $ports] OUT*]]] {
    set x [dict get $lanes $net]
    if {[dict get $ports $net] eq "top"} {
        port_label $net metal4 [expr {$x - 0.2}] [expr {$top - 0.6}] [expr {$x + 0.2}] $top $index
    } else {
        port_label $net metal4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.6 $index
    }
    incr index
}

# Note the rings
place_note nmos_ring 0 $nmos_bottom $right $nmos_top
place_note pmos_ring 0 $pmos_bottom $right $pmos_top

# Report the size, write the places and the GDS
cell_write $cell layout/bias_tree.tcl
quit -noprompt
