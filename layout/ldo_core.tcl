# ldo_core layout

# Load the procedures beside this script
set layout_dir [file dirname [file normalize [info script]]]
foreach part {primitives devices channels rows pass_device capacitors} {
    source [file join $layout_dir $part.tcl]
}

# Read the sizes and their flavour
sizes_read ldo_core
set cell $design(cell)

# Connect each transistor as the schematic's generator does: drain gate source
array set terminal {
    MB0 {IBIAS IBIAS VSS}
    MB1 {vbp IBIAS VSS}
    MB2 {vbc IBIAS VSS}
    MBP {vbp vbp VIN}
    MBC {vbc vbc VIN}
    MBF {vbn vbp VIN}
    MBN {vbn vbn VSS}
    M0 {tail IBIAS VSS}
    M1 {fold1 FB tail}
    M2 {fold2 VREF tail}
    M3 {fold1 vbp VIN}
    M4 {fold2 vbp VIN}
    M5 {mirror vbc fold1}
    M6 {vo1 vbc fold2}
    M7 {mirror_low mirror VSS}
    M8 {vo1_low mirror VSS}
    M7C {mirror vbn mirror_low}
    M8C {vo1 vbn vo1_low}
    M9 {diode2 vo1 VIN}
    M10 {diode2 diode2 VSS}
    M11 {vo2 diode2 VSS}
    M12 {vo2 vbp VIN}
    MKT {sink_tail IBIAS VSS}
    MKA {sink_sense FB sink_tail}
    MKB {sink_reference VREF sink_tail}
    MKP {sink_sense sink_sense VIN}
    MKN {sink_reference sink_reference VIN}
    MKQ {sink_gate sink_sense VIN}
    MKR {sink_gate IBIAS VSS}
    MKD {sink_gate sink_gate sink_degen}
    MKS {VOUT sink_gate VSS}
}

# Connect each capacitor's plates: top, bottom
array set plates {
    CC1 {fold1 vo2}
    CC2 {fold2 VOUT}
    CM {vo1 VOUT}
    CO1 {vo1 VSS}
}

# Order the rows; after each device, the nets whose trunks pass its gap
#
# Keep M9, M10 and M11 together (diode2) and M11, M12 next to the pass
# device (vo2): those nodes set the loop's margins.
#
# Keep the sink on VOUT (MKT to MKS) at the right, MKS next to the pass
# device; the sink is absent when the design file has none.
set nmos_row {MB0 IBIAS MB1 {} MB2 {} MBN vbn M0 {} M1 {} M2 {} M7C {} M7 mirror M8 {} M8C {} M10 diode2 M11 {} MKT {} MKA {} MKB {} MKR sink_degen MKD sink_gate MKS {}}
set pmos_row {MBP vbp MBC vbc MBF {} M3 fold1 M5 {} M4 fold2 M6 vo1 M9 {} M12 vo2 MKP sink_sense MKN sink_reference MKQ VOUT}

# Drop the devices that the design file leaves out, with their trunks
set nmos_row [present $nmos_row]
set pmos_row [present $pmos_row]

# Name the channels each trunk joins, lowest first
array set trunk_route {
    IBIAS {bottom middle}
    mirror {bottom middle}
    vbn {bottom middle}
    diode2 {bottom middle}
    vbp {middle top}
    vbc {middle top}
    vo1 {middle top capacitor}
    fold1 {middle capacitor}
    fold2 {middle capacitor}
    vo2 {middle capacitor}
    sink_sense {middle top}
    sink_reference {middle top}
    sink_gate {bottom middle}
    sink_degen {bottom middle}
    VOUT {middle capacitor}
}

# Order the capacitor units along the array
set capacitor_order {CO1 CC1 CM CC2}

# Set the pass device's distance from the rows
set pass_offset 3.0

