# Bias tree rows and routing
#
# A row is a list of units, each one kit device placed by mos_place: a dict
# of its instance name, its params (model w l fingers), the net of each
# diffusion column from the left and the net of its gate. Neighbours whose
# facing columns carry one net and whose widths agree share that column, as
# the kit's own fingers do; others stand device_gap apart.
#
# The rows stack in two rings, NMOS below and PMOS above, with no channel
# between them. Each row's columns reach metal3 tracks laid over the row
# itself, and a net's tracks, gate bars and port meet on one vertical metal4
# lane. The lowest row of a ring faces its sources and drains down, the next
# up, and so on, so that neighbouring rows share a rail strap between their
# diffusions or face each other with their gate bars.

# Set the spacings: lanes, straps, rows apart and rows to their rings
set lane_pitch 0.8
set lane_width 0.4
set strap_width 0.4
set strap_gap 1.0
set gate_gap 1.3
set ring_gap 0.6
set side_inset 0.6
set gate_inset 1.25
set track_inset 0.6

# Make one unit
proc unit_new {name params columns gate} {
    return [dict create name $name params $params columns $columns gate $gate]
}

# Split a matched device into equal units: pairs of fingers around their drain, or single fingers when the count is odd
proc matched_units {name} {
    global device transistor
    set nets $device($name)
    set params $transistor([dict get $nets family])
    set fingers [dict get $params fingers]
    set drain [dict get $nets drain]
    set source [dict get $nets source]
    set units {}
    if {$fingers % 2} {
        for {set index 0} {$index < $fingers} {incr index} {
            lappend units [unit_new ${name}_$index [dict replace $params fingers 1] [list $source $drain] [dict get $nets gate]]
        }
    } else {
        for {set index 0} {$index < $fingers / 2} {incr index} {
            lappend units [unit_new ${name}_$index [dict replace $params fingers 2] [list $source $drain $source] [dict get $nets gate]]
        }
    }
    return $units
}

# Make a device one unit, its drains on the even columns
proc plain_unit {name} {
    global device transistor
    set nets $device($name)
    set params $transistor([dict get $nets family])
    set columns {}
    for {set column 0} {$column <= [dict get $params fingers]} {incr column} {
        lappend columns [dict get $nets [expr {$column % 2 ? "source" : "drain"}]]
    }
    return [unit_new $name $params $columns [dict get $nets gate]]
}

# Order several devices' units symmetrically about a row's middle
#
# counts gives each device's number of units in the row. Each device's
# units come in pairs, one on either side, dealt from the ends inwards so
# that the first device's lie nearest the middle. A device with an odd count
# puts one unit in the middle, the first device's in the very middle and the
# others alternately left and right of it. Returns the device indices in
# order.
proc symmetric_order {counts} {
    set count [llength $counts]

    # Deal the left half from the end inwards
    set left {}
    set dealt [lrepeat $count 0]
    set more 1
    while {$more} {
        set more 0
        for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
            if {[lindex $dealt $index] < [lindex $counts $index] / 2} {
                lappend left $index
                lset dealt $index [expr {[lindex $dealt $index] + 1}]
                set more 1
            }
        }
    }

    # Put the odd units outwards from the middle
    set middle {}
    set position 0
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $counts $index] % 2 == 0} continue
        if {$position % 2} {
            set middle [linsert $middle 0 $index]
        } else {
            lappend middle $index
        }
        incr position
    }
    return [concat $left $middle [lreverse $left]]
}

# Hand out each device's units in the order of a sequence of device indices
proc units_by_sequence {unit_lists sequence} {
    set next [lrepeat [llength $unit_lists] 0]
    set units {}
    foreach index $sequence {
        lappend units [lindex $unit_lists $index [lindex $next $index]]
        lset next $index [expr {[lindex $next $index] + 1}]
    }
    return $units
}

