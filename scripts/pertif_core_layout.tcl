# ----------------------------------------------------------------------------
# pertif_core_layout.tcl   Magic layout of the PERTIF core
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] layout_procs.tcl]

# ----------------------------------------------------------------------------
# M1 row: M1 in two halves around the replica MR, dummies at the ends
# ----------------------------------------------------------------------------
set m1_width      10.0
set m1_length     4.0
set finger_pitch  [expr {$m1_length + 0.29}]
set row_gap       1.0
set m1_row        {dummy_left 2 m1_left 27 replica 6 m1_right 27 dummy_right 2}

# Heights above the row centre: drain bar, gate bar, source bus
set drain_bar     {6.6 8.6}
set gate_bar      {-6.4 -5.16}
set source_bus    {-2.0 2.0}
set strip_half    0.25

# With gate contacts at the bottom only, the kit centres the device's box,
# not its diffusion, so the diffusion sits this far above the cell origin.
set bottom_gate_shift 0.155

proc strip_x {x_left index} {
    return [expr {$x_left + 0.145 + $index * $::finger_pitch}]
}

# Strip roles: even strips are sources counted from the end away from the
# replica, so that both halves of M1 mirror about it.
proc strip_role {device index fingers} {
    if {$device eq "m1_right"} {set index [expr {$fingers - $index}]}
    return [expr {$index % 2 == 0 ? "source" : "drain"}]
}

# Draws the row with its left diffusion edge at x0 and its centre at yc.
# Returns a dict of the spans needed by the wiring around it.
proc draw_m1_row {x0 yc} {
    global m1_width m1_length finger_pitch row_gap m1_row
    global drain_bar gate_bar source_bus strip_half
    set spans [dict create]
    set x $x0
    foreach {device fingers} $m1_row {
        set width [expr {$fingers * $finger_pitch + 0.29}]
        place_device sky130_fd_pr__nfet_01v8 $device [expr {$x + $width / 2.0}] \
            [expr {$yc - $::bottom_gate_shift}] \
            w $m1_width l $m1_length nf $fingers guard 0 topc 0 botc 1
        set gate_left  [expr {$x + 0.29 + 0.02}]
        set gate_right [expr {$x + $width - 0.29 - 0.02}]
        dict set spans $device [list $x [expr {$x + $width}] $gate_left $gate_right]

        # gate bar through the bottom contacts
        paint_rect m1 $gate_left [expr {$yc + [lindex $gate_bar 0]}] \
            $gate_right [expr {$yc + [lindex $gate_bar 1]}]

        for {set index 0} {$index <= $fingers} {incr index} {
            set xs [strip_x $x $index]
            set role [strip_role $device $index $fingers]
            if {$device in {m1_left m1_right} && $role eq "drain"} {
                # P strips keep the kit's width, clear of the gate poly (Q),
                # and run up into the P bar
                paint_rect m1 [expr {$xs - 0.115}] [expr {$yc + 4.9}] \
                    [expr {$xs + 0.115}] [expr {$yc + [lindex $drain_bar 0]}]
                continue
            }
            paint_rect m1 [expr {$xs - $strip_half}] [expr {$yc - 5.0}] \
                [expr {$xs + $strip_half}] [expr {$yc + 5.0}]
            if {$device eq "replica" && $role eq "drain" || \
                      $device in {dummy_left dummy_right}} {
                # diode-connected replica and dummies: strip down into the gate bar
                paint_rect m1 [expr {$xs - $strip_half}] [expr {$yc + [lindex $gate_bar 0]}] \
                    [expr {$xs + $strip_half}] [expr {$yc - 4.9}]
            }
            if {$role eq "source" || $device in {dummy_left dummy_right}} {
                draw_via via1 [expr {$xs - 0.13}] [expr {$yc + [lindex $source_bus 0] + 0.1}] \
                    [expr {$xs + 0.13}] [expr {$yc + [lindex $source_bus 1] - 0.1}]
            }
        }
        set x [expr {$x + $width + $row_gap}]
    }
    set x_end [expr {$x - $row_gap}]
    dict set spans row [list $x0 $x_end]

    # P bar over both halves, continuous over the replica
    set first_drain [strip_x [lindex [dict get $spans m1_left] 0] 1]
    set last_drain  [strip_x [lindex [dict get $spans m1_right] 0] \
        [expr {[dict get $m1_row m1_right] - 1}]]
    paint_rect m1 [expr {$first_drain - 0.115}] [expr {$yc + [lindex $drain_bar 0]}] \
        [expr {$last_drain + 0.115}] [expr {$yc + [lindex $drain_bar 1]}]

    # source bus over the whole row
    paint_rect m2 [expr {$x0 - 2.0}] [expr {$yc + [lindex $source_bus 0]}] \
        [expr {$x_end + 2.0}] [expr {$yc + [lindex $source_bus 1]}]

    # ring
    set ring [list [expr {$x0 - 1.2}] [expr {$yc - 7.2}] [expr {$x_end + 1.2}] \
                   [expr {$yc + [lindex $drain_bar 1] + 0.8}]]
    ptap_ring {*}$ring
    foreach xr [list [lindex $ring 0] [lindex $ring 2]] {
        paint_rect m1 [expr {$xr - 0.2}] [expr {$yc - 1.6}] [expr {$xr + 0.2}] [expr {$yc + 1.6}]
        draw_via via1 [expr {$xr - 0.13}] [expr {$yc - 1.5}] [expr {$xr + 0.13}] [expr {$yc + 1.5}]
    }
    dict set spans ring $ring
    return $spans
}

# ----------------------------------------------------------------------------
# Triode row: M2, M3 and the gate-bias diodes in the isolated p-well
# ----------------------------------------------------------------------------
# Each row is one string of four 0.5/15 devices sharing their contacts, from
# P (or VG) on the left to Q (or R) on the right.  Neighbouring rows share
# their gate contacts, so every gate in the block is one VG poly net.  The
# boost strings sit below the triode rows, from VG to their own foot (wsb)
# on a bus under the Q bus, so that wsb leaves the block on the right.
set string_width   0.5
set string_length  15.0
set string_pitch   [expr {$string_length + 0.29}]
set string_devices 4
set string_rows    {M2A M3A M2B M3B M2C MDA MDB M3C M2D M3D M2E M3E}
set boost_rows     {MVA MVB MVC MVD}
set string_row_pitch 1.05
set dummy_offset   1.75
set tap_margin     1.6
set well_margin    2.5

proc string_row_y {y0 row} {
    return [expr {$y0 + $row * $::string_row_pitch}]
}

proc draw_string {owner x_left yc} {
    global string_width string_length string_pitch string_devices
    for {set index 0} {$index < $string_devices} {incr index} {
        set name ${owner}_[expr {$string_devices - 1 - $index}]
        set cx [expr {$x_left + $string_pitch / 2.0 + $index * $string_pitch}]
        if {[info exists ::string_cell]} {
            copy_device $::string_cell $name $cx $yc
        } else {
            place_device sky130_fd_pr__nfet_01v8 $name $cx $yc \
                w $string_width l $string_length nf 1 guard 0
            set ::string_cell [device_cell $name]
        }
    }
}

