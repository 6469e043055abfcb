# Routing channels

set track_pitch 0.8
set track_width 0.4
set channel_margin 0.6

# Start an empty channel
proc channel_new {name} {
    global channel
    set channel($name,spans) [dict create]
    set channel($name,track) [dict create]
    set channel($name,y0) 0
}

# Extend a net's span in a channel to x
proc channel_reach {name net x} {
    global channel
    if {[dict exists $channel($name,spans) $net]} {
        lassign [dict get $channel($name,spans) $net] low high
        dict set channel($name,spans) $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set channel($name,spans) $net [list $x $x]
    }
}

# Assign tracks by the left-edge rule and return the channel's height
#
# Two nets share a track when 1 um of metal3 lies between their spans.
proc channel_plan {name} {
    global channel track_pitch channel_margin
    set order {}
    dict for {net span} $channel($name,spans) {
        lappend order [list $net {*}$span]
    }
    set ends {}
    foreach item [lsort -real -index 1 $order] {
        lassign $item net low high
        set chosen -1
        for {set index 0} {$index < [llength $ends]} {incr index} {
            if {[lindex $ends $index] + 1.0 < $low} {
                set chosen $index
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $high
        } else {
            lset ends $chosen $high
        }
        dict set channel($name,track) $net $chosen
    }
    set channel($name,count) [llength $ends]
    return [expr {2 * $channel_margin + max(0, [llength $ends] - 1) * $track_pitch}]
}

# Plan several channels, reporting each
proc channels_plan {cell names} {
    global channel
    foreach name $names {
        channel_plan $name
        puts "$cell layout: channel $name has $channel($name,count) tracks for [dict size $channel($name,spans)] nets"
    }
}

# Set a channel's lower edge
proc channel_place {name y0} {
    global channel
    set channel($name,y0) $y0
}

# Find a channel's lower and upper edges
proc channel_bottom {name} {
    global channel
    return $channel($name,y0)
}
proc channel_top {name} {
    global channel track_pitch channel_margin
    return [expr {$channel($name,y0) + 2 * $channel_margin + max(0, $channel($name,count) - 1) * $track_pitch}]
}

# Find the centre line of a net's track
proc channel_y {name net} {
    global channel track_pitch channel_margin
    if {![dict exists $channel($name,track) $net]} {
        error "channel_y: net $net has no track in channel $name"
    }
    return [expr {$channel($name,y0) + $channel_margin + [dict get $channel($name,track) $net] * $track_pitch}]
}

# Find a net's span in a channel
proc channel_span {name net} {
    global channel
    return [dict get $channel($name,spans) $net]
}

# Paint every track of a channel, at least 0.8 um long (met3.6)
proc channel_draw {name} {
    global channel track_width
    dict for {net span} $channel($name,spans) {
        lassign $span low high
        set high [expr {max($high, $low + 0.4)}]
        horizontal_wire 3 [channel_y $name $net] [expr {$low - 0.2}] [expr {$high + 0.2}] $track_width
    }
}

# Join a wire from below (metal2, ending at y) to a net's track
proc channel_from_below {name net x y} {
    set track [channel_y $name $net]
    vertical_wire 2 $x $y $track 0.3
    via_stack $x $track 2 3 0
}

# Join a wire from above (metal4, ending at y) to a net's track
proc channel_from_above {name net x y} {
    set track [channel_y $name $net]
    vertical_wire 4 $x $track $y 0.4
    via_stack $x $track 3 4 0
}

# Join a wire to a net's track: from below on metal2, from above on metal4
proc channel_join {name net x y level} {
    if {$level == 2} {
        channel_from_below $name $net $x $y
    } elseif {$level == 4} {
        channel_from_above $name $net $x $y
    } else {
        error "channel_join: a wire reaches channel $name on metal2 or metal4, not metal$level"
    }
}

# Draw a trunk of one net through a list of channels, lowest first
proc trunk {net x channels} {
    set previous ""
    foreach name $channels {
        set track [channel_y $name $net]
        if {$previous ne ""} {
            set switch [expr {[channel_bottom $name] - 0.45}]
            channel_from_above $previous $net $x $switch
            via_stack $x $switch 2 4
            channel_from_below $name $net $x $switch
        }
        set previous $name
    }
}