# List the row counts that split matched devices' units equally among the rows
proc matched_row_counts {names} {
    set units [llength [matched_units [lindex $names 0]]]
    set counts {}
    for {set rows 1} {$rows <= $units} {incr rows} {
        if {$units % $rows == 0} {lappend counts $rows}
    }
    return $counts
}

# Draw matched devices in a number of rows, with a dummy at each end of each
#
# Every row holds the same number of each device's units, so that each
# device's centroid lies at the middle of the rows in y. In x, an even
# number of rows alternates one symmetric order with its mirror image. As
# many rows as devices, with one unit of each device in each row, shift the
# order a place each row, so that each device takes each place once (a Latin
# square). Rows holding an even number of each device's units repeat the
# symmetric order, which pairs them about the middle. Otherwise the rows but
# the last alternate as for an even number, and the last, alone, centres
# only the first device exactly. A dummy has the width and length of its
# neighbour, and its gate and both columns on the rail. Returns the rows'
# unit lists, lowest first.
proc matched_rows {names rail label rows} {
    set lists {}
    foreach name $names {lappend lists [matched_units $name]}
    set units [llength [lindex $lists 0]]
    foreach list $lists name $names {
        if {[llength $list] != $units} {error "matched_rows: $name has [llength $list] units, not $units as [lindex $names 0]"}
    }
    if {$units % $rows} {error "matched_rows: $units units a device do not split into $rows rows"}
    set share [expr {$units / $rows}]
    set devices [llength $names]
    set order [symmetric_order [lrepeat $devices $share]]

    # Choose each row's order
    set orders {}
    if {$rows % 2 == 1 && $share == 1 && $rows == $devices && $rows > 1} {
        for {set row 0} {$row < $rows} {incr row} {
            lappend orders [concat [lrange $order $row end] [lrange $order 0 [expr {$row - 1}]]]
        }
    } elseif {$rows % 2 == 1 && $share % 2 == 0} {
        for {set row 0} {$row < $rows} {incr row} {lappend orders $order}
    } else {
        for {set row 0} {$row < $rows} {incr row} {
            if {$row % 2 == 1} {
                lappend orders [lreverse $order]
            } else {
                lappend orders $order
            }
        }
    }

    # Hand out the units and add the dummies
    set sequence [concat {*}$orders]
    set all [units_by_sequence $lists $sequence]
    set length [llength $order]
    set finished {}
    for {set row 0} {$row < $rows} {incr row} {
        set units [lrange $all [expr {$row * $length}] [expr {($row + 1) * $length - 1}]]
        set left [dict replace [dict get [lindex $units 0] params] fingers 1]
        set right [dict replace [dict get [lindex $units end] params] fingers 1]
        set units [linsert $units 0 [unit_new ${label}_${row}_dummy_left $left [list $rail $rail] $rail]]
        lappend units [unit_new ${label}_${row}_dummy_right $right [list $rail $rail] $rail]
        lappend finished $units
    }
    return $finished
}

# Estimate the area of a stack of rows, for choosing row counts
#
# A row takes its longest device's width or, when its devices hold more
# drain nets than that width has room for tracks, the tracks' height, plus
# 1.2 um to its neighbour; the rings add 4 um in y and 2.6 um in x.
proc rows_area {rows} {
    global track_pitch track_inset ring_width row_inset
    set longest 0
    set height 4.0
    foreach row $rows {
        set units [row_orient [dict get $row units]]
        set longest [expr {max($longest, [row_length $units])}]
        set widest 0
        set nets {}
        foreach unit $units {
            set widest [expr {max($widest, [dict get $unit params w])}]
            foreach net [dict get $unit columns] {
                if {$net ne [dict get $row rail] && $net ni $nets} {lappend nets $net}
            }
        }
        if {[dict get $row matched]} {
            set widest [expr {max($widest, 2 * $track_inset + ([llength $nets] - 1) * $track_pitch)}]
        }
        set height [expr {$height + $widest + 1.2}]
    }
    return [expr {($longest + 2 * ($ring_width + $row_inset)) * $height}]
}