# x_left is the centre of the strings' left contacts, y0 the centre of the
# lowest active row.  Returns a dict of the block's wiring points.
proc draw_triode_block {x_left y0} {
    global string_rows boost_rows string_row_pitch dummy_offset tap_margin well_margin
    global string_pitch string_devices
    set x_right [expr {$x_left + $string_devices * $string_pitch}]
    set rows [llength $string_rows]
    set first [expr {-[llength $boost_rows]}]
    set y_top [string_row_y $y0 [expr {$rows - 1}]]
    set dummy_low  [expr {[string_row_y $y0 $first] - $dummy_offset}]
    set dummy_high [expr {$y_top + $dummy_offset}]
    set ring [list [expr {$x_left - 2.6}] [expr {$dummy_low - $tap_margin}] \
                   [expr {$x_right + 2.6}] [expr {$dummy_high + $tap_margin}]]
    set ring_right [lindex $ring 2]

    # strings
    set row $first
    foreach owner [concat $boost_rows $string_rows] {
        draw_string $owner $x_left [string_row_y $y0 $row]
        incr row
    }
    draw_string DUMLO $x_left $dummy_low
    draw_string DUMHI $x_left $dummy_high

    # gate bars, one per shared contact row
    set gate_left  [expr {$x_left + 0.165}]
    set gate_right [expr {$x_right - 0.165}]
    for {set row [expr {$first - 1}]} {$row < $rows} {incr row} {
        set yg [expr {[string_row_y $y0 $row] + 0.525}]
        paint_rect m1 $gate_left [expr {$yg - 0.115}] $gate_right [expr {$yg + 0.115}]
    }

    # string ends
    set row $first
    foreach owner [concat $boost_rows $string_rows] {
        set yc [string_row_y $y0 $row]
        if {$owner in $boost_rows} {
            # boost diode: drain onto the gate bar above, foot onto the wsb bus
            paint_rect m1 [expr {$x_left - 0.115}] $yc [expr {$x_left + 0.3}] [expr {$yc + 0.64}]
            paint_rect m1 [expr {$x_right - 0.115}] [expr {$yc - 0.25}] \
                [expr {$x_right + 1.25}] [expr {$yc + 0.25}]
            draw_via via1 [expr {$x_right + 0.87}] [expr {$yc - 0.13}] \
                [expr {$x_right + 1.13}] [expr {$yc + 0.13}]
        } elseif {[string match MD* $owner]} {
            # diode: drain onto the gate bar above, source to the tap ring (R)
            paint_rect m1 [expr {$x_left - 0.115}] $yc [expr {$x_left + 0.3}] [expr {$yc + 0.64}]
            paint_rect m1 [expr {$x_right - 0.115}] [expr {$yc - 0.25}] \
                [expr {$ring_right + 0.115}] [expr {$yc + 0.25}]
        } else {
            paint_rect m1 [expr {$x_left - 1.25}] [expr {$yc - 0.25}] \
                [expr {$x_left + 0.115}] [expr {$yc + 0.25}]
            draw_via via1 [expr {$x_left - 1.13}] [expr {$yc - 0.13}] \
                [expr {$x_left - 0.87}] [expr {$yc + 0.13}]
            paint_rect m1 [expr {$x_right - 0.115}] [expr {$yc - 0.25}] \
                [expr {$x_right + 1.25}] [expr {$yc + 0.25}]
            draw_via via1 [expr {$x_right + 0.87}] [expr {$yc - 0.13}] \
                [expr {$x_right + 1.13}] [expr {$yc + 0.13}]
        }
        incr row
    }

    # dummies: everything on R
    foreach yd [list $dummy_low $dummy_high] {
        paint_rect m1 [expr {$x_left - 0.115}] [expr {$yd - 0.64}] \
            [expr {$ring_right + 0.115}] [expr {$yd + 0.64}]
    }

    # P and Q buses
    set bus_low  [expr {$y0 - 0.4}]
    set bus_high [expr {$y_top + 0.4}]
    paint_rect m2 [expr {$x_left - 1.4}] $bus_low [expr {$x_left - 0.6}] $bus_high
    paint_rect m2 [expr {$x_right + 0.6}] $bus_low [expr {$x_right + 1.4}] $bus_high
    set wsb_low  [expr {[string_row_y $y0 $first] - 0.4}]
    set wsb_high [expr {[string_row_y $y0 -1] + 0.4}]
    paint_rect m2 [expr {$x_right + 0.6}] $wsb_low [expr {$x_right + 1.4}] $wsb_high

    # VG out of the block on metal3, from the gate bar between the top two rows
    set yv [expr {[string_row_y $y0 [expr {$rows - 2}]] + 0.525}]
    paint_rect m1 $gate_right [expr {$yv - 0.115}] [expr {$x_right + 2.0}] [expr {$yv + 0.115}]
    via_stack m1 m3 [expr {$x_right + 1.6}] [expr {$yv - 0.35}] [expr {$x_right + 2.3}] [expr {$yv + 0.35}]

    # body tap ring (R) and deep n-well (VDDA)
    ptap_ring {*}$ring
    set well [list [expr {[lindex $ring 0] - $well_margin}] [expr {[lindex $ring 1] - $well_margin}] \
                   [expr {[lindex $ring 2] + $well_margin}] [expr {[lindex $ring 3] + $well_margin}]]
    deep_nwell {*}$well

    return [dict create x_left $x_left x_right $x_right y_bottom $y0 y_top $y_top \
        dummy_high $dummy_high vg_y $yv ring $ring well $well wsb [list $wsb_low $wsb_high]]
}

# ----------------------------------------------------------------------------
# Capacitor array: C1 and C2 in rows C1, C2, C2, C1
# ----------------------------------------------------------------------------
# Rows 0 and 3 hold C1 (P), rows 1 and 2 hold C2 (Q); the P channels run
# below row 0 and above row 3, the Q channel between rows 1 and 2.  The
# five spare slots are dummies with both plates on VSSA.
set cap_size      25.0
set cap_pitch_x   27.5
set cap_pitch_y   26.5
set cap_columns   9
set channel_height 3.0
set channel_gap   0.7
set cap_owners [concat \
    [lrepeat 4 C1] DUMMY [lrepeat 4 C1] \
    [lrepeat 4 C2] DUMMY [lrepeat 4 C2] \
    [lrepeat 4 C2] DUMMY [lrepeat 3 C2] DUMMY \
    [lrepeat 4 C1] DUMMY [lrepeat 4 C1]]

# Unit geometry from the kit's cell, relative to the unit origin
set cap_top_plate {-13.035 -12.305 11.575 12.305}
set cap_bottom_m3 {-13.43 -12.7 13.43 12.7}
set cap_bottom_m4 {12.93 -12.64 13.41 12.64}

# x0 is the centre of the first column, y0 the lower edge of the m3 plane,
# and the lower row reaches down to p_reach for the P channel below.
proc draw_cap_array {x0 y0 p_reach} {
    global cap_size cap_pitch_x cap_pitch_y cap_columns cap_owners
    global channel_height channel_gap cap_top_plate cap_bottom_m3 cap_bottom_m4
    set half_m3 [lindex $cap_bottom_m3 3]
    set row0 [expr {$y0 + $half_m3}]
    set row1 [expr {$row0 + $cap_pitch_y}]
    set row2 [expr {$row1 + $cap_pitch_y + $channel_height + 2 * $channel_gap}]
    set row3 [expr {$row2 + $cap_pitch_y}]
    set rows [list $row0 $row1 $row2 $row3]
    set units [unit_array sky130_fd_pr__cap_mim_m3_1 [list w $cap_size l $cap_size] \
        $cap_owners $x0 $cap_pitch_x $cap_columns $rows cap]

    set x_first [expr {$x0 + [lindex $cap_bottom_m3 0]}]
    set x_last  [expr {$x0 + ($cap_columns - 1) * $cap_pitch_x + [lindex $cap_bottom_m3 2]}]
    set y_last  [expr {$row3 + $half_m3}]
    set plate_half [lindex $cap_top_plate 3]

    # channels
    set q_low  [expr {($row1 + $row2 - $channel_height) / 2.0}]
    set q_high [expr {$q_low + $channel_height}]
    set p_top_low  [expr {$row3 + $plate_half + $channel_gap}]
    set p_top_high [expr {$p_top_low + $channel_height}]

    # bottom plates: one metal3 plane on VSSA
    paint_rect m3 [expr {$x_first - 1.5}] $y0 [expr {$x_last + 1.5}] $y_last

    # VSSA shields between the facing C1 and C2 rows, tied to the plane at
    # both ends: without them the plate edges gave 16 fF from P to Q
    foreach {low high} [list $row0 $row1 $row2 $row3] {
        set ys [expr {($low + $high) / 2.0}]
        paint_rect m4 [expr {$x_first - 1.4}] [expr {$ys - 0.2}] [expr {$x_last + 1.4}] [expr {$ys + 0.2}]
        foreach xs [list [expr {$x_first - 1.0}] [expr {$x_last + 1.0}]] {
            paint_rect m4 [expr {$xs - 0.4}] [expr {$ys - 0.4}] [expr {$xs + 0.4}] [expr {$ys + 0.4}]
            draw_via via3 [expr {$xs - 0.25}] [expr {$ys - 0.25}] [expr {$xs + 0.25}] [expr {$ys + 0.25}]
        }
    }

    foreach unit $units {
        lassign $unit owner name cx cy
        set px1 [expr {$cx + [lindex $cap_top_plate 0] + 1.0}]
        set px2 [expr {$cx + [lindex $cap_top_plate 2] - 1.0}]
        set top    [expr {$cy + $plate_half}]
        set bottom [expr {$cy - $plate_half}]
        switch $owner {
            DUMMY {
                paint_rect m4 [expr {$cx + [lindex $cap_top_plate 2] - 1.0}] [expr {$cy - 4.0}] \
                    [expr {$cx + [lindex $cap_bottom_m4 2]}] [expr {$cy + 4.0}]
            }
            C1 {
                if {$cy == $row0} {
                    paint_rect m4 $px1 $p_reach $px2 [expr {$bottom + 0.5}]
                } else {
                    paint_rect m4 $px1 [expr {$top - 0.5}] $px2 [expr {$p_top_low + 0.5}]
                }
            }
            C2 {
                if {$cy == $row1} {
                    paint_rect m4 $px1 [expr {$top - 0.5}] $px2 [expr {$q_low + 0.5}]
                } else {
                    paint_rect m4 $px1 [expr {$q_high - 0.5}] $px2 [expr {$bottom + 0.5}]
                }
            }
        }
    }
    return [dict create x_first $x_first x_last $x_last y_bottom $y0 y_top $y_last \
        q_channel [list $q_low $q_high] p_top [list $p_top_low $p_top_high] units $units]
}

