# Capacitor array

set unit_gap 1.6
set unit_extra_width 1.86
set contact_cover 20

# List the units in array order
proc capacitor_units {roles} {
    global capacitor plates
    set units {}
    foreach role $roles {
        if {![info exists capacitor($role)]} continue
        set params $capacitor($role)
        for {set index 0} {$index < [dict get $params units]} {incr index} {
            lassign $plates($role) top bottom
            lappend units [dict create role $role name ${role}_$index \
                model [dict get $params model] w [dict get $params w] l [dict get $params l] \
                top $top bottom $bottom]
        }
    }
    return $units
}

# Assign each unit its grid slot and lower left corner, the row above at dy
proc capacitor_grid {units left} {
    global unit_gap unit_extra_width
    set count [llength $units]
    set columns [expr {max(1, ($count + 1) / 2)}]

    # Widen the lower row until the last role has a unit there to tap
    set last [dict get [lindex $units end] role]
    set before 0
    foreach unit $units {if {[dict get $unit role] ne $last} {incr before}}
    set columns [expr {max($columns, $before + 1)}]
    set pitch_x 0
    set pitch_y 0
    foreach unit $units {
        set pitch_x [expr {max($pitch_x, [dict get $unit w] + $unit_extra_width + $unit_gap)}]
        set pitch_y [expr {max($pitch_y, [dict get $unit l] + 0.4 + $unit_gap)}]
    }
    set placed {}
    set slot 0
    foreach unit $units {
        set row [expr {$slot / $columns}]
        set column [expr {$slot % $columns}]
        if {$row == 1} {set column [expr {$columns - 1 - $column}]}
        dict set unit row $row
        dict set unit column $column
        dict set unit x [expr {$left + $column * $pitch_x}]
        dict set unit dy [expr {$row * $pitch_y}]
        lappend placed $unit
        incr slot
    }
    return [list $placed [expr {$columns * $pitch_x - $unit_gap}] [expr {2 * $pitch_y - $unit_gap}]]
}

# Find the edges of a unit's metal3 and of its top plate's metal4
proc unit_metal3 {unit bottom} {
    set x [dict get $unit x]
    set y [expr {$bottom + [dict get $unit dy]}]
    return [list $x $y [expr {$x + [dict get $unit w] + 1.86}] [expr {$y + [dict get $unit l] + 0.4}]]
}
proc unit_top_plate {unit bottom} {
    global contact_cover
    set x [dict get $unit x]
    set y [expr {$bottom + [dict get $unit dy]}]
    set w [dict get $unit w]
    set inset [expr {($w - 0.4) * (100 - $contact_cover) / 200.0}]
    return [list [expr {$x + 0.395 + $inset}] [expr {$y + 0.395}] [expr {$x + $w + 0.005 - $inset}] [expr {$y + [dict get $unit l] + 0.005}]]
}

# Choose the x of a capacitor's two taps, near where their nets arrive
#
# Tap the top plate on its metal4 strip, and the bottom plate anywhere along
# the unit at least 2 um from the top tap.
proc capacitor_taps {unit goal_top goal_bottom} {
    lassign [unit_top_plate $unit 0] x0 - x1 -
    set top_x [expr {min(max($goal_top, $x0 + 0.5), $x1 - 0.5)}]
    set low [expr {[dict get $unit x] + 1.0}]
    set high [expr {[dict get $unit x] + [dict get $unit w]}]
    set bottom_x [expr {min(max($goal_bottom, $low), $high)}]
    if {abs($top_x - $bottom_x) < 2.0} {
        if {$goal_bottom > $top_x && $top_x + 2.0 <= $high || $top_x - 2.0 < $low} {
            set bottom_x [expr {$top_x + 2.0}]
        } else {
            set bottom_x [expr {$top_x - 2.0}]
        }
    }
    return [list [snap_grid $top_x] [snap_grid $bottom_x]]
}