# Return a unit's columns, reversed when turned
proc unit_columns {unit turn} {
    if {$turn} {return [lreverse [dict get $unit columns]]}
    return [dict get $unit columns]
}

# Tell whether two neighbouring units can share the column between them
proc units_share {left right} {
    set left_params [dict get $left params]
    set right_params [dict get $right params]
    return [expr {[dict get $left_params model] eq [dict get $right_params model]
        && [dict get $left_params w] == [dict get $right_params w]
        && [lindex [dict get $left columns] end] eq [lindex [dict get $right columns] 0]}]
}

# Turn units end for end so that the most neighbours share a column
#
# A kit device is symmetric, so turning one only reverses its columns' nets,
# and only units whose end columns differ are worth turning. Among the turns
# with fewest breaks, keep the one whose breaks lie most nearly mirrored
# about the row's middle. Rows with more than 12 such units take the first
# turns found with fewest breaks.
proc row_orient {units} {
    set count [llength $units]
    set free {}
    for {set index 0} {$index < $count} {incr index} {
        set columns [dict get [lindex $units $index] columns]
        if {[lindex $columns 0] ne [lindex $columns end]} {lappend free $index}
    }
    if {[llength $free] > 12} {return [row_orient_greedy $units]}

    # Try every turn of the free units
    set best ""
    for {set pattern 0} {$pattern < (1 << [llength $free])} {incr pattern} {
        set turned $units
        set bit 0
        foreach index $free {
            if {($pattern >> $bit) & 1} {
                lset turned $index [dict replace [lindex $units $index] columns [unit_columns [lindex $units $index] 1]]
            }
            incr bit
        }
        set breaks {}
        for {set index 1} {$index < $count} {incr index} {
            lappend breaks [expr {![units_share [lindex $turned [expr {$index - 1}]] [lindex $turned $index]]}]
        }
        set total [tcl::mathop::+ 0 {*}$breaks]
        set uneven 0
        foreach a $breaks b [lreverse $breaks] {
            if {$a != $b} {incr uneven}
        }
        if {$best eq "" || $total < [lindex $best 0] || ($total == [lindex $best 0] && $uneven < [lindex $best 1])} {
            set best [list $total $uneven $turned]
        }
    }
    return [lindex $best 2]
}

# Turn units for fewest breaks, the first such turns found from the left
proc row_orient_greedy {units} {
    set count [llength $units]
    if {$count == 0} {return {}}
    set cost(0,0) 0
    set cost(0,1) 0
    for {set index 1} {$index < $count} {incr index} {
        set before [expr {$index - 1}]
        foreach turn {0 1} {
            set right [dict replace [lindex $units $index] columns [unit_columns [lindex $units $index] $turn]]
            set best ""
            foreach previous {0 1} {
                set left [dict replace [lindex $units $before] columns [unit_columns [lindex $units $before] $previous]]
                set value [expr {$cost($before,$previous) + ![units_share $left $right]}]
                if {$best eq "" || $value < $best} {
                    set best $value
                    set from($index,$turn) $previous
                }
            }
            set cost($index,$turn) $best
        }
    }

    # Trace the turns back from the right end
    set last [expr {$count - 1}]
    set turn [expr {$cost($last,1) < $cost($last,0)}]
    set turns [list $turn]
    for {set index $last} {$index > 0} {incr index -1} {
        set turn $from($index,$turn)
        set turns [linsert $turns 0 $turn]
    }
    set turned {}
    foreach unit $units turn $turns {
        lappend turned [dict replace $unit columns [unit_columns $unit $turn]]
    }
    return $turned
}