# ----------------------------------------------------------------------------
# Small devices in their own guard rings
# ----------------------------------------------------------------------------
# Positions relative to the device origin, from the kit's generator: strips
# 0.145 um outside the gate, ring metal 0.6 um outside the gate, and gate
# contacts 0.16 um (nfet) or 0.205 um (pfet) outside the diffusion.
proc small_device_geometry {type w l} {
    set strip [expr {$l / 2.0 + 0.145}]
    set ring  [expr {$l / 2.0 + 0.6}]
    set pad   [expr {$w / 2.0 + ([string match *pfet* $type] ? 0.205 : 0.16)}]
    return [list $strip $ring $pad]
}

# One device terminal up to metal2 or metal3 at (x, y).
proc terminal_up {x y {top m2}} {
    set x [on_grid $x]
    set y [on_grid $y]
    draw_via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$top eq "m3"} {
        paint_rect m2 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
        draw_via via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        paint_rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}

# Places the device with its guard ring and readies its terminals: each
# strip gets a via landing, the bottom gate contact a metal1 extension.
# Returns the via points left, right, gate and the ring's metal1 x.
proc draw_small_device {type name cx cy w l} {
    place_device $type $name $cx $cy w $w l $l nf 1 guard 1 viagl 100 viagr 100
    lassign [small_device_geometry $type $w $l] strip ring pad
    set via_x [expr {max($strip, 0.285)}]
    foreach side {-1 1} {
        set x [expr {$cx + $side * $via_x}]
        paint_rect m1 [expr {$x - 0.18}] [expr {$cy - min($w / 2.0, 0.21)}] \
            [expr {$x + 0.18}] [expr {$cy + min($w / 2.0, 0.21)}]
    }
    paint_rect m1 [expr {$cx - 0.3}] [expr {$cy - $pad - 0.6}] [expr {$cx + 0.3}] [expr {$cy - $pad}]

    # the unused top contact still needs the metal1 minimum area
    paint_rect m1 [expr {$cx - 0.2}] [expr {$cy + $pad}] [expr {$cx + 0.2}] [expr {$cy + $pad + 0.3}]
    return [dict create \
        left  [list [expr {$cx - $via_x}] $cy] \
        right [list [expr {$cx + $via_x}] $cy] \
        gate  [list $cx [expr {$cy - $pad - 0.36}]] \
        ring  [list [expr {$cx - $ring - 0.115}] [expr {$cx + $ring + 0.115}]] \
        strip $strip w $w cx $cx cy $cy]
}

# Joins one strip to the ring beside it on metal1 (source to body) and
# returns a via point on the join.
proc tie_to_ring {device side} {
    set cx [dict get $device cx]
    set cy [dict get $device cy]
    set strip [dict get $device strip]
    set half [expr {min([dict get $device w] / 2.0, 0.21)}]
    if {$side eq "left"} {
        set outer [expr {[lindex [dict get $device ring] 0] - 0.115}]
        set inner [expr {$cx - $strip + 0.115}]
    } else {
        set outer [expr {[lindex [dict get $device ring] 1] + 0.115}]
        set inner [expr {$cx + $strip - 0.115}]
    }
    paint_rect m1 $inner [expr {$cy - $half}] $outer [expr {$cy + $half}]
    set ring_inner [expr {$side eq "left" ? $outer + 0.23 : $outer - 0.23}]
    return [list [expr {($cx + ($side eq "left" ? -$strip : $strip) + $ring_inner) / 2.0}] $cy]
}

set bias_unit_width  0.42
set bias_unit_length 16.0

# ----------------------------------------------------------------------------
# Filter cell: biquad and gate bias
# ----------------------------------------------------------------------------
set m1_row_x      10.0
set m1_row_y      35.2
set strings_x     12.0
set strings_y     7.0
set cap_x         20.0
set p_spine       {0.0 3.0}
set q_spine       {294.0 297.0}
set vssa_trunk    {299.0 303.0}
set rail_vssa     {-6.0 -4.0}
set rail_vdda     {-3.0 -1.0}
set r_line        {25.6 26.4}
set filter_bottom -8.0

# Gate-bias feeds (PMOS, drain on VG) and sinks (two NMOS in series from R),
# each unit in its own guard ring, with its gate down to the core channel
set feeds         {MP 93.0 VBP  MVF_1 152.0 VBPB  MVF_0 172.0 VBPB}
set sinks         {MS 113.0 VBN  MVSA 192.0 VBNB  MVSB 229.0 VBNB}
set feed_y        18.025
set sink_y        22.5
set sink_step     18.5
set switch_x      86.0

# Gate down to the lower edge of the cell, where the core channel runs
proc gate_down {device} {
    lassign [dict get $device gate] gx gy
    terminal_up $gx $gy
    paint_rect m2 [expr {$gx - 0.25}] $::filter_bottom [expr {$gx + 0.25}] $gy
    return $gx
}

# Source and guard ring joined, then down to a supply rail
proc ring_down {device rail} {
    lassign [tie_to_ring $device right] x y
    lassign $rail low high
    terminal_up $x $y
    paint_rect m2 [expr {$x - 0.25}] [expr {$low + 0.2}] [expr {$x + 0.25}] $y
    draw_via via2 [expr {$x - 0.15}] [expr {$low + 0.4}] [expr {$x + 0.15}] [expr {$high - 0.4}]
}

# Feed unit: drain up to metal3 for VG, source and ring to VDDA.  Returns
# the drain x and the gate x.
proc draw_feed {name x} {
    set feed [draw_small_device sky130_fd_pr__pfet_01v8 $name $x $::feed_y \
        $::bias_unit_width $::bias_unit_length]
    lassign [dict get $feed left] dx dy
    terminal_up $dx $dy m3
    ring_down $feed $::rail_vdda
    return [list $dx [gate_down $feed]]
}

# Sink stack R, middle node, VSSA: the upper unit's drain rises to the R
# line and the lower unit's source and ring go to VSSA.  Returns the R x
# and both gate x.
proc draw_sink {name x} {
    set upper [draw_small_device sky130_fd_pr__nfet_01v8 ${name}_1 $x $::sink_y \
        $::bias_unit_width $::bias_unit_length]
    set lower [draw_small_device sky130_fd_pr__nfet_01v8 ${name}_0 [expr {$x + $::sink_step}] $::sink_y \
        $::bias_unit_width $::bias_unit_length]
    lassign [dict get $upper left] sx sy
    terminal_up $sx $sy
    paint_rect m2 [expr {$sx - 0.25}] $sy [expr {$sx + 0.25}] [lindex $::r_line 1]
    lassign [dict get $upper right] ax ay
    lassign [dict get $lower left] bx by
    terminal_up $ax $ay
    terminal_up $bx $by
    paint_rect m2 $ax [expr {$ay - 0.2}] $bx [expr {$ay + 0.2}]
    set ring_gap [list [lindex [dict get $upper ring] 1] [lindex [dict get $lower ring] 0]]
    paint_rect m1 [expr {[lindex $ring_gap 0] - 0.2}] [expr {$::sink_y + 0.45}] \
        [expr {[lindex $ring_gap 1] + 0.2}] [expr {$::sink_y + 0.75}]
    ring_down $lower $::rail_vssa
    return [list $sx [gate_down $upper] [gate_down $lower]]
}

