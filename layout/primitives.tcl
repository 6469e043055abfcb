# Layout primitives
#
# Lengths are in micrometres and snap to Magic's 5 nm internal grid.

# Choose the sizes file and the GDS folder, by default the 1.4 V design's
#
# LAYOUT_SIZES names the sizes file and LAYOUT_GDS the GDS folder; each
# cell's places go beside the sizes file.
set layout_sizes build/layout/ldo_core.tcl
set layout_gds build/gds
foreach {variable name} {layout_sizes LAYOUT_SIZES layout_gds LAYOUT_GDS} {
    if {[info exists env($name)] && $env($name) ne ""} {
        set $variable $env($name)
    }
}
set layout_places [file dirname $layout_sizes]

# Set the drawing rules of each device flavour
#
# The 5 V devices (g5v0d10v5) take thick-oxide taps, which Magic writes
# under HVI: their N-well reaches 0.33 um past an N+ tap (diff/tap.19), and
# a P+ ring keeps 0.76 um from an N+ tap in a well (diff/tap.20).
#
# Cover each 5 V ring and all inside it with one HVI rectangle: Magic's own
# HVI has notches under the 0.7 um of hvi.2a where neighbouring devices
# differ in width. Magic grows its HVI 0.185 um around the ring and widens
# the band to 0.84 um, so the rectangle reaches 0.215 um past the ring.
array set flavour_rules {
    01v8 {p_tap psubdiff p_contact psubdiffcont n_tap nsubdiff n_contact nsubdiffcont
        well_overlap 0.18 well_to_p_ring 0.4 hvi_overlap {}}
    g5v0d10v5 {p_tap mvpsubdiff p_contact mvpsubdiffcont n_tap mvnsubdiff n_contact mvnsubdiffcont
        well_overlap 0.33 well_to_p_ring 0.45 hvi_overlap 0.215}
}
set flavour 01v8
set hvi_hints {}

# Look up a drawing rule of the flavour in use
proc flavour_rule {name} {
    global flavour flavour_rules
    return [dict get $flavour_rules($flavour) $name]
}

# Read the sizes, and take the flavour that all their transistors share
proc sizes_read {cell} {
    global layout_sizes flavour
    if {![file exists $layout_sizes]} {
        error "$cell layout: the sizes file $layout_sizes is missing"
    }
    uplevel #0 [list source $layout_sizes]
    upvar #0 transistor transistor
    if {![array exists transistor]} {
        error "$cell layout: the sizes file $layout_sizes holds no transistor"
    }
    set found [dict create]
    foreach name [lsort [array names transistor]] {
        set model [dict get $transistor($name) model]
        if {[string match *_g5v0d10v5 $model]} {
            dict lappend found g5v0d10v5 $name
        } elseif {[string match *_01v8* $model]} {
            dict lappend found 01v8 $name
        } else {
            error "$cell layout: $name is a $model, for which there are no drawing rules"
        }
    }
    if {[dict size $found] > 1} {
        error "$cell layout: the sizes mix 1.8 V devices ([dict get $found 01v8]) with 5 V ones ([dict get $found g5v0d10v5])"
    }
    if {[dict size $found] == 1} {
        set flavour [lindex [dict keys $found] 0]
    }
    puts "$cell layout: sizes from $layout_sizes, devices of the $flavour flavour"
}

# Snap a length to the grid
proc snap_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# Format a length for Magic's box command
proc um {value} {
    return [format "%.3fum" [snap_grid $value]]
}

# Paint a rectangle of one layer, corners in any order
proc rect {layer x0 y0 x1 y1} {
    set left [expr {min($x0, $x1)}]
    set right [expr {max($x0, $x1)}]
    set bottom [expr {min($y0, $y1)}]
    set top [expr {max($y0, $y1)}]
    box values [um $left] [um $bottom] [um $right] [um $top]
    paint $layer
}