# Place a row's units along x from x0, sharing columns where they can
#
# Each unit gets its gate_x, the x of each column and whether it shares its
# first column with the unit before. Returns the units and the right end.
proc row_place_x {units x0} {
    global device_gap
    set placed {}
    set previous ""
    set right $x0
    foreach unit $units {
        set params [dict get $unit params]
        set pitch [expr {[dict get $params l] + 0.29}]
        set fingers [dict get $params fingers]
        set half [expr {[mos_width $params] / 2.0}]
        set shared [expr {$previous ne "" && [units_share $previous $unit]}]
        if {$shared} {
            set centre [expr {[lindex [dict get $previous column_x] end] + $fingers * $pitch / 2.0}]
        } elseif {$previous ne ""} {
            set centre [expr {$right + $device_gap + $half}]
        } else {
            set centre [expr {$x0 + $half}]
        }
        set centre [snap_grid $centre]
        set columns {}
        for {set column 0} {$column <= $fingers} {incr column} {
            lappend columns [snap_grid [expr {$centre + ($column - $fingers / 2.0) * $pitch}]]
        }
        dict set unit gate_x $centre
        dict set unit column_x $columns
        dict set unit shared $shared
        set right [expr {$centre + $half}]
        lappend placed $unit
        set previous $unit
    }
    return [list $placed $right]
}

# Measure a row's length from its first unit's left edge to its last's right
proc row_length {units} {
    lassign [row_place_x $units 0] - right
    return $right
}

# List a row's columns once each: net, x and the index of the unit that draws it
proc row_columns {row} {
    set columns {}
    set index 0
    foreach unit [dict get $row units] {
        set first [dict get $unit shared]
        foreach net [lrange [dict get $unit columns] $first end] x [lrange [dict get $unit column_x] $first end] {
            lappend columns [list $net $x $index]
        }
        incr index
    }
    return $columns
}

# Find the x span of a unit's gate contacts
proc unit_gate_span {unit} {
    set pins [mos_pins [dict get $unit name] [dict get $unit params] [dict get $unit gate_x] 0 top 0]
    set half [dict get $pins contact_half]
    return [list [expr {[lindex [dict get $pins gates] 0] - $half}] [expr {[lindex [dict get $pins gates] end] + $half}]]
}

# Find a row's gate bars: each run of neighbouring units whose gates share a net other than the rail
#
# Returns for each bar its net and its left and right ends.
proc row_bars {row} {
    set bars {}
    set run ""
    foreach unit [dict get $row units] {
        set net [dict get $unit gate]
        lassign [unit_gate_span $unit] x0 x1
        if {$net eq [dict get $row rail]} {
            if {$run ne ""} {lappend bars $run}
            set run ""
        } elseif {$run ne "" && [lindex $run 0] eq $net} {
            lset run 2 $x1
        } else {
            if {$run ne ""} {lappend bars $run}
            set run [list $net $x0 $x1]
        }
    }
    if {$run ne ""} {lappend bars $run}
    return $bars
}

# Tell whether two rows of one ring face each other with their gate bars
proc rows_face {lower upper} {
    return [expr {[dict get $lower ring] eq [dict get $upper ring]
        && [dict get $lower gate_side] eq "top" && [dict get $upper gate_side] eq "bottom"}]
}