proc draw_filter {} {
    global m1_row_x m1_row_y strings_x strings_y cap_x p_spine q_spine vssa_trunk
    global rail_vssa rail_vdda r_line filter_bottom feeds sinks switch_x
    global drain_bar gate_bar source_bus
    set yM $m1_row_y

    set row [draw_m1_row $m1_row_x $yM]
    set triode [draw_triode_block $strings_x $strings_y]
    set caps [draw_cap_array $cap_x [expr {$yM + [lindex $drain_bar 1] + 1.4}] \
        [expr {$yM + [lindex $drain_bar 1] - 0.5}]]
    set x_right [dict get $triode x_right]
    set array_right [dict get $caps x_last]
    lassign $q_spine q1 q2
    lassign $p_spine p1 p2
    lassign $vssa_trunk v1 v2

    # P: bar to the lower channel, channels to the spine, strings to the spine
    set p_low  [expr {$yM + [lindex $drain_bar 0] - 0.2}]
    set p_high [expr {$yM + [lindex $drain_bar 1] + 0.2}]
    paint_rect m4 $p1 $p_low $array_right $p_high
    for {set x 30.0} {$x < $array_right - 10.0} {set x [expr {$x + 50.0}]} {
        via_stack m1 m4 $x [expr {$yM + [lindex $drain_bar 0]}] \
            [expr {$x + 2.0}] [expr {$yM + [lindex $drain_bar 1]}]
    }
    lassign [dict get $caps p_top] top_low top_high
    paint_rect m4 $p1 $top_low $array_right $top_high
    set p_tap [expr {$strings_y + 1.8}]
    paint_rect m4 $p1 $p_tap $p2 $top_high
    paint_rect m3 $p1 $p_tap [expr {$strings_x - 0.6}] [expr {$p_tap + 0.8}]
    draw_via via2 [expr {$strings_x - 1.25}] [expr {$p_tap + 0.1}] \
        [expr {$strings_x - 0.75}] [expr {$p_tap + 0.7}]
    draw_via via3 [expr {$p1 + 0.3}] [expr {$p_tap + 0.1}] [expr {$p2 - 0.3}] [expr {$p_tap + 0.7}]

    # Q: gate bars of both halves and the strings' bus to the spine and channel
    set q_low  [expr {$yM + [lindex $gate_bar 0]}]
    set q_high [expr {$q_low + 0.8}]
    set left_end  [lindex [dict get $row m1_left] 3]
    set right_start [lindex [dict get $row m1_right] 2]
    set right_end [lindex [dict get $row m1_right] 3]
    paint_rect m2 [expr {$left_end - 1.2}] $q_low $q2 $q_high
    foreach x [list [expr {$left_end - 0.9}] [expr {$right_start + 0.3}] [expr {$right_end - 0.9}]] {
        draw_via via1 $x [expr {$q_low + 0.1}] [expr {$x + 0.6}] [expr {$q_high - 0.1}]
    }
    via_stack m2 m4 $q1 $q_low $q2 $q_high
    lassign [dict get $caps q_channel] channel_low channel_high
    paint_rect m4 [dict get $caps x_first] $channel_low $q2 $channel_high
    paint_rect m4 $q1 $q_low $q2 $channel_high
    paint_rect m2 [expr {$x_right + 0.6}] [expr {$strings_y - 0.4}] [expr {$x_right + 1.4}] $q_high
    draw_via via1 [expr {$x_right + 0.7}] [expr {$q_low + 0.1}] [expr {$x_right + 1.3}] [expr {$q_high - 0.1}]

    # feeds onto VG, sinks from R
    set gates {}
    set yv [dict get $triode vg_y]
    set vg_end [expr {$x_right + 2.3}]
    foreach {name x net} $feeds {
        lassign [draw_feed $name $x] dx gx
        set vg_end [expr {max($vg_end, $dx + 0.3)}]
        lappend gates $net $gx
    }
    set r_end 0.0
    foreach {name x net} $sinks {
        lassign [draw_sink $name $x] sx upper lower
        set r_end [expr {max($r_end, $sx + 0.25)}]
        lappend gates $net $upper $net $lower
    }

    # VG: strings to the feed drains on metal3
    paint_rect m3 [expr {$x_right + 1.6}] [expr {$yv - 0.35}] $vg_end [expr {$yv + 0.35}]

    # R: replica gate bar down to the strings' upper dummy, and on to the sinks
    lassign $r_line r1 r2
    set replica [dict get $row replica]
    set rx [expr {[lindex $replica 2] + 3.0}]
    paint_rect m1 $rx $r1 [expr {$rx + 1.0}] [expr {$yM + [lindex $gate_bar 0]}]
    draw_via via1 [expr {$rx + 0.2}] [expr {$r1 + 0.1}] [expr {$rx + 0.8}] [expr {$r2 - 0.1}]
    paint_rect m2 [expr {$x_right + 1.6}] $r1 [expr {max($rx + 1.0, $r_end)}] $r2
    set yd [dict get $triode dummy_high]
    paint_rect m2 [expr {$x_right + 1.6}] [expr {$yd - 0.3}] [expr {$x_right + 2.3}] $r2
    draw_via via1 [expr {$x_right + 1.75}] [expr {$yd - 0.2}] [expr {$x_right + 2.15}] [expr {$yd + 0.2}]

    # foot switch of the boost strings: wsb from their bus, R up to the R
    # line, ring tied to VSSA below the source
    lassign $rail_vssa s1 s2
    lassign [dict get $triode wsb] wsb_low wsb_high
    set wy [on_grid [expr {($wsb_low + $wsb_high) / 2.0}]]
    set switch [draw_small_device sky130_fd_pr__nfet_01v8 MVW $switch_x $wy 1.0 0.15]
    lassign [dict get $switch left] dx dy
    terminal_up $dx $dy
    paint_rect m2 [expr {$x_right + 1.0}] [expr {$wy - 0.15}] $dx [expr {$wy + 0.15}]
    lassign [dict get $switch right] sx sy
    terminal_up $sx $sy
    paint_rect m2 [expr {$sx - 0.13}] $sy [expr {$sx + 0.13}] $r2
    set ring_x [lindex [dict get $switch ring] 1]
    set ty [expr {$wy - 0.75}]
    paint_rect m1 [expr {$ring_x - 0.18}] [expr {$ty - 0.2}] [expr {$ring_x + 0.18}] [expr {$ty + 0.2}]
    terminal_up $ring_x $ty
    paint_rect m2 [expr {$ring_x - 0.13}] [expr {$s1 + 0.2}] [expr {$ring_x + 0.13}] $ty
    draw_via via2 [expr {$ring_x - 0.15}] [expr {$s1 + 0.4}] [expr {$ring_x + 0.15}] [expr {$s2 - 0.4}]
    lappend gates FAST [gate_down $switch]

    # supplies: rails on metal3 along the bottom, VSSA trunk on the right
    lassign $rail_vssa s1 s2
    lassign $rail_vdda d1 d2
    paint_rect m3 $p1 $s1 $v2 $s2
    paint_rect m3 $p1 $d1 $q2 $d2
    paint_rect m3 $v1 $s1 $v2 [dict get $caps y_top]
    paint_rect m3 $array_right [dict get $caps y_bottom] $v2 [dict get $caps y_top]
    paint_rect m2 [expr {[lindex [dict get $row row] 1] + 1.0}] [expr {$yM + [lindex $source_bus 0]}] \
        $v2 [expr {$yM + [lindex $source_bus 1]}]
    draw_via via2 [expr {$v1 + 0.2}] [expr {$yM + [lindex $source_bus 0] + 0.2}] \
        [expr {$v2 - 0.2}] [expr {$yM + [lindex $source_bus 1] - 0.2}]

    # deep n-well ring on the left down to VDDA
    set well [dict get $triode well]
    set wx [expr {[lindex $well 0] - 0.03}]
    paint_rect m1 [expr {$wx - 0.2}] [expr {$d1 + 0.2}] [expr {$wx + 0.2}] \
        [expr {max([lindex $well 1] + 0.7, $d2 - 0.2)}]
    draw_via via1 [expr {$wx - 0.13}] [expr {$d1 + 0.4}] [expr {$wx + 0.13}] [expr {$d2 - 0.4}]
    paint_rect m2 [expr {$wx - 0.3}] [expr {$d1 + 0.2}] [expr {$wx + 0.3}] [expr {$d2 - 0.2}]
    draw_via via2 [expr {$wx - 0.15}] [expr {$d1 + 0.4}] [expr {$wx + 0.15}] [expr {$d2 - 0.4}]

    # labels, a gate of each bias net at the bottom edge
    port_label IN   m4 $p1 [expr {$p_tap + 2.0}] $p2 [expr {$p_tap + 4.0}]
    port_label Q    m4 $q1 [expr {$yM}] $q2 [expr {$yM + 2.0}]
    port_label VG   m3 [expr {$x_right + 4.0}] [expr {$yv - 0.35}] [expr {$x_right + 5.0}] [expr {$yv + 0.35}]
    port_label R    m2 [expr {$x_right + 4.0}] $r1 [expr {$x_right + 5.0}] $r2
    port_label VDDA m3 $p1 $d1 [expr {$p1 + 2.0}] $d2
    port_label VSSA m3 $p1 $s1 [expr {$p1 + 2.0}] $s2
    set labelled {}
    foreach {net x} $gates {
        if {$net in $labelled} continue
        lappend labelled $net
        port_label $net m2 [expr {$x - 0.25}] $filter_bottom [expr {$x + 0.25}] [expr {$filter_bottom + 0.5}]
    }
    return [dict create gates $gates]
}

# ----------------------------------------------------------------------------
# Power-down switches
# ----------------------------------------------------------------------------
# One row, inverter first: MIP, MIN, MCQ, MPRE, MCP.  Strips going up end
# on metal3 lines above the row, gates and supplies go down to metal3 lines
# below it.  P and Q leave on the right, everything else on the left.
set pdsw_devices {
    MIP  sky130_fd_pr__pfet_01v8 1.0 0.5  0.0  VDDA PDB PD
    MIN  sky130_fd_pr__nfet_01v8 0.5 0.5  4.5  PDB  VSSA PD
    MCQ  sky130_fd_pr__nfet_01v8 1.0 0.15 9.0  VSSA Q    PD
    MPRE sky130_fd_pr__nfet_01v8 2.0 0.15 13.0 Q    P    PRE
    MCP  sky130_fd_pr__nfet_01v8 1.0 0.15 17.0 P    VSSA PD
}
set pdsw_lines {
    PDB 2.5 0.25  Q 2.5 0.25  P 4.0 0.25
    PD -3.0 0.25  PRE -4.5 0.25  VSSA -6.0 0.5  VDDA -7.5 0.5
}
set pdsw_span {-3.0 21.0}

