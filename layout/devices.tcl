# Device placement

# Return the half-width and extents of a MOS device around its gate centre
#
# The nfet's box is its diffusion and gate contact; the pfet's is its own
# N-well, 0.18 um around the diffusion and the gate poly.
proc mos_frame {kind w l fingers gate_side} {
    set half_w [expr {$w / 2.0}]
    set pitch [expr {$l + 0.29}]
    set half_x [expr {$fingers * $pitch / 2.0 + 0.145}]
    if {$kind eq "pfet"} {
        set to_contact 0.32
        set half_x [expr {$half_x + 0.18}]
        set above [expr {$half_w + $to_contact + 0.18}]
        set below [expr {$half_w + 0.13 + 0.18}]
    } else {
        set to_contact 0.275
        set above [expr {$half_w + $to_contact + 0.165}]
        set below [expr {$half_w + 0.13}]
    }
    if {$gate_side eq "bottom"} {
        lassign [list $above $below] below above
    }
    return [dict create half_x $half_x above $above below $below pitch $pitch to_contact $to_contact]
}

# Find a MOS device's pins from its gate centre
#
# gate_side is "top" or "bottom"; flip 1 mirrors the device so that its
# first drain is on the right. The returned dictionary holds the box, the
# x of each drain, source and gate, the diffusion's y range and the gate
# contacts' centre y and half-width.
proc mos_pins {name params gate_x gate_y gate_side flip} {
    set model [dict get $params model]
    set w [dict get $params w]
    set l [dict get $params l]
    set fingers [dict get $params fingers]
    if {[string match *pfet* $model]} {set kind pfet} else {set kind nfet}
    if {$fingers > 1 && $l < 0.26} {
        error "mos_pins: $name has $fingers fingers shorter than 0.26 um; draw it as a pass device"
    }
    if {[string match *_lvt $model] && $l < 0.35} {
        error "mos_pins: $name is a low-threshold device of l $l um, under the 0.35 um that poly.1b allows"
    }
    set frame [mos_frame $kind $w $l $fingers $gate_side]
    set half_x [dict get $frame half_x]
    set pitch [dict get $frame pitch]

    # List drains and sources by column, left to right
    set drains {}
    set sources {}
    for {set column 0} {$column <= $fingers} {incr column} {
        set offset [expr {($column - $fingers / 2.0) * $pitch}]
        if {$flip} {set offset [expr {-$offset}]}
        set x [snap_grid [expr {$gate_x + $offset}]]
        if {$column % 2 == 0} {lappend drains $x} else {lappend sources $x}
    }
    set gates {}
    for {set finger 0} {$finger < $fingers} {incr finger} {
        lappend gates [snap_grid [expr {$gate_x + ($finger - ($fingers - 1) / 2.0) * $pitch}]]
    }

    # Find the gate contact row
    set half_w [expr {$w / 2.0}]
    set to_contact [dict get $frame to_contact]
    if {$gate_side eq "top"} {
        set contact_y [expr {$gate_y + $half_w + $to_contact}]
    } else {
        set contact_y [expr {$gate_y - $half_w - $to_contact}]
    }
    set contact_half [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]

    return [dict create name $name kind $kind params $params gate_side $gate_side flip $flip \
        box [list [expr {$gate_x - $half_x}] [expr {$gate_y - [dict get $frame below]}] \
            [expr {$gate_x + $half_x}] [expr {$gate_y + [dict get $frame above]}]] \
        drains [lsort -real $drains] sources [lsort -real $sources] gates $gates \
        diffusion [list [expr {$gate_y - $half_w}] [expr {$gate_y + $half_w}]] \
        contact_y $contact_y contact_half $contact_half gate_x $gate_x]
}

