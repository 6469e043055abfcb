# Device rows
#
# A row is a list of device names, each followed by the nets whose trunks
# pass the gap after it. The arrays transistor (sizes) and terminal (drain,
# gate and source nets) are global. Drains and sources reach the channel
# named middle; gates reach the channel on the gate's side.

# Set the spacings: device boxes apart, trunks apart, rows to their rings
set device_gap 0.9
set trunk_step 0.9
set row_inset 0.9

# Drop the devices that the design file leaves out, with their trunks
proc present {row} {
    global transistor
    set kept {}
    foreach {name nets} $row {
        if {[info exists transistor($name)]} {lappend kept $name $nets}
    }
    return $kept
}

# Place a row's devices along x and its trunks in the gaps
proc row_x {row start} {
    global transistor device_gap trunk_step
    set x $start
    set centres [dict create]
    set trunks [dict create]
    foreach {name nets} $row {
        set width [mos_width $transistor($name)]
        dict set centres $name [snap_grid [expr {$x + $width / 2.0}]]
        set x [expr {$x + $width}]
        foreach net $nets {
            set x [expr {$x + $trunk_step}]
            dict set trunks $net [snap_grid $x]
        }
        set x [expr {$x + $device_gap}]
    }
    return [list $centres $trunks $x]
}

# Find the widest device of a row
proc row_widest {row} {
    global transistor
    set widest 0
    foreach {name nets} $row {set widest [expr {max($widest, [dict get $transistor($name) w])}]}
    return $widest
}

# Collect a row's pins: drains and sources to the middle channel, gates to the outer one
#
# The outer channel's name is the gate's side, bottom or top.
proc collect_pins {row places rail gate_channel} {
    global terminal transistor
    foreach {name nets} $row {
        lassign $terminal($name) drain gate source
        set pins [mos_pins $name $transistor($name) [dict get $places $name] 0 $gate_channel 0]
        foreach x [dict get $pins drains] {channel_reach middle $drain $x}
        if {$source ne $rail} {
            foreach x [dict get $pins sources] {channel_reach middle $source $x}
        }
        channel_reach $gate_channel $gate [dict get $pins gate_x]
    }
}

# Stack the channels and rows from y0 up: bottom, NMOS ring, middle, PMOS ring, top
#
# Returns the NMOS ring's bottom, its diffusion tops and its top, then the
# PMOS ring's bottom, its diffusion bottoms and its top.
proc rows_place {nmos_row pmos_row y0} {
    global ring_width
    channel_place bottom $y0
    set nmos_ring_bottom [expr {[channel_top bottom] + 0.5}]
    set nmos_top [expr {$nmos_ring_bottom + $ring_width + [row_widest $nmos_row] + 1.2}]
    set nmos_ring_top [expr {$nmos_top + 0.6 + $ring_width}]
    channel_place middle [expr {$nmos_ring_top + 0.9}]
    set pmos_ring_bottom [expr {[channel_top middle] + 0.8}]
    set pmos_bottom [expr {$pmos_ring_bottom + $ring_width + 0.6}]
    set pmos_ring_top [expr {$pmos_bottom + [row_widest $pmos_row] + 1.25 + $ring_width}]
    channel_place top [expr {$pmos_ring_top + 0.18 + 0.9}]
    return [list $nmos_ring_bottom $nmos_top $nmos_ring_top $pmos_ring_bottom $pmos_bottom $pmos_ring_top]
}

# Draw a row of kind n (NMOS) or p (PMOS) in its ring from x = 0 to right
#
# edge is the diffusions' side that faces the middle channel: the NMOS
# row's tops, the PMOS row's bottoms. Drains and sources go to the middle
# channel, the rail (VSS or VIN) straight to the ring's line on metal1;
# gates go to the outer channel. The NMOS row sits in a P+ ring, the PMOS
# row in an N-well with an N+ ring, both rings of the flavour's taps.
proc row_draw {kind row places right ring_bottom edge ring_top} {
    global terminal transistor ring_width

    # Set the directions: away from the middle channel is down for NMOS
    if {$kind eq "n"} {
        lassign {-1 VSS 0.16 2 bottom 4 p} sign rail inset pin_level gate_side gate_level tap
        set ring_line [expr {$ring_top - $ring_width / 2.0}]
    } else {
        lassign {1 VIN 0.19 4 top 2 n} sign rail inset pin_level gate_side gate_level tap
        set ring_line [expr {$ring_bottom + $ring_width / 2.0}]
    }

    foreach {name nets} $row {
        lassign $terminal($name) drain gate source
        set params $transistor($name)
        set gate_y [expr {$edge + $sign * [dict get $params w] / 2.0}]
        set pins [mos_pins $name $params [dict get $places $name] $gate_y $gate_side 0]
        mos_place $pins

        # Take drains and sources to the middle channel, the rail to the ring
        foreach {columns net} [list [dict get $pins drains] $drain [dict get $pins sources] $source] {
            foreach x $columns {
                if {$net eq $rail} {
                    rect metal1 [expr {$x - 0.115}] [expr {$edge + $sign * 0.1}] [expr {$x + 0.115}] $ring_line
                } else {
                    set y [expr {$edge + $sign * $inset}]
                    via_stack $x $y 1 $pin_level
                    channel_join middle $net $x $y $pin_level
                }
            }
        }

        # Take the gate out into the outer channel
        set x [dict get $pins gate_x]
        set contact_y [dict get $pins contact_y]
        set y [expr {$contact_y + $sign * 0.45}]
        rect metal1 [expr {$x - 0.16}] $y [expr {$x + 0.16}] $contact_y
        via_stack $x $y 1 $gate_level
        channel_join $gate_side $gate $x $y $gate_level
    }

    # Ring the row
    tap_ring $tap 0 $ring_bottom $right $ring_top
    if {$kind eq "p"} {
        set overlap [flavour_rule well_overlap]
        rect nwell -$overlap [expr {$ring_bottom - $overlap}] [expr {$right + $overlap}] [expr {$ring_top + $overlap}]
    }
}

# Place both rows along x from the left ring
#
# Returns each row's device centres and trunks, NMOS first, then the right
# edge of the rings.
proc rows_x {nmos_row pmos_row} {
    global ring_width row_inset
    set start [expr {$ring_width + $row_inset}]
    lassign [row_x $nmos_row $start] nmos_x nmos_trunks nmos_end
    lassign [row_x $pmos_row $start] pmos_x pmos_trunks pmos_end
    set right [snap_grid [expr {max($nmos_end, $pmos_end) + $ring_width}]]
    return [list $nmos_x $nmos_trunks $pmos_x $pmos_trunks $right]
}

# Collect both rows' pins: NMOS gates below, PMOS gates above
proc rows_collect {nmos_row nmos_x pmos_row pmos_x} {
    collect_pins $nmos_row $nmos_x VSS bottom
    collect_pins $pmos_row $pmos_x VIN top
}