proc draw_pdsw {} {
    global pdsw_devices pdsw_lines pdsw_span
    set line_y [dict create]
    foreach {net y half} $pdsw_lines {dict set line_y $net $y}
    set ends [dict create]

    foreach {name type w l x left right gate} $pdsw_devices {
        set device [draw_small_device $type $name $x 0.0 $w $l]
        foreach side {left right} net [list $left $right] {
            if {$net in {VDDA VSSA}} {
                set point [tie_to_ring $device $side]
            } else {
                set point [dict get $device $side]
            }
            lappend ends $net $point
        }
        lappend ends $gate [dict get $device gate]
        if {$name eq "MPRE"} {
            # body tap beside the P strip, below the strip's via
            set ring_x [lindex [dict get $device ring] 1]
            paint_rect m1 [expr {$ring_x - 0.18}] -1.6 [expr {$ring_x + 0.18}] -1.2
            lappend ends VSSA [list $ring_x -1.4]
        }
    }

    # every terminal to its line on metal2, via2 at the line
    foreach {net point} $ends {
        lassign $point x y
        set x [on_grid $x]
        set target [dict get $line_y $net]
        terminal_up $x $y
        paint_rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $target
        draw_via via2 [expr {$x - 0.14}] [expr {$target - 0.14}] [expr {$x + 0.14}] [expr {$target + 0.14}]
        dict lappend extent $net $x
    }

    # lines: P and Q to the right edge, the others to the left edge
    lassign $pdsw_span west east
    foreach {net y half} $pdsw_lines {
        set xs [dict get $extent $net]
        if {$net in {P Q}} {
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
            set x2 $east
        } else {
            set x1 $west
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        }
        paint_rect m3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        if {$net in {P Q}} {
            port_label $net m3 [expr {$east - 0.5}] [expr {$y - $half}] $east [expr {$y + $half}]
        } else {
            port_label $net m3 $west [expr {$y - $half}] [expr {$west + 0.5}] [expr {$y + $half}]
        }
    }
}

# ----------------------------------------------------------------------------
# Trim DAC
# ----------------------------------------------------------------------------
# Each leg is a whole number of Iu groups of three PMOS units (F 2, A 1,
# B 2, C 4, D 8), one group to a row.  The rows are ordered about the
# middle one, which holds A, so every leg's centroid lies on the array's
# centre.  The copy legs into R use one stack of three series units per
# Iu, one stack to a row, in a second array with the same row order.
set trim_rows    {F D C D B D C D A D C D B D C D F}
set trim_gates   {F VDDA A TRIM0 B TRIM1 C TRIM2 D TRIM3}
set trim_trunks  {VDDA VBP VSSA VBPC TRIM0 TRIM1 TRIM2 TRIM3}

# N-tap strips on both sides of the middle row keep every unit within the
# 15 um of a tap that latch-up rule LU.3 allows, and keep the rows
# symmetric about the middle.
set trim_taps    {7 8}
set unit_w       0.42
set unit_l       16.0
set row_spacing  1.0

proc draw_trim {} {
    global trim_rows trim_gates trim_trunks trim_taps unit_w unit_l row_spacing
    set pfet sky130_fd_pr__pfet_01v8
    set nfet sky130_fd_pr__nfet_01v8
    set legs [dict keys $trim_gates]
    set x0 [expr {[llength $trim_trunks] * 0.6 + 1.4}]

    # main units turn alternately, so that neighbours face each other across
    # a gap of one net
    set count [dict create]
    set main {}
    foreach leg $trim_rows {
        set drain [string tolower $leg]1
        set row {}
        foreach {left right} [list VDDA $drain $drain VDDA VDDA $drain] {
            lappend row [list M${leg}_[dict incr count $leg] $left $right VBP]
        }
        lappend main $row
    }

    # copy stacks: VDDA to rx1, rx1 to rx2, rx2 to rx3
    set copies {}
    foreach leg $trim_rows {
        set net r[string tolower $leg]
        set stack [dict incr count R$leg]
        lappend copies [list \
            [list MR${leg}1_$stack VDDA ${net}1 VBP] \
            [list MR${leg}2_$stack ${net}1 ${net}2 VBP] \
            [list MR${leg}3_$stack ${net}2 ${net}3 VBP]]
    }

    # cascodes, one per Iu, in the same order as the rows
    set cascodes [list {- 1 0.25}]
    foreach leg $trim_rows {
        set net [string tolower $leg]
        lappend cascodes [list M${leg}C_[dict incr count C$leg] 1 0.25 ${net}1 ${net}2 VBPC {d u u}]
    }
    lappend cascodes {- 1 0.25}

    # switches and keepers of the main and copy legs
    set switches {}
    set keepers {}
    set copy_switches {}
    set copy_keepers {}
    foreach leg $legs {
        set net [string tolower $leg]
        set gate [dict get $trim_gates $leg]
        lappend switches [list M${leg}S 1 0.5 ${net}2 P $gate {d u u}]
        lappend copy_switches [list MR${leg}S 1 0.5 R r${net}3 $gate {d u d}]
        if {$leg ne "F"} {
            lappend keepers [list M${leg}K 0.42 0.5 ${net}2 VDDA $gate {d u u}]
            lappend copy_keepers [list MR${leg}K 0.42 0.5 VDDA r${net}3 $gate {d u d}]
        }
    }

    # from the bottom up: main array, cascodes, switches, copy switches,
    # copy array, with a channel between each two
    set y 0.0
    set main_height [unit_grid_height $pfet $unit_w [llength $main] $trim_taps]
    set ch1 [channel [concat VBP VDDA [lmap leg $legs {string tolower ${leg}1}]] \
        [expr {$y + $main_height + $row_spacing}]]
    set y [expr {[channel_top $ch1] + $row_spacing}]
    set cascode_y $y
    set y [expr {$y + [short_row_height $pfet $cascodes] + $row_spacing}]
    set ch2 [channel [concat VBPC [lmap leg $legs {string tolower ${leg}2}]] $y]
    set y [expr {[channel_top $ch2] + $row_spacing}]
    set switch_y $y
    set y [expr {$y + [short_row_height $nfet $switches] + $row_spacing}]
    set ch3 [channel {VDDA TRIM0 TRIM1 TRIM2 TRIM3 P VSSA R} $y]
    set y [expr {[channel_top $ch3] + $row_spacing}]
    set copy_switch_y $y
    set y [expr {$y + [short_row_height $nfet $copy_switches] + $row_spacing}]
    set ch4 [channel [concat [lmap leg $legs {string tolower r${leg}3}] VBP VDDA] $y]
    set copy_y [expr {[channel_top $ch4] + $row_spacing}]

    set grid [unit_grid $pfet $unit_w $unit_l $x0 0.0 $main VDDA $ch1 above m $trim_taps]
    lassign [dict get $grid ring] - - x_right
    set copy [unit_grid $pfet $unit_w $unit_l $x0 $copy_y $copies VDDA $ch4 below c $trim_taps]
    set x_right [expr {max($x_right, [lindex [dict get $copy ring] 2])}]

    # short rows: cascodes in the middle, switches and keepers at the right
    set width [short_row_width $pfet $cascodes]
    short_row $pfet [on_grid [expr {($x0 + $x_right - $width) / 2.0}]] $cascode_y \
        $cascodes VDDA $ch2 $ch1 casc
    set switch_x [expr {$x_right - [short_row_width $nfet $switches]}]
    set keeper_x [expr {$switch_x - 2.0 - [short_row_width $pfet $keepers]}]
    short_row $nfet $switch_x $switch_y $switches VSSA $ch3 $ch2 sw
    short_row $pfet $keeper_x $switch_y $keepers VDDA $ch3 $ch2 kp
    short_row $nfet $switch_x $copy_switch_y $copy_switches VSSA $ch4 $ch3 csw
    short_row $pfet $keeper_x $copy_switch_y $copy_keepers VDDA $ch4 $ch3 ckp

    # P and R leave on the right, the rest on trunks at the left
    foreach net {P R} {land $net [dict get $ch3 $net] [expr {$x_right + 1.0}]}
    set trunks [join_lines $trim_trunks 0.5]
    finish_lines

    set pins $trunks
    foreach net {P R} {
        set y [dict get $ch3 $net]
        dict set pins $net [list [expr {$x_right + 1.0}] $y $y]
    }
    dict for {net pin} $pins {
        lassign $pin x low high
        if {$net in {P R}} {
            port_label $net m3 [expr {$x - 0.5}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$low + 0.2}]
        } else {
            port_label $net m2 [expr {$x - 0.15}] $low [expr {$x + 0.15}] [expr {$low + 0.5}]
        }
    }
    return $pins
}

# Width of a short row's ring, as short_row places it
proc short_row_width {type devices} {
    set x $::ring_margin
    foreach device $devices {
        lassign $device name w l
        set g [mos_geometry $type $w $l]
        set via_x [expr {max([dict get $g contact], 0.46)}]
        set extent [expr {max($via_x + 0.18, [dict get $g diff_edge])}]
        set x [expr {$x + 2 * $extent + $::short_gap}]
    }
    return [on_grid [expr {$x - $::short_gap + $::ring_margin}]]
}

# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------
# NMOS mirror: every output is a stack of a top and a bottom unit, placed
# point-symmetric about the array's centre in the two middle columns, with
# the input MN1 in the middle row; the boost stacks fill two columns on
# each side the same way.  Each entry: top unit, its drain, the middle
# node, bottom unit.
set mirror_pairs {
    MN2T_1 vbpd n2 MN2B_1
    MN3T   VBCT n3 MN3B
    MN2T_2 vbpd n2 MN2B_2
    MN1T   IREF n1 MN1B
    MN2T_3 vbpd n2 MN2B_3
    MN4T   VBP  n4 MN4B
    MN5T   VBPC n5 MN5B
}
set bias_trunks {VBPT VDDA vbpd VBCT VBP VBPC IREF VSSA - VBNB - PD VBPB PDB FAST}