# Draw the units and join neighbours that share a plate's net
proc capacitor_draw {units bottom} {
    global contact_cover
    set previous ""
    foreach unit $units {
        lassign [unit_metal3 $unit $bottom] x0 y0
        box values [um $x0] [um $y0] [um $x0] [um $y0]
        magic::gencell sky130::[dict get $unit model] [dict get $unit name] \
            w [dict get $unit w] l [dict get $unit l] nx 1 ny 1 ccov $contact_cover

        # Check the kit's drawing against the expected metal3
        select cell [dict get $unit name]
        set drawn [box values]
        select clear
        lassign [unit_metal3 $unit $bottom] - - x1 y1
        if {abs([lindex $drawn 2] * 0.005 - $x1) > 0.006 || abs([lindex $drawn 3] * 0.005 - $y1) > 0.006} {
            error "capacitor_draw: [dict get $unit name] is drawn at $drawn, not up to $x1 $y1"
        }

        if {$previous ne ""} {
            join_units $previous $unit $bottom
        }
        set previous $unit
    }
}

# Join two neighbouring units' plates where their nets agree
proc join_units {first second bottom} {
    lassign [unit_metal3 $first $bottom] ax0 ay0 ax1 ay1
    lassign [unit_metal3 $second $bottom] bx0 by0 bx1 by1
    lassign [unit_top_plate $first $bottom] px0 py0 px1 py1
    lassign [unit_top_plate $second $bottom] qx0 qy0 qx1 qy1
    set same_row [expr {[dict get $first row] == [dict get $second row]}]

    # Bridge the bottom plates on metal3
    if {[dict get $first bottom] eq [dict get $second bottom]} {
        if {$same_row} {
            rect metal3 [expr {min($ax1, $bx1)}] [expr {max($ay0, $by0)}] [expr {max($ax0, $bx0)}] [expr {min($ay1, $by1)}]
        } else {
            rect metal3 [expr {max($ax0, $bx0)}] [expr {min($ay1, $by1)}] [expr {min($ax1, $bx1)}] [expr {max($ay0, $by0)}]
        }
    }

    # Bridge the top plates on metal5, through via4 near each plate's edge
    if {[dict get $first top] eq [dict get $second top]} {
        if {$same_row} {
            set y [expr {(max($py0, $qy0) + min($py1, $qy1)) / 2.0}]
            set ends [lsort -real [list [expr {($px0 + $px1) / 2.0}] [expr {($qx0 + $qx1) / 2.0}]]]
            foreach x $ends {via_stack $x $y 4 5}
            horizontal_wire 5 $y [expr {[lindex $ends 0] - 0.8}] [expr {[lindex $ends 1] + 0.8}] 1.6
        } else {
            set x [expr {(max($px0, $qx0) + min($px1, $qx1)) / 2.0}]
            if {min($px1, $qx1) - max($px0, $qx0) < 1.6} {
                error "join_units: the top plates of [dict get $first name] and [dict get $second name] do not line up"
            }
            set ends [list [expr {min($py1, $qy1) - 1.0}] [expr {max($py0, $qy0) + 1.0}]]
            foreach y $ends {via_stack $x $y 4 5}
            vertical_wire 5 $x [expr {[lindex $ends 0] - 0.8}] [expr {[lindex $ends 1] + 0.8}] 1.6
        }
    }
}

# Draw a unit's taps down to y: the top plate on metal4 straight down, the
# bottom plate through a metal3 tab below the plate and via3
proc capacitor_tap_draw {unit bottom top_x bottom_x y} {
    lassign [unit_metal3 $unit $bottom] - plate_bottom
    lassign [unit_top_plate $unit $bottom] - top_plate_bottom
    vertical_wire 4 $top_x $y [expr {$top_plate_bottom + 1.0}] 0.4
    rect metal3 [expr {$bottom_x - 0.3}] [expr {$plate_bottom - 0.9}] [expr {$bottom_x + 0.3}] [expr {$plate_bottom + 0.1}]
    via_stack $bottom_x [expr {$plate_bottom - 0.5}] 3 4 0
    vertical_wire 4 $bottom_x $y [expr {$plate_bottom - 0.5}] 0.4
}