# Lay out x: rows, pass device, risers beside it, capacitors
lassign [rows_x $nmos_row $pmos_row] nmos_x nmos_trunks pmos_x pmos_trunks main_right
set pass_left [expr {$main_right + $pass_offset}]
set pass_x [pass_frame $transistor(MP) $pass_left 0]
lassign [dict get $pass_x p_ring] - - pass_right
set vss_riser [expr {$pass_right + 1.0}]
set vout_riser [expr {$pass_right + 2.2}]
set units [capacitor_units $capacitor_order]
lassign [capacitor_grid $units 0] units array_width array_height
puts [format "ldo_core layout: rows end at %.2f um; %d capacitor units" $main_right [llength $units]]

# Collect the NMOS pins below and the PMOS pins above
foreach name {bottom middle top capacitor} {channel_new $name}
set trunk_x [dict merge $nmos_trunks $pmos_trunks]
rows_collect $nmos_row $nmos_x $pmos_row $pmos_x

# Collect the trunks, the pass gate and the ports on the bottom channel
dict for {net x} $trunk_x {
    foreach name $trunk_route($net) {channel_reach $name $net $x}
}
channel_reach middle vo2 [dict get $pass_x link_x]
foreach net {FB VREF IBIAS} {channel_reach bottom $net 0}

# Choose each capacitor's taps near where its nets arrive, and collect them
set tapped {}
set taps {}
foreach unit $units {
    set role [dict get $unit role]
    if {$role in $tapped || [dict get $unit row] != 0} continue
    lappend tapped $role
    set arrivals {}
    foreach net [list [dict get $unit top] [dict get $unit bottom]] {
        if {[dict exists $trunk_x $net]} {
            lappend arrivals [dict get $trunk_x $net]
        } elseif {$net eq "VOUT"} {
            lappend arrivals $vout_riser
        } else {
            lappend arrivals $vss_riser
        }
    }
    lassign [capacitor_taps $unit {*}$arrivals] top_x bottom_x
    lappend taps [list $unit $top_x $bottom_x]
    channel_reach capacitor [dict get $unit top] $top_x
    channel_reach capacitor [dict get $unit bottom] $bottom_x
}
foreach role $capacitor_order {
    if {[info exists capacitor($role)] && [dict get $capacitor($role) units] > 0 && $role ni $tapped} {
        error "ldo_core layout: $role has no unit in the array's lower row to tap"
    }
}
channel_reach capacitor VOUT $vout_riser
channel_reach capacitor VSS $vss_riser

# Plan the MOS capacitor on VOUT above the array, and its two lanes down on the right
set mos_capacitor [info exists transistor(MC)]
if {$mos_capacitor} {
    set mos_plan [mos_capacitor_plan $transistor(MC) $array_width]
    set vout_lane [snap_grid [expr {max($array_width, [dict get $mos_plan right]) + 1.5}]]
    set vss_lane [snap_grid [expr {$vout_lane + 1.5}]]
    channel_reach capacitor VOUT $vout_lane
    channel_reach capacitor VSS $vss_lane
}

# Plan the channels
channels_plan ldo_core {bottom middle top capacitor}

# Lay out y, bottom to top, over RK where the sink has one
set sink_chain [info exists resistor(RK)]
lassign [rows_place $nmos_row $pmos_row [expr {$sink_chain ? 0.5 : 0}]] nmos_ring_bottom nmos_top nmos_ring_top pmos_ring_bottom pmos_bottom pmos_ring_top
channel_place capacitor [expr {[channel_top top] + 0.9}]
set array_bottom [expr {[channel_top capacitor] + 1.4}]

# Open the cell, refusing a stale copy on disk
cell_open $cell
puts "ldo_core layout: rows and channels placed"

# Draw the NMOS row in its P+ ring, the PMOS row in its N-well and N+ ring
row_draw n $nmos_row $nmos_x $main_right $nmos_ring_bottom $nmos_top $nmos_ring_top
puts "ldo_core layout: NMOS row drawn"
row_draw p $pmos_row $pmos_x $main_right $pmos_ring_bottom $pmos_bottom $pmos_ring_top
puts "ldo_core layout: PMOS row drawn"