# Gate-line low-pass: 20 units in series, four to a row in five rows,
# with their bodies on vbpd in an isolated p-well
set lowpass_columns 4
set lowpass_rows    5
set lowpass_pitch   0.97

proc draw_bias {} {
    global mirror_pairs bias_trunks unit_w unit_l row_spacing
    set pfet sky130_fd_pr__pfet_01v8
    set nfet sky130_fd_pr__nfet_01v8
    set x0 1.0

    # NMOS mirror rows, from the bottom up; the middle row's boost slots
    # are dummies.  The inner boost unit is turned round, so that both nbs
    # terminals share one track and none runs beside a vbpd track.
    set rows {}
    set pairs [lmap {top drain mid bottom} $mirror_pairs {list $top $drain $mid $bottom}]
    set boost 0
    for {set r 0} {$r < 7} {incr r} {
        lassign [lindex $pairs $r] top drain mid -
        lassign [lindex $pairs [expr {6 - $r}]] - - other bottom
        if {$r == 3} {
            set boost_top {- -}
            set boost_bottom {- -}
        } else {
            set outer [expr {$boost + 6}]
            set boost_top [list [list MNBT_$outer vbpd nbs VBNB] [list MNBT_$boost nbs vbpd VBNB]]
            set boost_bottom [list [list MNBB_$boost nbs VSSA VBNB] [list MNBB_$outer nbs VSSA VBNB]]
            incr boost
        }
        lappend rows [concat $boost_top [list [list $top $drain $mid IREF] \
            [list $bottom $other VSSA IREF]] $boost_bottom]
    }

    # PMOS diode units: two boost columns on each side of the input, and
    # the VBCT diode stack
    set diodes {}
    for {set r 0} {$r < 3} {incr r} {
        set stack [lindex {{MDP1 dp1 VDDA VBCT} {MDP0 dp1 VBCT VBCT} -} $r]
        lappend diodes [list \
            [list MPB_[expr {$r + 6}] VDDA p2 VBPB] [list MPB_$r VDDA p2 VBPB] \
            [list MP2_$r p2 VDDA vbpd] \
            [list MPB_[expr {$r + 3}] VDDA p2 VBPB] [list MPB_[expr {$r + 9}] VDDA p2 VBPB] $stack]
    }

    set switches_n {
        {MSW  0.42 0.15 vbpd  VBPT  FAST  {d u u}}
        {MZN  1    0.5  IREF  VSSA  PD    {d d u}}
        {MSN  0.42 0.15 IREF  VBNB  FAST  {d d u}}
        {MZB  0.42 0.5  VBNB  VSSA  FASTB {d d u}}
        {MIN  0.42 0.5  FASTB VSSA  FAST  {u d u}}
        {MSP  0.42 0.15 vbpd  VBPB  FAST  {d u u}}
        {MKD  0.42 0.5  kick1 kick2 PDB   {u u u}}
        {MKN  0.42 0.5  kick2 IREF  vbpd  {u d d}}
    }
    set switches_p {
        {MSWP 0.42 0.15 vbpd VBPT  FASTB {u u d}}
        {MIP  0.42 0.5  VDDA FASTB FAST  {u d d}}
        {MZPB 0.42 0.5  VDDA VBPB  FAST  {u d d}}
        {MKP  0.42 1    VDDA kick1 FASTB {u d d}}
        {MZT  1    0.5  VDDA VBPT  PDB   {u u u}}
        {MZD  1    0.5  VDDA vbpd  PDB   {u u u}}
        {MZC  1    0.5  VDDA VBCT  PDB   {u u u}}
        {MZP  1    0.5  VDDA VBP   PDB   {u u u}}
        {MZPC 1    0.5  VDDA VBPC  PDB   {u u u}}
        {MPC2 1    0.25 p2   vbpd  VBCT  {u u u}}
        {MPC4 0.5  1    p4   VBP   VBPC  {u u u}}
        {MP4  0.42 4    VDDA p4    VBP   {u u u}}
        {MDQ3 0.42 4    VDDA dq1   VBPC  {u u u}}
        {MDQ2 0.42 4    dq1  dq2   VBPC  {u u u}}
        {MDQ1 0.42 4    dq2  dq3   VBPC  {u u u}}
        {MDQ0 0.42 4    dq3  VBPC  VBPC  {u u u}}
    }

    # from the bottom up: mirror, NMOS switches, PMOS switches and
    # followers' bias, PMOS diodes, low-pass string, filter capacitor.  The
    # lines that swing when FAST falls keep a shield or a free place between
    # them and IREF, VBPT, vbpd and each other.
    set y 0.0
    set c1 [channel {VSSA nbs VDDA/1 vbpd VBCT VBP VBPC VSSA/1 IREF VSSA/2 - VBNB} \
        [expr {$y + [unit_grid_height $nfet $unit_w [llength $rows]] + $row_spacing}]]
    set y [expr {[channel_top $c1] + $row_spacing}]
    set switch_n_y $y
    set y [expr {$y + [short_row_height $nfet $switches_n] + $row_spacing}]
    set c2 [channel {VDDA/2 VBPT VDDA/1 PD PDB kick2 kick1 VBPB FAST FASTB} $y]
    set y [expr {[channel_top $c2] + $row_spacing}]
    set switch_p_y $y
    set y [expr {$y + [short_row_height $pfet $switches_p] + $row_spacing}]
    set c3 [channel {PDB VDDA/1 VBP VBPC p4 dq1 dq2 dq3 VDDA VBPT vbpd VBCT VDDA/2 p2 VBPB} $y]
    set diode_y [expr {[channel_top $c3] + $row_spacing}]
    set y [expr {$diode_y + [unit_grid_height $pfet $unit_w [llength $diodes]] + $row_spacing}]
    set c4 [channel {vbpd VDDA VBPT} $y]

    set mirror [unit_grid $nfet $unit_w $unit_l $x0 0.0 $rows VSSA $c1 above n]
    set diode [unit_grid $pfet $unit_w $unit_l $x0 $diode_y $diodes VDDA $c3 below p]
    set x_right [expr {max([lindex [dict get $mirror ring] 2], [lindex [dict get $diode ring] 2])}]
    short_row $nfet $x0 $switch_n_y $switches_n VSSA $c2 $c1 nsw
    short_row $pfet $x0 $switch_p_y $switches_p VDDA $c3 $c2 psw

    # isolated p-well clear of the diode array's n-well (4.5 um to deep n-well)
    set lowpass [draw_lowpass [expr {$x0 + 5.0}] [expr {[channel_top $c4] + 3.6}] $c4]
    set x_right [expr {max($x_right, [lindex [dict get $lowpass box] 2])}]
    draw_filter_cap $x0 [expr {[lindex [dict get $lowpass box] 3] + 2.0}]

    foreach lines [list $c1 $c2 $c3] {shield_lines $lines}
    set trunks [join_lines $bias_trunks [expr {$x_right + 1.0}]]
    finish_lines

    dict for {net trunk} $trunks {
        if {$net eq "vbpd"} continue
        lassign $trunk x low high
        port_label $net m2 [expr {$x - 0.15}] $low [expr {$x + 0.15}] [expr {$low + 0.5}]
    }
    return $trunks
}