# Gather each routed net's columns and bars by row, and its port
#
# A net is routed when it has two or more of these. Facing bars of one net
# that overlap are joined and count once, in the lower row. Sets the global
# arrays net_rows (row index to the x of its columns), net_bars (row index,
# left and right ends, and whether the bar is joined to the row above),
# net_port (top or bottom) and the list routed.
proc nets_gather {rows ports} {
    global net_rows net_bars net_port routed
    array unset net_rows
    array unset net_bars
    array unset net_port
    set nets {}

    # Collect the columns and bars
    set index 0
    foreach row $rows {
        foreach column [row_columns $row] {
            lassign $column net x
            if {$net eq [dict get $row rail]} continue
            if {$net ni $nets} {lappend nets $net}
            dict lappend net_rows($net) $index $x
        }
        foreach bar [dict get $row bars] {
            lassign $bar net x0 x1
            if {$net ni $nets} {lappend nets $net}
            set joined 0
            if {$index > 0 && [info exists net_bars($net)] && [rows_face [lindex $rows [expr {$index - 1}]] $row]} {
                foreach {below bx0 bx1 bjoined} $net_bars($net) {
                    if {$below == $index - 1 && min($bx1, $x1) - max($bx0, $x0) > 1.0} {set joined 1}
                }
            }
            if {$joined} {
                set kept {}
                foreach {below bx0 bx1 bjoined} $net_bars($net) {
                    if {$below == $index - 1 && min($bx1, $x1) - max($bx0, $x0) > 1.0} {
                        lappend kept $below [expr {max($bx0, $x0)}] [expr {min($bx1, $x1)}] 1
                    } else {
                        lappend kept $below $bx0 $bx1 $bjoined
                    }
                }
                set net_bars($net) $kept
            } else {
                lappend net_bars($net) $index $x0 $x1 0
            }
        }
        incr index
    }
    dict for {net side} $ports {
        if {$net ni $nets} {error "nets_gather: port $net touches no device"}
        set net_port($net) $side
    }

    # Keep the nets with two or more pieces
    set routed {}
    foreach net $nets {
        set pieces 0
        if {[info exists net_rows($net)]} {
            dict for {index xs} $net_rows($net) {incr pieces [llength $xs]}
        }
        if {[info exists net_bars($net)]} {incr pieces [expr {[llength $net_bars($net)] / 4}]}
        if {[info exists net_port($net)]} {incr pieces}
        if {$pieces >= 2} {lappend routed $net}
    }
}

# Choose the x of each routed net's lane
#
# A net needs a lane when its columns lie in more than one row, or when it
# has a gate bar or a port. A lane spans the rows from its lowest piece to
# its highest (a port at the top or bottom spans to that edge); lanes whose
# spans overlap keep lane_pitch apart. A lane crosses each of its net's
# bars, and prefers the middle of the net's columns in the row where it has
# most, so that the tracks there stay short. Returns a dict of net to x.
proc lanes_plan {row_count left right} {
    global net_rows net_bars net_port routed lane_pitch
    set wanted {}
    foreach net $routed {
        set levels {}
        set rows_used 0
        if {[info exists net_rows($net)]} {
            set rows_used [dict size $net_rows($net)]
            lappend levels {*}[dict keys $net_rows($net)]
        }
        set low $left
        set high $right
        if {[info exists net_bars($net)]} {
            foreach {index x0 x1 joined} $net_bars($net) {
                lappend levels $index
                if {$joined} {lappend levels [expr {$index + 1}]}
                set low [expr {max($low, $x0 + 0.3)}]
                set high [expr {min($high, $x1 - 0.3)}]
            }
        }
        if {[info exists net_port($net)]} {
            lappend levels [expr {$net_port($net) eq "top" ? $row_count : -1}]
        }
        if {$rows_used < 2 && ![info exists net_bars($net)] && ![info exists net_port($net)]} continue
        if {$low > $high} {error "lanes_plan: $net's gate bars share no x where a lane could cross them all"}

        # Prefer the middle of the row with most columns, the higher on a tie
        set preferred [expr {($low + $high) / 2.0}]
        if {$rows_used > 0} {
            set most 0
            dict for {index xs} $net_rows($net) {
                if {[llength $xs] >= $most} {
                    set most [llength $xs]
                    set sorted [lsort -real $xs]
                    set preferred [lindex $sorted [expr {([llength $sorted] - 1) / 2}]]
                }
            }
        }
        set constrained [info exists net_bars($net)]
        lappend wanted [list $net [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels] $low $high $preferred $constrained]
    }

    # Place the nets with bars first, then the longest lanes
    set order [lsort -command lane_compare $wanted]
    set lanes [dict create]
    set taken {}
    foreach item $order {
        lassign $item net bottom top low high preferred
        set start [expr {min(max($preferred, $low), $high)}]
        set chosen ""
        for {set step 0} {$chosen eq "" && $step * 0.05 <= $high - $low + 0.05} {incr step} {
            foreach x [list [expr {$start + $step * 0.05}] [expr {$start - $step * 0.05}]] {
                if {$x < $low - 1e-6 || $x > $high + 1e-6} continue
                set free 1
                foreach lane $taken {
                    lassign $lane other_x other_bottom other_top
                    if {$bottom <= $other_top && $other_bottom <= $top && abs($x - $other_x) < $lane_pitch - 1e-6} {
                        set free 0
                        break
                    }
                }
                if {$free} {
                    set chosen [snap_grid $x]
                    break
                }
            }
        }
        if {$chosen eq ""} {error "lanes_plan: no room for $net's lane between x = $low and $high um"}
        dict set lanes $net $chosen
        lappend taken [list $chosen $bottom $top]
    }
    return $lanes
}