# Draw the channels and the trunks between them
foreach name {bottom middle top capacitor} {channel_draw $name}
dict for {net x} $trunk_x {
    trunk $net $x $trunk_route($net)
}

# Draw RK under the bottom channel, its start under sink_degen's trunk, its top at y = 0
#
# Its start rises into the bottom channel, and its ring ties to the NMOS
# ring on metal1 at both ends, across the bottom channel.
if {$sink_chain} {
    set degen_x [dict get $trunk_x sink_degen]
    set chain [bleeder_draw RK RK $resistor(RK) [expr {$degen_x - 1.91}] 0]
    lassign [dict get $chain start] chain_x chain_y
    if {abs($chain_x - $degen_x) > 0.006} {
        error "ldo_core layout: RK's start lies at $chain_x um, not under sink_degen's trunk at $degen_x um"
    }
    chain_join $chain sink_degen $main_right $nmos_ring_bottom
    puts "ldo_core layout: RK drawn"
}

# Draw the pass device level with vo2's track
set pass [pass_frame $transistor(MP) $pass_left [channel_y middle vo2]]
pass_device $transistor(MP) $pass

# Tap the pass device's well with its N+ ring, tied to VIN
# Keep this call alone on its line: the no_guard_ring fault deletes it
pass_well_tap $pass

puts "ldo_core layout: pass device drawn"

# Tie the pass device's VIN bus to the PMOS ring on metal2
lassign [dict get $pass vin_bus] bus_left bus_bottom - bus_top
set pmos_ring_right [expr {$main_right - $ring_width / 2.0}]
set vin_y [expr {min(max(($bus_bottom + $bus_top) / 2.0, $pmos_ring_bottom + 1.0), $pmos_ring_top - 1.0)}]
set jog_x [expr {$main_right + 1.0}]
rect metal2 $jog_x $bus_bottom $bus_left $bus_top
rect metal2 [expr {$jog_x - 0.5}] [expr {min($vin_y, $bus_bottom) - 0.5}] [expr {$jog_x + 0.5}] [expr {max($vin_y, $bus_top)}]
rect metal2 [expr {$pmos_ring_right - 0.2}] [expr {$vin_y - 0.5}] [expr {$jog_x + 0.5}] [expr {$vin_y + 0.5}]
rect via1 [expr {$pmos_ring_right - 0.13}] [expr {$vin_y - 0.4}] [expr {$pmos_ring_right + 0.13}] [expr {$vin_y + 0.4}]

# Tie the pass device's P+ ring to the NMOS ring on metal1
lassign [dict get $pass p_ring] p_ring_left p_ring_bottom p_ring_right p_ring_top
set nmos_ring_right [expr {$main_right - $ring_width / 2.0}]
set vss_y [expr {min(max(($nmos_ring_bottom + $nmos_ring_top) / 2.0, $p_ring_bottom + 1.0), $p_ring_top - 1.0)}]
set nmos_vss_y [expr {($nmos_ring_bottom + $nmos_ring_top) / 2.0}]
set jog_x [expr {$main_right + 2.0}]
rect metal1 [expr {$nmos_ring_right - 0.2}] [expr {$nmos_vss_y - 0.3}] [expr {$jog_x + 0.3}] [expr {$nmos_vss_y + 0.3}]
rect metal1 [expr {$jog_x - 0.3}] [expr {min($vss_y, $nmos_vss_y) - 0.3}] [expr {$jog_x + 0.3}] [expr {max($vss_y, $nmos_vss_y) + 0.3}]
rect metal1 [expr {$jog_x - 0.3}] [expr {$vss_y - 0.3}] [expr {$p_ring_left + 0.3}] [expr {$vss_y + 0.3}]