# Serpentine of the low-pass units with a dummy row above and below.  The
# active rows share their gate contacts (VDDA); each dummy row has its own,
# so that its gates, drains and sources all go to the body ring and LVS
# drops it as a shorted dummy.  Returns the outline and leaves its three
# nets on the channel below.
proc draw_lowpass {x_left y0 lines} {
    global lowpass_columns lowpass_rows lowpass_pitch unit_w unit_l
    set pitch [expr {$unit_l + 0.29}]
    set dummy_pitch [expr {$lowpass_pitch + 0.6}]
    set x_right [expr {$x_left + $lowpass_columns * $pitch}]
    set yb [expr {$y0 + 2.5 + 1.5 + 0.6}]
    set ys [list $yb]
    for {set r 1} {$r <= $lowpass_rows} {incr r} {
        lappend ys [expr {$yb + $dummy_pitch + ($r - 1) * $lowpass_pitch}]
    }
    lappend ys [expr {[lindex $ys end] + $dummy_pitch}]
    set rows [llength $ys]
    set ring [list [expr {$x_left - 1.6}] [expr {$yb - 0.6 - 0.9}] \
                   [expr {$x_right + 2.0}] [expr {[lindex $ys end] + 0.6 + 0.9}]]
    lassign $ring r1 s1 r2 s2

    # units, numbered from vbpd (MR_19) down to VBPT (MR_0) as in the schematic
    for {set r 0} {$r < $rows} {incr r} {
        set y [lindex $ys $r]
        for {set i 0} {$i < $lowpass_columns} {incr i} {
            set cx [expr {$x_left + ($i + 0.5) * $pitch}]
            if {$r == 0 || $r == $rows - 1} {
                set name MR_dummy_${r}_$i
            } else {
                # odd rows run left to right, even rows right to left
                set position [expr {$r % 2 ? $i : $lowpass_columns - 1 - $i}]
                set name MR_[expr {19 - (($r - 1) * $lowpass_columns + $position)}]
            }
            lowpass_unit $name $cx $y
        }
    }

    # active gate bars joined on metal2 to VDDA
    set gate_x [expr {$x_left + 1.5 * $pitch}]
    set bars [list [expr {[lindex $ys 1] - 0.485}]]
    for {set r 1} {$r <= $lowpass_rows} {incr r} {lappend bars [expr {[lindex $ys $r] + 0.485}]}
    foreach yg $bars {
        paint_rect m1 [expr {$x_left + 0.165}] [expr {$yg - 0.115}] \
            [expr {$x_right - 0.165}] [expr {$yg + 0.115}]
        via1_at $gate_x $yg
    }
    paint_rect m2 [expr {$gate_x - 0.15}] [lindex $bars 0] [expr {$gate_x + 0.15}] [lindex $bars end]
    drop_to_line VDDA $gate_x [lindex $bars 0] $lines

    # dummy rows: contacts and both gate bars out to the body ring
    foreach r [list 0 [expr {$rows - 1}]] {
        set y [lindex $ys $r]
        paint_rect m1 $r1 [expr {$y - 0.21}] $r2 [expr {$y + 0.21}]
        foreach yg [list [expr {$y - 0.485}] [expr {$y + 0.485}]] {
            paint_rect m1 $r1 [expr {$yg - 0.115}] $r2 [expr {$yg + 0.115}]
        }
    }

    # row ends: vbpd onto the ring, turns, VBPT out on the right
    set y1 [lindex $ys 1]
    paint_rect m1 $r1 [expr {$y1 - 0.2}] [expr {$x_left + 0.115}] [expr {$y1 + 0.2}]
    for {set r 1} {$r < $lowpass_rows} {incr r} {
        set ya [lindex $ys $r]
        set yc [lindex $ys [expr {$r + 1}]]
        if {$r % 2} {
            set xa [expr {$x_right - 0.115}]
            set xb [expr {$x_right + 0.8}]
            set xj [expr {$xb - 0.3}]
        } else {
            set xa [expr {$x_left - 0.8}]
            set xb [expr {$x_left + 0.115}]
            set xj $xa
        }
        paint_rect m1 $xa [expr {$ya - 0.2}] $xb [expr {$ya + 0.2}]
        paint_rect m1 $xa [expr {$yc - 0.2}] $xb [expr {$yc + 0.2}]
        paint_rect m1 $xj [expr {$ya - 0.2}] [expr {$xj + 0.3}] [expr {$yc + 0.2}]
    }
    set ylast [lindex $ys $lowpass_rows]
    set xv [expr {$x_right + 1.3}]
    paint_rect m1 [expr {$x_right - 0.115}] [expr {$ylast - 0.2}] [expr {$xv + 0.18}] [expr {$ylast + 0.2}]
    via1_at $xv $ylast
    drop_to_line VBPT $xv $ylast $lines

    # body ring on vbpd inside the deep n-well, whose ring goes to VDDA
    ptap_ring {*}$ring
    via1_at $r1 [expr {$s1 + 1.0}]
    drop_to_line vbpd $r1 [expr {$s1 + 1.0}] $lines
    set well [list [expr {$r1 - 2.5}] [expr {$s1 - 2.5}] [expr {$r2 + 2.5}] [expr {$s2 + 2.5}]]
    deep_nwell {*}$well
    set wx [expr {[lindex $well 0] - 0.03}]
    via1_at $wx [expr {[lindex $well 1] + 1.0}]
    drop_to_line VDDA $wx [expr {[lindex $well 1] + 1.0}] $lines
    return [dict create box [list [expr {[lindex $well 0] - 1.9}] [expr {[lindex $well 1] - 1.9}] \
        [expr {[lindex $well 2] + 1.9}] [expr {[lindex $well 3] + 1.9}]]]
}

# Low-pass unit with gate contacts at both ends, so that neighbouring rows
# share them
proc lowpass_unit {name cx yd} {
    global lowpass_cell unit_w unit_l
    if {[info exists lowpass_cell]} {
        copy_device $lowpass_cell $name $cx $yd
    } else {
        place_device sky130_fd_pr__nfet_01v8 $name $cx $yd w $unit_w l $unit_l nf 1 guard 0
        set lowpass_cell [device_cell $name]
    }
}

# CF: four units in a row, top plates (VBPT) joined by a metal4 bar above
# them, bottom plates on one metal3 plane (VDDA)
proc draw_filter_cap {x0 y0} {
    global cap_top_plate cap_bottom_m3
    set half_m3 [lindex $cap_bottom_m3 3]
    set cy [expr {$y0 + $half_m3}]
    set cx0 [expr {$x0 + 1.5 - [lindex $cap_bottom_m3 0]}]
    set units [unit_array sky130_fd_pr__cap_mim_m3_1 {w 25.0 l 25.0} {CF CF CF CF} \
        $cx0 $::cap_pitch_x 4 [list $cy] cf]
    set x_last [expr {$cx0 + 3 * $::cap_pitch_x + [lindex $cap_bottom_m3 2]}]
    paint_rect m3 $x0 $y0 [expr {$x_last + 1.5}] [expr {$y0 + 2 * $half_m3}]

    set plate_top [expr {$cy + [lindex $cap_top_plate 3]}]
    set bar [list [expr {$cy + 13.3}] [expr {$cy + 14.3}]]
    foreach unit $units {
        lassign $unit owner name cx
        paint_rect m4 [expr {$cx + [lindex $cap_top_plate 0] + 1.0}] [expr {$plate_top - 0.5}] \
            [expr {$cx + [lindex $cap_top_plate 2] - 1.0}] [lindex $bar 1]
    }
    set bar_end [expr {$x_last + 2.5}]
    paint_rect m4 [expr {$cx0 + [lindex $cap_top_plate 0] + 1.0}] [lindex $bar 0] \
        [expr {$bar_end + 0.3}] [lindex $bar 1]
    set yb [expr {([lindex $bar 0] + [lindex $bar 1]) / 2.0}]
    via3_at $bar_end $yb
    land VBPT $yb $bar_end
    land VDDA $cy [expr {$x_last + 1.3}]
    return [dict create box [list $x0 $y0 [expr {$x_last + 1.5}] [lindex $bar 1]]]
}

# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------
# Floorplan, x1 y1 x2 y2 in the core's microns.  The bias sits at the left
# and the trim DAC beside the P spine, so that I1 reaches P over a few
# microns; the power-down switches sit under the trim.  The core channel
# and the supply rails run below them.  Each block is drawn by
# draw_<block> into its own cell, whose outline is then placed on the
# lower-left corner of its region.
set floorplan {
    bias   {0.0    26.0 159.0 144.0}
    trim   {160.0  40.0 260.0 150.0}
    pdsw   {236.0  26.5 260.0  39.5}
    filter {262.0   2.0 565.0 170.0}
}
set core_cells {
    bias   pertif_bias
    trim   pertif_trim
    pdsw   pertif_pdsw
    filter pertif_filter
}
set core_rails     {VSSA {4.0 6.0} VDDA {7.0 9.0}}

# Core channel from the bottom up.  The boost lines (FAST, VBNB, VBPB) swing
# by a volt at the end of the boost, so each is parted from IREF and VBPT by
# a shield.  VBNB also has a free place on either side: while FAST is high
# it is joined to IREF, and its capacitance slows the bias at the slow corner.
set core_nets      {VBPT VDDA/1 FAST VSSA/1 IREF VSSA/2 - VBNB - VSSA/3 VBPB VDDA/2 PD PRE PDB
                    TRIM0 TRIM1 TRIM2 TRIM3 VBCT VBP VBPC}
set core_channel_y 10.0
set core_ports     {IREF PD PRE FAST TRIM0 TRIM1 TRIM2 TRIM3 VBP VBPC}
set trim_to_core   {VBP VBPT VBPC VBCT}
set filter_to_core {VBP VBPT VBN IREF}
set r_landing_y    14.0
set shield_tie_x   2.0

