# Pass device

set bus_width 4.0

# Work out the pass device's geometry from its left edge and gate centre line
proc pass_frame {params left center_y} {
    global bus_width ring_width
    set w [dict get $params w]
    set l [dict get $params l]
    set fingers [dict get $params fingers]
    set half_w [expr {$w / 2.0}]

    # Find the finger pitch as the kit rounds it (0.48 um at l = 0.15 um)
    set pitch [expr {2 * [snap_grid [expr {max($l / 2.0, 0.0925) + 0.145}]]}]
    set half_columns [expr {$fingers * $pitch / 2.0}]

    # Lay out from the left: P+ ring, N-well edge, N+ ring, link, fingers
    set overlap [flavour_rule well_overlap]
    set gap [flavour_rule well_to_p_ring]
    set p_ring_left $left
    set well_left [expr {$p_ring_left + $ring_width + $gap}]
    set n_ring_left [expr {$well_left + $overlap}]
    set link_x [expr {$n_ring_left + $ring_width + 0.7}]
    set first_column [expr {$link_x + 0.6}]
    set center_x [expr {$first_column + $half_columns}]
    set last_column [expr {$center_x + $half_columns}]
    set n_ring_right [expr {$last_column + 0.145 + 0.8 + $ring_width}]
    set well_right [expr {$n_ring_right + $overlap}]
    set p_ring_right [expr {$well_right + $gap + $ring_width}]

    # Stack the rows above and below the centre line
    set bar_inner [expr {$half_w + 0.205}]
    set bar_outer [expr {$half_w + 0.585}]
    set n_ring_reach [expr {$half_w + 0.95 + $ring_width}]
    set well_reach [expr {$n_ring_reach + $overlap}]
    set p_ring_reach [expr {$well_reach + $gap + $ring_width}]
    set bus_inner [expr {$half_w + 0.95}]
    set bus_outer [expr {$bus_inner + $bus_width}]
    set y $center_y

    return [dict create fingers $fingers pitch $pitch half_w $half_w \
        center_x $center_x center_y $y link_x $link_x \
        first_column $first_column last_column $last_column \
        bar_inner $bar_inner bar_outer $bar_outer \
        n_ring [list $n_ring_left [expr {$y - $n_ring_reach}] $n_ring_right [expr {$y + $n_ring_reach}]] \
        well [list $well_left [expr {$y - $well_reach}] $well_right [expr {$y + $well_reach}]] \
        p_ring [list $p_ring_left [expr {$y - $p_ring_reach}] $p_ring_right [expr {$y + $p_ring_reach}]] \
        vin_bus [list $p_ring_left [expr {$y + $bus_inner}] $p_ring_right [expr {$y + $bus_outer}]] \
        vout_bus [list $p_ring_left [expr {$y - $bus_outer}] $p_ring_right [expr {$y - $bus_inner}]]]
}

# Draw the pass device, its well, straps, buses and P+ ring
proc pass_device {params frame} {
    set fingers [dict get $frame fingers]
    set pitch [dict get $frame pitch]
    set half_w [dict get $frame half_w]
    set center_x [dict get $frame center_x]
    set center_y [dict get $frame center_y]
    set link_x [dict get $frame link_x]

    # Draw the fingers with the kit's generator
    set half_x [expr {$fingers * $pitch / 2.0 + 0.145 + 0.18}]
    set x0 [expr {$center_x - $half_x}]
    set y0 [expr {$center_y - $half_w - 0.5}]
    box values [um $x0] [um $y0] [um $x0] [um $y0]
    magic::gencell sky130::[dict get $params model] MP w [dict get $params w] l [dict get $params l] \
        nf $fingers m 1 guard 0 topc 1 botc 1
    puts "ldo_core layout: MP has $fingers fingers at a pitch of $pitch um"

    # Check that the kit centred the fingers where the straps expect them
    select cell MP
    lassign [box values] drawn_x0 drawn_y0 drawn_x1 drawn_y1
    select clear
    set drawn_x [expr {($drawn_x0 + $drawn_x1) * 0.0025}]
    set drawn_y [expr {($drawn_y0 + $drawn_y1) * 0.0025}]
    if {abs($drawn_x - $center_x) > 0.006 || abs($drawn_y - $center_y) > 0.006} {
        error "pass_device: MP is centred at $drawn_x, $drawn_y, not at $center_x, $center_y"
    }

    # Paint the device's own N-well
    rect nwell {*}[dict get $frame well]

    # Strap each column: drains down to VOUT, sources up to VIN
    set top [expr {$center_y + $half_w}]
    set bottom [expr {$center_y - $half_w}]
    lassign [dict get $frame vin_bus] - vin_bottom
    lassign [dict get $frame vout_bus] - - - vout_top
    for {set column 0} {$column <= $fingers} {incr column} {
        set x [expr {[dict get $frame first_column] + $column * $pitch}]
        rect metal1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
        rect via1 [expr {$x - 0.13}] [expr {$bottom + 0.05}] [expr {$x + 0.13}] [expr {$top - 0.05}]
        if {$column % 2 == 0} {
            rect metal2 [expr {$x - 0.13}] $vout_top [expr {$x + 0.13}] $top
        } else {
            rect metal2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $vin_bottom
        }
    }

    # Join the gate contacts: a bar over each row and a link on the left
    set bar_inner [dict get $frame bar_inner]
    set bar_outer [dict get $frame bar_outer]
    set bar_end [expr {[dict get $frame last_column] - 0.095}]
    rect metal1 [expr {$link_x - 0.2}] [expr {$center_y + $bar_inner}] $bar_end [expr {$center_y + $bar_outer}]
    rect metal1 [expr {$link_x - 0.2}] [expr {$center_y - $bar_outer}] $bar_end [expr {$center_y - $bar_inner}]
    rect metal1 [expr {$link_x - 0.2}] [expr {$center_y - $bar_outer}] [expr {$link_x + 0.2}] [expr {$center_y + $bar_outer}]
    via_stack $link_x $center_y 1 3

    # Paint both buses on metal2 to metal4, joined by via2 and via3
    foreach bus {vin_bus vout_bus} {
        lassign [dict get $frame $bus] bx0 by0 bx1 by1
        foreach layer {metal2 metal3 metal4} {rect $layer $bx0 $by0 $bx1 $by1}
        foreach layer {via2 via3} {
            rect $layer [expr {$bx0 + 0.2}] [expr {$by0 + 0.2}] [expr {$bx1 - 0.2}] [expr {$by1 - 0.2}]
        }
    }

    # Ring the well with P+ taps tied to VSS
    tap_ring p {*}[dict get $frame p_ring]
}

# Draw the N+ tap ring of the pass device's well, tied to the VIN bus
#
# This ring is the well's only tap: without it the well floats (nwell.4).
proc pass_well_tap {frame} {
    lassign [dict get $frame n_ring] x0 y0 x1 y1
    tap_ring n $x0 $y0 $x1 $y1
    set line [expr {$y1 - 0.205}]
    rect via1 [expr {$x0 + 0.4}] [expr {$line - 0.13}] [expr {$x1 - 0.4}] [expr {$line + 0.13}]
}