# Plan the MOS capacitor's rows above the MIM array, fingers spread evenly
#
# Each row is one kit device of up to the fingers that fit in width, gates
# at the bottom, in a P+ ring shared with the rows beside it.
proc mos_capacitor_plan {params width} {
    global ring_width row_inset
    set pitch [expr {[dict get $params l] + 0.29}]
    set fingers [dict get $params fingers]
    set fit [expr {int(($width - 2 * ($ring_width + $row_inset) - 0.29) / $pitch)}]
    if {$fit < 1} {
        error "mos_capacitor_plan: no finger of [dict get $params l] um fits in $width um"
    }
    set rows [expr {($fingers + $fit - 1) / $fit}]
    set per_row [expr {($fingers + $rows - 1) / $rows}]
    set counts {}
    for {set left $fingers} {$left > 0} {incr left -$per_row} {
        lappend counts [expr {min($per_row, $left)}]
    }
    set right [snap_grid [expr {2 * ($ring_width + $row_inset) + $per_row * $pitch + 0.29}]]
    set row_height [expr {2 * $ring_width + 1.2 + [dict get $params w] + 0.6}]
    return [dict create counts $counts right $right row_height $row_height]
}

# Draw the MOS capacitor's rows from y = bottom, gates to VOUT, sources, drains and rings to VSS
#
# Each row's gates join on a metal2 bar, and the bars on a metal2 riser at
# vout_x that turns down on metal4 to VOUT's track in channel name. The
# rings' right side takes VSS on metal3 to vss_x, and down on metal4 to VSS's track.
proc mos_capacitor_draw {params plan bottom vout_x vss_x name} {
    global ring_width row_inset
    set right [dict get $plan right]
    set row_height [dict get $plan row_height]
    set w [dict get $params w]
    set ring_bottom $bottom
    set bars {}
    set index 0
    foreach count [dict get $plan counts] {
        set row_params [dict replace $params fingers $count]
        set edge [expr {$ring_bottom + $ring_width + 1.2 + $w}]
        set ring_top [expr {$edge + 0.6 + $ring_width}]
        set ring_line [expr {$ring_top - $ring_width / 2.0}]
        set gate_x [snap_grid [expr {$ring_width + $row_inset + [mos_width $row_params] / 2.0}]]
        set pins [mos_pins MC_$index $row_params $gate_x [expr {$edge - $w / 2.0}] bottom 0]
        mos_place $pins

        # Tie sources and drains up to the ring
        foreach x [concat [dict get $pins drains] [dict get $pins sources]] {
            rect metal1 [expr {$x - 0.115}] [expr {$edge - 0.1}] [expr {$x + 0.115}] $ring_line
        }

        # Join the gates on metal2
        set y [expr {[dict get $pins contact_y] - 0.45}]
        foreach x [dict get $pins gates] {
            rect metal1 [expr {$x - 0.16}] $y [expr {$x + 0.16}] [dict get $pins contact_y]
            via_stack $x $y 1 2
        }
        horizontal_wire 2 $y [expr {[lindex [dict get $pins gates] 0] - 0.2}] [expr {$vout_x + 0.2}] 0.4
        lappend bars $y

        tap_ring p 0 $ring_bottom $right $ring_top
        set ring_bottom [expr {$ring_top - $ring_width}]
        incr index
    }

    # Take the gates' riser down to VOUT
    set low [lindex $bars 0]
    vertical_wire 2 $vout_x $low [lindex $bars end] 0.4
    via_stack $vout_x $low 2 4
    channel_from_above $name VOUT $vout_x $low

    # Take the rings down to VSS
    set y [expr {$bottom + $row_height / 2.0}]
    set ring_right [expr {$right - $ring_width / 2.0}]
    via_stack $ring_right $y 1 3
    horizontal_wire 3 $y [expr {$ring_right - 0.2}] [expr {$vss_x + 0.2}] 0.4
    via_stack $vss_x $y 3 4
    channel_from_above $name VSS $vss_x $y
    return [expr {$ring_bottom + $ring_width}]
}