proc place_cell {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

proc cell_bounds {name} {
    select cell $name
    set bounds [lmap value [box values] {expr {$value * 0.005}}]
    select clear
    return $bounds
}

# Places the block's cell so that its outline starts at its region's
# lower-left corner, and returns the cell's origin.
proc place_block {block cell} {
    place_cell $cell x$block 0 0
    lassign [cell_bounds x$block] u1 v1
    select cell x$block
    delete
    select clear
    lassign [dict get $::floorplan $block] x1 y1
    set origin [list [on_grid [expr {$x1 - $u1}]] [on_grid [expr {$y1 - $v1}]]]
    place_cell $cell x$block {*}$origin
    return $origin
}

# Every placed block must stay inside its region, and no two regions may
# overlap, so that a block redrawn later cannot run into its neighbours.
proc check_floorplan {} {
    set names [dict keys $::floorplan]
    foreach first $names {
        lassign [dict get $::floorplan $first] a1 b1 a2 b2
        foreach second [lrange $names [expr {[lsearch $names $first] + 1}] end] {
            lassign [dict get $::floorplan $second] c1 d1 c2 d2
            if {$a1 < $c2 && $c1 < $a2 && $b1 < $d2 && $d1 < $b2} {
                error "floorplan regions $first and $second overlap"
            }
        }
    }
    foreach {block cell} $::core_cells {
        lassign [cell_bounds x$block] u1 v1 u2 v2
        lassign [dict get $::floorplan $block] x1 y1 x2 y2
        if {$u1 < $x1 - 0.5 || $v1 < $y1 - 0.5 || $u2 > $x2 + 0.5 || $v2 > $y2 + 0.5} {
            error "block $block at {$u1 $v1 $u2 $v2} leaves its region {$x1 $y1 $x2 $y2}"
        }
    }
}

proc draw_core {} {
    global core_cells core_rails core_nets core_channel_y core_ports trim_to_core block_pins
    global p_spine q_spine m1_row_x m1_row_y gate_bar pdsw_lines pdsw_span
    global filter_to_core strings_x strings_y r_landing_y shield_tie_x string_devices string_pitch
    foreach {block cell} $core_cells {
        dict set origins $block [place_block $block $cell]
    }
    lassign [dict get $origins filter] fx fy
    lassign [dict get $origins pdsw] sx sy
    set lines [channel $core_nets $core_channel_y]
    set rails [dict create]
    foreach {net span} $core_rails {
        lassign $span r1 r2
        dict set rails $net [expr {($r1 + $r2) / 2.0}]
        paint_rect m3 0.0 $r1 $fx $r2
        port_label $net m3 0.0 $r1 1.0 $r2
    }

    # bias and trim trunks down to the core channel and the rails
    foreach block {bias trim} {
        lassign [dict get $origins $block] ox oy
        dict for {pin trunk} [dict get $block_pins $block] {
            if {$pin in {vbpd P R}} continue
            lassign $trunk x low
            set net $pin
            if {$block eq "trim" && [dict exists $trim_to_core $pin]} {
                set net [dict get $trim_to_core $pin]
            }
            set target [expr {[dict exists $rails $net] ? $rails : $lines}]
            drop_to_line $net [expr {$ox + $x}] [expr {$oy + $low}] $target
        }
    }

    # power-down switches: control lines carried on west of the cell, where
    # they drop to the core channel; P and Q leave to the east
    lassign $pdsw_span west east
    set x [expr {$sx + $west - 0.3}]
    foreach net {PD PRE PDB VSSA VDDA} {
        set y [expr {$sy + [lindex $pdsw_lines [expr {[lsearch $pdsw_lines $net] + 1}]]}]
        paint_rect m3 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$sx + $west + 0.5}] [expr {$y + 0.25}]
        via2_at $x $y
        drop_to_line $net $x $y [expr {[dict exists $rails $net] ? $rails : $lines}]
        set x [expr {$x - 0.6}]
    }
    set pdsw_east [expr {$sx + $east}]
    set spine_x1 [expr {$fx + [lindex $p_spine 0]}]
    set spine_x2 [expr {$fx + [lindex $p_spine 1]}]
    set py [expr {$sy + 4.0}]
    paint_rect m3 $pdsw_east [expr {$py - 0.25}] $spine_x2 [expr {$py + 0.25}]
    draw_via via3 [expr {$spine_x1 + 0.3}] [expr {$py - 0.2}] [expr {$spine_x2 - 0.3}] [expr {$py + 0.2}]

    # Q from the switches to the left end of M1's gate bar
    set qy [expr {$sy + 2.5}]
    set qx [expr {$fx + $m1_row_x + 11.0}]
    set bar_low [expr {$fy + $m1_row_y + [lindex $gate_bar 0]}]
    set bar_high [expr {$fy + $m1_row_y + [lindex $gate_bar 1]}]
    paint_rect m3 $pdsw_east [expr {$qy - 0.25}] [expr {$qx + 1.0}] [expr {$qy + 0.25}]
    paint_rect m3 $qx [expr {$qy - 0.25}] [expr {$qx + 1.0}] [expr {$bar_high - 0.1}]
    via_stack m1 m3 $qx [expr {$bar_low + 0.05}] [expr {$qx + 1.0}] [expr {$bar_high - 0.1}]

    # I1 from the trim DAC straight into the P spine
    lassign [dict get $origins trim] tx ty
    lassign [dict get $block_pins trim P] px py
    set px [expr {$tx + $px}]
    set py [expr {$ty + $py}]
    paint_rect m3 [expr {$px - 0.5}] [expr {$py - 0.2}] $spine_x2 [expr {$py + 0.2}]
    draw_via via3 [expr {$spine_x1 + 0.3}] [expr {$py - 0.2}] [expr {$spine_x2 - 0.3}] [expr {$py + 0.2}]

    # I1/9 into R: down beside the trim DAC and into the body ring of the
    # triode strings, which is on R
    lassign [dict get $block_pins trim R] rx ry
    set rx [expr {$tx + $rx}]
    set ry [expr {$ty + $ry}]
    set xr [expr {$rx + 0.8}]
    set yr [expr {$fy + $r_landing_y}]
    set ring_x [expr {$fx + $strings_x - 2.6}]
    paint_rect m3 [expr {$rx - 0.5}] [expr {$ry - 0.2}] [expr {$xr + 0.2}] [expr {$ry + 0.2}]
    via2_at $xr $ry
    paint_rect m2 [expr {$xr - 0.15}] [expr {$yr - 0.15}] [expr {$xr + 0.15}] [expr {$ry + 0.19}]
    paint_rect m2 [expr {$xr - 0.15}] [expr {$yr - 0.15}] [expr {$ring_x + 0.15}] [expr {$yr + 0.15}]
    via1_at $ring_x $yr

    # gate-bias feed, sink and switch gates onto the core channel
    foreach {pin x} [dict get $block_pins filter gates] {
        set net [expr {[dict exists $filter_to_core $pin] ? [dict get $filter_to_core $pin] : $pin}]
        via2_at [expr {$fx + $x}] [dict get $lines $net]
        land $net [dict get $lines $net] [expr {$fx + $x}]
    }

    # ports: control and bias lines at the west edge
    foreach net $core_ports {
        land $net [dict get $lines $net] 0.5
        set y [dict get $lines $net]
        port_label $net m3 0.3 [expr {$y - 0.2}] 1.3 [expr {$y + 0.2}]
    }

    # shields down to their rails at the west edge
    set x $shield_tie_x
    dict for {net y} $lines {
        if {[string first / $net] < 0} continue
        via2_at $x $y
        land $net $y $x
        drop_to_line [shield_net $net] $x $y $rails
        set x [expr {$x + 0.6}]
    }

    # The lines to the gate bias cross over the triode strings, whose VG gate
    # bars and R dummies lie in metal1 under them: a VSSA plate in metal2
    # between them, tied to a VSSA shield line.  It reaches past the strings
    # on the left only below the P bus.
    set x_left [expr {$fx + $strings_x}]
    set x_right [expr {$x_left + $string_devices * $string_pitch}]
    set plate_low [expr {[dict get $lines VBPT] - 1.0}]
    set plate_high [expr {[dict get $lines VBPB] + 3.0}]
    set bus_low [expr {$fy + $strings_y - 0.4}]
    paint_rect m2 $x_left $plate_low [expr {$x_right + 0.3}] $plate_high
    paint_rect m2 [expr {$x_left - 2.0}] $plate_low $x_left [expr {$bus_low - 0.3}]
    set shield_y [dict get $lines VSSA/1]
    for {set x [expr {$x_left + 1.0}]} {$x < $x_right - 0.5} {set x [expr {$x + 10.0}]} {
        via2_at $x $shield_y
        land VSSA/1 $shield_y $x
    }
    finish_lines
    port_label IN m4 $spine_x1 [expr {$py + 3.0}] $spine_x2 [expr {$py + 5.0}]
    port_label Q  m4 [expr {$fx + [lindex $q_spine 0]}] [expr {$fy + $m1_row_y}] \
        [expr {$fx + [lindex $q_spine 1]}] [expr {$fy + $m1_row_y + 2.0}]

    check_floorplan
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
# Old cells are deleted first: loading one would edit the old layout in
# place and leave stale shapes in it.
proc new_cell {name} {
    foreach extension {mag gds} {file delete -force $name.$extension}
    load $name -silent
    box values 0 0 0 0
}

# A failed step must fail the make target, not drop into Magic's prompt.
if {[catch {
    foreach old [glob -nocomplain *.mag *.gds] {file delete -force $old}

    foreach {block cell} $core_cells {
        new_cell $cell
        catch {cellname delete (UNNAMED)}
        dict set block_pins $block [draw_$block]
    }
    new_cell pertif_core
    draw_core

    writeall force
    gds write pertif_core
} message]} {
    puts stderr "pertif_core_layout: $message"
    exit 1
}
quit -noprompt