# Paint a rectangle given its centre and size
proc rect_centred {layer x y width height} {
    set half_width [expr {$width / 2.0}]
    set half_height [expr {$height / 2.0}]
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# Name the metal and via layers by level
set metal_layer {1 metal1 2 metal2 3 metal3 4 metal4 5 metal5}
set via_layer {1 via1 2 via2 3 via3 4 via4}

# Size the pads around a stacked via: width, height
set pad_size {1 {0.32 0.32} 2 {0.37 0.37} 3 {0.38 0.38} 4 {0.38 0.38} 5 {1.6 1.6}}
set cut_size {1 0.26 2 0.28 3 0.32 4 1.18}

# Stack vias at a point from one metal level to another
#
# A metal3 pad between two vias stands alone, so grow it in y to meet the
# minimum area (0.24 um2) unless tall is 0 (a pad on a metal3 track).
proc via_stack {x y from to {tall 1}} {
    global metal_layer via_layer pad_size cut_size
    set low [expr {min($from, $to)}]
    set high [expr {max($from, $to)}]
    for {set level $low} {$level <= $high} {incr level} {
        lassign [dict get $pad_size $level] width height
        if {$level == 3 && $tall && $low < 3 && $high > 3} {set height 0.66}
        rect_centred [dict get $metal_layer $level] $x $y $width $height
    }
    for {set level $low} {$level < $high} {incr level} {
        set size [dict get $cut_size $level]
        rect_centred [dict get $via_layer $level] $x $y $size $size
    }
}

# Paint a vertical wire of one metal level
proc vertical_wire {level x y0 y1 width} {
    global metal_layer
    set half [expr {$width / 2.0}]
    rect [dict get $metal_layer $level] [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Paint a horizontal wire of one metal level
proc horizontal_wire {level y x0 x1 width} {
    global metal_layer
    set half [expr {$width / 2.0}]
    rect [dict get $metal_layer $level] $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# Draw a contacted tap ring on li and metal1
#
# The rectangle is the ring's outer edge; kind is "p" for a P+ substrate
# ring or "n" for an N+ well ring (the caller paints the N-well). The
# flavour chooses standard or thick-oxide taps.
# Keep the contact strips of adjacent sides apart at the corners (mcon.2).
set ring_width 0.41
proc tap_ring {kind x0 y0 x1 y1} {
    global ring_width
    set diffusion [flavour_rule ${kind}_tap]
    set contact [flavour_rule ${kind}_contact]
    set width $ring_width
    set half [expr {$width / 2.0}]

    # Cover a thick-oxide ring with HVI
    set hvi [flavour_rule hvi_overlap]
    if {$hvi ne ""} {
        hvi_hint [expr {$x0 - $hvi}] [expr {$y0 - $hvi}] [expr {$x1 + $hvi}] [expr {$y1 + $hvi}]
    }

    # Paint the diffusion sides
    rect $diffusion $x0 $y0 $x1 [expr {$y0 + $width}]
    rect $diffusion $x0 [expr {$y1 - $width}] $x1 $y1
    rect $diffusion $x0 $y0 [expr {$x0 + $width}] $y1
    rect $diffusion [expr {$x1 - $width}] $y0 $x1 $y1

    # Find the centre lines
    set bottom [expr {$y0 + $half}]
    set top [expr {$y1 - $half}]
    set left [expr {$x0 + $half}]
    set right [expr {$x1 - $half}]

    # Paint li and metal1 around the centre line
    foreach {layer line} {locali 0.17 metal1 0.29} {
        set grow [expr {$line / 2.0}]
        rect $layer [expr {$left - $grow}] [expr {$bottom - $grow}] [expr {$right + $grow}] [expr {$bottom + $grow}]
        rect $layer [expr {$left - $grow}] [expr {$top - $grow}] [expr {$right + $grow}] [expr {$top + $grow}]
        rect $layer [expr {$left - $grow}] [expr {$bottom - $grow}] [expr {$left + $grow}] [expr {$top + $grow}]
        rect $layer [expr {$right - $grow}] [expr {$bottom - $grow}] [expr {$right + $grow}] [expr {$top + $grow}]
    }

    # Paint contact and mcon strips, whole on the horizontal sides
    # Stop them at the centre lines' corners, so that li overlaps their ends
    foreach cut [list $contact viali] {
        rect $cut $left [expr {$bottom - 0.085}] $right [expr {$bottom + 0.085}]
        rect $cut $left [expr {$top - 0.085}] $right [expr {$top + 0.085}]
        set start [expr {$bottom + 0.085 + 0.34}]
        set end [expr {$top - 0.085 - 0.34}]
        if {$end > $start + 0.17} {
            rect $cut [expr {$left - 0.085}] $start [expr {$left + 0.085}] $end
            rect $cut [expr {$right - 0.085}] $start [expr {$right + 0.085}] $end
        }
    }
}

# Note a rectangle of HVI, corners in any order, for cell_write
proc hvi_hint {x0 y0 x1 y1} {
    global hvi_hints
    lappend hvi_hints [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
}

# Give the edit cell its HVI rectangles as Magic's mask hints
#
# Give them in um: Magic reads bare numbers as lambda, here twice its
# internal unit.
proc hvi_mark {rectangles} {
    set values {}
    foreach rectangle $rectangles {
        lappend values {*}[lmap value $rectangle {um $value}]
    }
    property MASKHINTS_HVI $values
}

# Note a place for the cells above, corners in any order
#
# Places are kept in the global array place and written by cell_write.
proc place_note {key x0 y0 x1 y1 {layer ""}} {
    global place
    set corners {}
    foreach value [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]] {
        lappend corners [format %.3f [snap_grid $value]]
    }
    set place($key) [list {*}$layer {*}$corners]
}

# Label a port on a metal rectangle in the top cell, and note its place
proc port_label {name layer x0 y0 x1 y1 index} {
    rect $layer $x0 $y0 $x1 $y1
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    label $name c $layer
    port make $index
    place_note port,$name $x0 $y0 $x1 $y1 $layer
}

# Label an inner net on a metal rectangle, and note its place
proc net_label {name layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    label $name c $layer
    place_note net,$name $x0 $y0 $x1 $y1 $layer
}

# Open a new cell, refusing a stale copy on disk
proc cell_open {cell} {
    if {[file exists $cell.mag]} {
        error "$cell layout: $cell.mag in [pwd] would be loaded instead of drawn; remove it"
    }
    load $cell -silent
}

# Report the cell's size, then write its places and its GDS
#
# The places go to CELL.places.tcl beside the sizes file, as the array
# CELL_place: its ports and labelled nets (layer and corners), its HVI
# rectangles, and whatever else the script noted.
proc cell_write {cell script} {
    global place layout_places layout_gds hvi_hints

    # Mark the HVI rectangles, and note them for the cells above
    if {[llength $hvi_hints] > 0} {
        hvi_mark $hvi_hints
        set place(hvi) {}
        foreach hint $hvi_hints {
            lappend place(hvi) [lmap value $hint {format %.3f [snap_grid $value]}]
        }
        puts "$cell layout: HVI over [llength $hvi_hints] rings"
    }

    select top cell
    lassign [box values] x0 y0 x1 y1
    set width [expr {($x1 - $x0) * 0.005}]
    set height [expr {($y1 - $y0) * 0.005}]
    puts [format "%s layout: %s is %.2f x %.2f um = %.0f um2" $cell $cell $width $height [expr {$width * $height}]]

    # Write the places, then the GDS
    file mkdir $layout_places $layout_gds
    set file [open $layout_places/$cell.places.tcl w]
    puts $file "# $cell places: generated by $script with $layout_gds/$cell.gds; do not edit"
    foreach key [lsort [array names place]] {
        puts $file [list set ${cell}_place($key) $place($key)]
    }
    close $file
    gds write $layout_gds/$cell.gds
    puts "$cell layout: wrote $layout_gds/$cell.gds and $layout_places/$cell.places.tcl"
}