# Compare two wanted lanes: bars first, then the longer span, then by name
proc lane_compare {a b} {
    lassign $a a_net a_bottom a_top - - - a_constrained
    lassign $b b_net b_bottom b_top - - - b_constrained
    if {$a_constrained != $b_constrained} {return [expr {$b_constrained - $a_constrained}]}
    set a_span [expr {$a_top - $a_bottom}]
    set b_span [expr {$b_top - $b_bottom}]
    if {$a_span != $b_span} {return [expr {$b_span - $a_span}]}
    return [string compare $a_net $b_net]
}

# Plan the tracks over each row, one band a row named band0, band1 and so on
proc bands_plan {cell rows lanes} {
    global net_rows routed channel
    set names {}
    set index 0
    foreach row $rows {
        channel_new band$index
        lappend names band$index
        incr index
    }
    foreach net $routed {
        if {![info exists net_rows($net)]} continue
        dict for {index xs} $net_rows($net) {
            foreach x $xs {channel_reach band$index $net $x}
            if {[dict exists $lanes $net]} {channel_reach band$index $net [dict get $lanes $net]}
        }
    }
    channels_plan $cell $names
}

# Set each row's gate side: the lowest row of a ring faces its gates up, the next down, and so on
#
# Refuses rows that are not sorted NMOS first, since band i is row i's.
proc rows_sides {rows} {
    set sided {}
    set position 0
    set ring ""
    foreach row $rows {
        if {[dict get $row ring] ne $ring} {
            if {$ring eq "p"} {error "rows_sides: the NMOS rows must come before the PMOS rows"}
            set ring [dict get $row ring]
            set position 0
        }
        dict set row gate_side [expr {$position % 2 ? "bottom" : "top"}]
        lappend sided $row
        incr position
    }
    return $sided
}