# Draw a MOS device where mos_pins put it
#
# The model's own kit generator paints the gate, as pfetlvt for
# pfet_01v8_lvt, and Magic writes the LVTN implant 0.18 um around it.
# Standard devices must keep 0.36 um from that gate (lvtn.3a), and the
# row's 0.9 um gap between device boxes keeps more.
proc mos_place {pins} {
    set params [dict get $pins params]
    lassign [dict get $pins box] x0 y0
    box values [um $x0] [um $y0] [um $x0] [um $y0]
    if {[dict get $pins gate_side] eq "top"} {
        set top_contact 1
        set bottom_contact 0
    } else {
        set top_contact 0
        set bottom_contact 1
    }
    set name [dict get $pins name]
    magic::gencell sky130::[dict get $params model] $name w [dict get $params w] \
        l [dict get $params l] nf [dict get $params fingers] m 1 guard 0 \
        topc $top_contact botc $bottom_contact

    # Mirror in place, and check the kit's box against the expected one
    select cell $name
    if {[dict get $pins flip]} {sideways}
    set drawn [box values]
    select clear
    foreach value $drawn expected [dict get $pins box] {
        if {abs($value * 0.005 - $expected) > 0.006} {
            error "mos_place: $name is drawn at $drawn, not at [dict get $pins box]"
        }
    }

    # Join the gate contacts of several fingers
    if {[llength [dict get $pins gates]] > 1} {
        set half [dict get $pins contact_half]
        set y [dict get $pins contact_y]
        rect metal1 [expr {[lindex [dict get $pins gates] 0] - $half}] [expr {$y - 0.115}] \
            [expr {[lindex [dict get $pins gates] end] + $half}] [expr {$y + 0.115}]
    }
}

# Measure the width of a MOS device's box
proc mos_width {params} {
    set model [dict get $params model]
    if {[string match *pfet* $model]} {set kind pfet} else {set kind nfet}
    set frame [mos_frame $kind [dict get $params w] [dict get $params l] [dict get $params fingers] top]
    return [expr {2.0 * [dict get $frame half_x]}]
}

# Move the selection by a distance in x and y
proc shift_selection {dx dy} {
    if {abs($dx) >= 0.005} {
        if {$dx > 0} {move e [um $dx]} else {move w [um [expr {-$dx}]]}
    }
    if {abs($dy) >= 0.005} {
        if {$dy > 0} {move n [um $dy]} else {move s [um [expr {-$dy}]]}
    }
}