# Take VSS from the pass device's P+ ring up to the capacitor channel
set ring_line [expr {$p_ring_right - $ring_width / 2.0}]
set y [expr {[dict get $pass center_y]}]
via_stack $ring_line $y 1 2
rect metal2 [expr {$ring_line - 0.185}] [expr {$y - 0.185}] [expr {$vss_riser + 0.15}] [expr {$y + 0.185}]
channel_from_below capacitor VSS $vss_riser $y

# Take VOUT from its bus up to the capacitor channel
lassign [dict get $pass vout_bus] - vout_bottom - vout_top
rect metal2 $p_ring_right $vout_bottom [expr {$vout_riser + 0.15}] $vout_top
channel_from_below capacitor VOUT $vout_riser $vout_top

# Draw the bleeder under the pass device
set bleeder_top [expr {$p_ring_bottom - 1.0}]
set bleeder [bleeder_draw RB RB $resistor(RB) $p_ring_left $bleeder_top]
lassign [dict get $bleeder ring_top] ring_x0 ring_x1 ring_y
foreach x [list [expr {$p_ring_left + 1.0}] [expr {$p_ring_right - 1.0}]] {
    if {$x > $ring_x0 + 0.5 && $x < $ring_x1 - 0.5} {
        rect metal1 [expr {$x - 0.3}] $ring_y [expr {$x + 0.3}] [expr {$p_ring_bottom + 0.2}]
    }
}
lassign [dict get $bleeder start] x y
via_stack $x $y 1 2
rect metal2 [expr {$x - 0.185}] $y [expr {$x + 0.185}] [expr {$vout_bottom + 0.5}]
puts "ldo_core layout: bleeder drawn"

# Draw the capacitor array and its taps
capacitor_draw $units $array_bottom
foreach tap $taps {
    lassign $tap unit top_x bottom_x
    capacitor_tap_draw $unit $array_bottom $top_x $bottom_x [channel_top capacitor]
    channel_from_above capacitor [dict get $unit top] $top_x [expr {[channel_top capacitor] + 0.1}]
    channel_from_above capacitor [dict get $unit bottom] $bottom_x [expr {[channel_top capacitor] + 0.1}]
}
puts "ldo_core layout: capacitors drawn"

# Draw the MOS capacitor above the array
if {$mos_capacitor} {
    mos_capacitor_draw $transistor(MC) $mos_plan [expr {$array_bottom + $array_height + 2.0}] $vout_lane $vss_lane capacitor
    puts "ldo_core layout: MOS capacitor drawn"
}

# Label the ports in the schematic's order, and the nets that benches probe
set index 1
foreach net {VIN VSS VREF FB VOUT IBIAS} {
    switch $net {
        VIN {
            port_label VIN metal2 {*}[dict get $pass vin_bus] $index
        }
        VSS {
            port_label VSS metal1 0 [expr {$nmos_ring_bottom + 0.06}] 2.0 [expr {$nmos_ring_bottom + 0.35}] $index
        }
        VOUT {
            port_label VOUT metal2 {*}[dict get $pass vout_bus] $index
        }
        default {
            set y [channel_y bottom $net]
            port_label $net metal3 -0.2 [expr {$y - 0.2}] 0.8 [expr {$y + 0.2}] $index
        }
    }
    incr index
}
foreach net {vo1 vo2 diode2 fold1 fold2 mirror mirror_low vo1_low vbn sink_tail sink_sense sink_gate} {
    if {![dict exists $channel(middle,spans) $net]} continue
    lassign [channel_span middle $net] low
    set y [channel_y middle $net]
    net_label $net metal3 [expr {$low - 0.2}] [expr {$y - 0.2}] [expr {$low + 0.2}] [expr {$y + 0.2}]
}

# Note the rings that the top cell joins
place_note nmos_ring 0 $nmos_ring_bottom $main_right $nmos_ring_top
place_note pmos_ring 0 $pmos_ring_bottom $main_right $pmos_ring_top

# Report the size, write the places and the GDS
cell_write $cell layout/ldo_core.tcl
quit -noprompt