# Stack the rows in their rings from y = 0 up, NMOS first
#
# A band is as tall as its row's widest device, or as its tracks need. The
# devices of a row line up on their gate side. Sets each row's band_low,
# band_high, gate_edge and rail_y (the ring's line or a strap's middle), and
# returns the rows, the rings' bottoms and tops, and each strap's ring and y.
proc rows_stack {rows} {
    global channel ring_width track_pitch track_inset strap_gap gate_gap ring_gap side_inset gate_inset
    set stacked {}
    set rings [dict create]
    set straps {}
    set y 0
    foreach ring {n p} {
        set members {}
        foreach row $rows {
            if {[dict get $row ring] eq $ring} {lappend members $row}
        }
        if {[llength $members] == 0} continue
        set ring_bottom $y
        set y [expr {$ring_bottom + $ring_width + $side_inset}]
        set position 0
        foreach row $members {
            set index [llength $stacked]
            set tracks $channel(band$index,count)
            set widest 0
            foreach unit [dict get $row units] {set widest [expr {max($widest, [dict get $unit params w])}]}
            set height [expr {max($widest, 2 * $track_inset + max(0, $tracks - 1) * $track_pitch)}]

            # Share a strap with the row below, or face its gates
            if {[dict get $row gate_side] eq "top"} {
                if {$position > 0} {
                    set strap [expr {$y + $strap_gap / 2.0}]
                    lappend straps $ring $strap
                    dict set row rail_y $strap
                    lset stacked end [dict replace [lindex $stacked end] rail_y $strap]
                    set y [expr {$y + $strap_gap}]
                } else {
                    dict set row rail_y [expr {$ring_bottom + $ring_width / 2.0}]
                }
                dict set row band_low $y
                dict set row band_high [expr {$y + $height}]
                dict set row gate_edge [expr {$y + $height}]
            } else {
                set y [expr {$y + $gate_gap}]
                dict set row band_low $y
                dict set row band_high [expr {$y + $height}]
                dict set row gate_edge $y
            }
            set y [expr {$y + $height}]
            lappend stacked $row
            incr position
        }

        # Close the ring: the last row's rails reach its top line
        set last [lindex $stacked end]
        if {[dict get $last gate_side] eq "top"} {
            set ring_top [expr {$y + $gate_inset + $ring_width}]
        } else {
            set ring_top [expr {$y + $side_inset + $ring_width}]
            lset stacked end [dict replace $last rail_y [expr {$ring_top - $ring_width / 2.0}]]
        }
        dict set rings $ring [list $ring_bottom $ring_top]
        set y [expr {$ring_top + $ring_gap}]
    }
    return [list $stacked $rings $straps]
}

# Find a unit's diffusion span in y
proc unit_span {row unit} {
    set w [dict get $unit params w]
    set edge [dict get $row gate_edge]
    if {[dict get $row gate_side] eq "top"} {return [list [expr {$edge - $w}] $edge]}
    return [list $edge [expr {$edge + $w}]]
}

# Draw a row's devices, rails, dummy ties and gate bars
#
# Rail columns run on metal1 to the row's rail line. A dummy's gate ties on
# metal1 to its outer column. Returns the y of the row's gate contacts.
proc row_draw_tree {row} {
    set rail [dict get $row rail]
    set side [dict get $row gate_side]
    set toward_gate [expr {$side eq "top" ? 1 : -1}]
    set units [dict get $row units]
    set count [llength $units]
    set contact_y ""
    set index 0
    foreach unit $units {
        set params [dict get $unit params]
        lassign [unit_span $row $unit] low high
        set pins [mos_pins [dict get $unit name] $params [dict get $unit gate_x] [expr {($low + $high) / 2.0}] $side 0]
        mos_place $pins
        set contact_y [dict get $pins contact_y]

        # Take the rail columns to the rail line
        if {$side eq "top"} {set end $low} else {set end $high}
        foreach net [dict get $unit columns] x [dict get $unit column_x] {
            if {$net eq $rail} {
                rect metal1 [expr {$x - 0.115}] [expr {$end + $toward_gate * 0.1}] [expr {$x + 0.115}] [dict get $row rail_y]
            }
        }

        # Tie a dummy's gate to its outer column
        if {[dict get $unit gate] eq $rail} {
            if {$index == $count - 1 && $index > 0} {
                set x [lindex [dict get $unit column_x] end]
            } else {
                set x [lindex [dict get $unit column_x] 0]
            }
            if {$side eq "top"} {set edge $high} else {set edge $low}
            set gate_x [dict get $pins gate_x]
            rect metal1 [expr {$x - 0.115}] [expr {$edge - $toward_gate * 0.1}] [expr {$x + 0.115}] [expr {$contact_y + $toward_gate * 0.115}]
            rect metal1 $x [expr {$contact_y - 0.115}] $gate_x [expr {$contact_y + 0.115}]
        }
        incr index
    }

    # Draw the gate bars
    foreach bar [dict get $row bars] {
        lassign $bar net x0 x1
        rect metal1 $x0 [expr {$contact_y - 0.115}] $x1 [expr {$contact_y + 0.115}]
    }
    return $contact_y
}