# Draw a resistor chain, its segments lying along x, by its upper left corner
#
# The kit draws the segments side by side at a pitch of 0.83 um, each with a
# contact 2.16 um long at both ends, in a P+ ring 0.17 um wide; turned a
# quarter, they become rows. Rows are chained at alternate ends on metal1.
# The ring gets mcon and metal1 so that it carries VSS on metal.
# role names the resistor in messages, instance names its cell's instance.
# last is "ring" to tie the last row's free end down to the ring (VSS), or
# "free" to leave it for the caller (RT, which ends on ctat_source).
# Returns the top and bottom sides of the ring's metal1, the lower edge of
# the drawing, the free end of the first row, which takes the chain's start
# (VOUT for the bleeder RB), and the last row's free end.
proc bleeder_draw {role instance params left top {last ring}} {
    if {$last ni {ring free}} {
        error "bleeder_draw: $role's last end is \"$last\", not ring or free"
    }
    set l [dict get $params l]
    set segments [dict get $params segments]
    set reach [expr {($l - 0.16) / 2.0}]
    set half_x [expr {$reach + 2.99}]
    set half_y [expr {($segments - 1) * 0.415 + 1.005}]
    set center_x [expr {$left + $half_x}]
    set center_y [expr {$top - $half_y}]

    # Draw the segments, turn them a quarter and move them into place
    box values 0 0 0 0
    magic::gencell sky130::[dict get $params model] $instance w [dict get $params w] l $l \
        nx $segments m 1
    select cell $instance
    clockwise 90
    lassign [box values] x0 y0 x1 y1
    shift_selection [expr {$left - $x0 * 0.005}] [expr {$top - $y1 * 0.005}]
    lassign [box values] x0 y0 x1 y1
    select clear
    if {abs(($x1 - $x0) * 0.005 - 2 * $half_x) > 0.006 || abs(($y1 - $y0) * 0.005 - 2 * $half_y) > 0.006} {
        error "bleeder_draw: $role is drawn [expr {($x1 - $x0) * 0.005}] x [expr {($y1 - $y0) * 0.005}] um, not [expr {2 * $half_x}] x [expr {2 * $half_y}]"
    }

    # Find the rows and their end contacts
    set rows {}
    for {set index 0} {$index < $segments} {incr index} {
        lappend rows [expr {$center_y + (($segments - 1) / 2.0 - $index) * 0.83}]
    }
    set contact_inner [expr {$reach + 0.025}]
    set contact_outer [expr {$reach + 2.135}]
    set contact_middle [expr {($contact_inner + $contact_outer) / 2.0}]

    # Chain the rows, right ends after even rows and left ends after odd ones
    for {set index 0} {$index < $segments - 1} {incr index} {
        set upper [lindex $rows $index]
        set lower [lindex $rows [expr {$index + 1}]]
        if {$index % 2 == 0} {set side 1} else {set side -1}
        set x0 [expr {$center_x + $side * ($contact_middle - 0.5)}]
        set x1 [expr {$center_x + $side * ($contact_middle + 0.5)}]
        rect metal1 $x0 [expr {$lower - 0.125}] $x1 [expr {$upper + 0.125}]
    }

    # Put mcon and metal1 on the ring's li
    set ring_x [expr {$reach + 2.725}]
    set ring_y [expr {($segments - 1) * 0.415 + 0.74}]
    set left_line [expr {$center_x - $ring_x}]
    set right_line [expr {$center_x + $ring_x}]
    set bottom_line [expr {$center_y - $ring_y}]
    set top_line [expr {$center_y + $ring_y}]
    foreach y [list $bottom_line $top_line] {
        rect viali [expr {$left_line + 0.3}] [expr {$y - 0.085}] [expr {$right_line - 0.3}] [expr {$y + 0.085}]
        rect metal1 [expr {$left_line - 0.145}] [expr {$y - 0.145}] [expr {$right_line + 0.145}] [expr {$y + 0.145}]
    }
    foreach x [list $left_line $right_line] {
        rect viali [expr {$x - 0.085}] [expr {$bottom_line + 0.3}] [expr {$x + 0.085}] [expr {$top_line - 0.3}]
        rect metal1 [expr {$x - 0.145}] [expr {$bottom_line - 0.145}] [expr {$x + 0.145}] [expr {$top_line + 0.145}]
    }

    # Find the last row's free end
    if {$segments == 1 || ($segments - 2) % 2 == 1} {set side 1} else {set side -1}
    set end_x [expr {$center_x + $side * $contact_middle}]
    set end_y [lindex $rows end]

    # Tie the last row's free end down to the ring (VSS)
    if {$last eq "ring"} {
        rect metal1 [expr {$end_x - 0.125}] $bottom_line [expr {$end_x + 0.125}] $end_y
    }

    return [dict create ring_top [list $left_line $right_line $top_line] \
        ring_bottom [list $left_line $right_line $bottom_line] \
        bottom [expr {$center_y - $half_y}] \
        start [list [expr {$center_x - $contact_middle}] [lindex $rows 0]] \
        end [list $end_x $end_y]]
}

# Join a chain under the rows: its start up into the bottom channel as net, its ring to the NMOS ring
#
# The ring ties on metal1 at both ends, across the bottom channel, the right
# end kept 0.3 um inside right.
proc chain_join {chain net right nmos_ring_bottom} {
    lassign [dict get $chain start] x y
    via_stack $x $y 1 2
    channel_from_below bottom $net $x $y
    lassign [dict get $chain ring_top] ring_x0 ring_x1 ring_y
    set ring_x1 [expr {min($ring_x1, $right - 0.3)}]
    foreach x [list $ring_x0 $ring_x1] {
        rect metal1 [expr {$x - 0.3}] $ring_y [expr {$x + 0.3}] [expr {$nmos_ring_bottom + 0.2}]
    }
}