# Join a row's columns to their tracks
#
# A column takes via1 inside its diffusion, nearest its track, and metal2
# from there to the track when the track lies beyond the diffusion.
proc row_pins_draw {row band} {
    global routed
    set units [dict get $row units]
    foreach column [row_columns $row] {
        lassign $column net x index
        if {$net ni $routed} continue
        lassign [unit_span $row [lindex $units $index]] low high
        set track [channel_y $band $net]
        if {$high - $low >= 0.6} {
            set via [expr {min(max($track, $low + 0.3), $high - 0.3)}]
        } else {
            set via [expr {($low + $high) / 2.0}]
        }
        if {abs($via - $track) < 0.005} {
            via_stack $x $track 1 3
        } else {
            via_stack $x $via 1 2
            vertical_wire 2 $x $via $track 0.3
            via_stack $x $track 2 3 0
        }
    }
}

# Draw a rail strap between two rows' diffusions: a contacted tap strip across the ring, as its sides are drawn
#
# kind is "p" for a P+ strip in the NMOS ring or "n" for an N+ strip in the
# PMOS ring's well. The strip keeps 0.29 um from the rows' diffusions; it
# holds the PMOS rows within 15 um of an N-tap (LU.3). Its contacts stop short
# of the ring's sides, whose own contacts they would meet (mcon.2).
proc strap_draw {kind y right} {
    global ring_width strap_width
    set diffusion [flavour_rule ${kind}_tap]
    set contact [flavour_rule ${kind}_contact]
    set half [expr {$ring_width / 2.0}]
    set left_line $half
    set right_line [expr {$right - $half}]
    rect $diffusion 0 [expr {$y - $half}] $right [expr {$y + $half}]
    rect locali [expr {$left_line - 0.085}] [expr {$y - 0.085}] [expr {$right_line + 0.085}] [expr {$y + 0.085}]
    foreach cut [list $contact viali] {
        rect $cut [expr {$left_line + 0.425}] [expr {$y - 0.085}] [expr {$right_line - 0.425}] [expr {$y + 0.085}]
    }
    rect metal1 [expr {$left_line - 0.145}] [expr {$y - $strap_width / 2.0}] [expr {$right_line + 0.145}] [expr {$y + $strap_width / 2.0}]
}

# Join facing gate bars of one net on metal1
proc bars_join {contacts} {
    global net_bars
    foreach net [array names net_bars] {
        foreach {index x0 x1 joined} $net_bars($net) {
            if {!$joined} continue
            set lower [lindex $contacts $index]
            set upper [lindex $contacts [expr {$index + 1}]]
            rect metal1 $x0 [expr {$lower - 0.115}] $x1 [expr {$upper + 0.115}]
        }
    }
}

# Stack vias from a gate bar up to metal4
#
# Keep the metal1 pad no taller than via1 and widen it along the bar
# instead: a full pad would come within 0.14 um of an NMOS row's column
# ends (met1.2).
proc bar_via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    via_stack $x $y 2 4
}

# Draw each lane with its joins: via3 to its tracks, a via stack down to each bar, and its port's end
#
# contacts holds each row's gate contact y; edges gives the y of the top
# and bottom edges, where the ports end.
proc lanes_draw {lanes contacts edges} {
    global net_rows net_bars net_port lane_width
    dict for {net x} $lanes {
        set ys {}
        if {[info exists net_rows($net)]} {
            foreach index [dict keys $net_rows($net)] {
                set track [channel_y band$index $net]
                via_stack $x $track 3 4 0
                lappend ys $track
            }
        }
        if {[info exists net_bars($net)]} {
            foreach {index x0 x1 joined} $net_bars($net) {
                set y [lindex $contacts $index]
                if {$joined} {set y [expr {($y + [lindex $contacts [expr {$index + 1}]]) / 2.0}]}
                bar_via $x $y
                lappend ys $y
            }
        }
        if {[info exists net_port($net)]} {lappend ys [dict get $edges $net_port($net)]}
        vertical_wire 4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $lane_width
    }
}
