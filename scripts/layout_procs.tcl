# ----------------------------------------------------------------------------
# layout_procs.tcl   Drawing procedures for the PERTIF layout
# ----------------------------------------------------------------------------
# Coordinates are in microns, in the cell being edited.  Every value is
# snapped to the 5 nm grid here, because Magic would round it silently.

proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc um {value} {
    return "[on_grid $value]um"
}

proc set_box {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

# ----------------------------------------------------------------------------
# Paint and vias
# ----------------------------------------------------------------------------
proc paint_rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

# One contact area of the kit (mcon, via1, via2, via3) with the kit's own
# enclosure, in the box given.
proc draw_via {kind x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    switch $kind {
        mcon    {sky130::mcon_draw}
        mcon_v  {sky130::mcon_draw vert}
        via1    {sky130::via1_draw}
        via2    {sky130::via2_draw}
        via3    {sky130::via3_draw}
        default {error "unknown via $kind"}
    }
}

# Stacked vias between two metals over one landing rectangle.  The cuts sit
# 0.1 um inside the rectangle, which covers every enclosure rule.
proc via_stack {from to x1 y1 x2 y2} {
    set levels {1 2 3 4}
    set first [lsearch $levels [string index $from end]]
    set last  [lsearch $levels [string index $to end]]
    for {set level $first} {$level <= $last} {incr level} {
        paint_rect m[lindex $levels $level] $x1 $y1 $x2 $y2
    }
    for {set level $first} {$level < $last} {incr level} {
        draw_via via[lindex $levels $level] \
            [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Places a kit device with its own origin at (cx, cy).  The kit places a new
# device by the corner of its box, so the first instance is replaced by one
# placed by its origin.
proc place_device {type name cx cy args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    set cell [device_cell $name]
    select cell $name
    delete
    copy_device $cell $name $cx $cy
}

# A second instance of a device cell already generated, by its origin.
proc copy_device {cell name cx cy} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $cx] [um $cy]
    identify $name
    select clear
}

proc device_cell {name} {
    return [instance list celldef $name]
}

# Units of one device in rows.  owners holds one name per slot, row by row
# from the lower left, and a slot named "-" stays empty.  The first unit is
# generated and the others are copies of it.  Returns {owner instance cx cy}
# for every unit placed.
proc unit_array {type params owners x0 pitch_x columns row_ys {prefix u}} {
    set placed {}
    set cell ""
    set index 0
    foreach owner $owners {
        set cx [expr {$x0 + ($index % $columns) * $pitch_x}]
        set cy [lindex $row_ys [expr {$index / $columns}]]
        if {$owner ne "-"} {
            set name ${prefix}_${owner}_$index
            if {$cell eq ""} {
                place_device $type $name $cx $cy {*}$params
                set cell [device_cell $name]
            } else {
                copy_device $cell $name $cx $cy
            }
            lappend placed [list $owner $name $cx $cy]
        }
        incr index
    }
    return $placed
}

# ----------------------------------------------------------------------------
# Wells and rings
# ----------------------------------------------------------------------------
# Tap ring on the centre lines of the box, with contacts to metal1 on the
# left and right sides only: contacts on two sides that meet at a corner
# break mcon.1, mcon.2 and met1.1 there.
proc tap_ring_contacts {x1 y1 x2 y2} {
    foreach x [list $x1 $x2] {
        draw_via mcon_v [expr {$x - 0.085}] [expr {$y1 + 0.6}] [expr {$x + 0.085}] [expr {$y2 - 0.6}]
    }
}

proc ptap_ring {x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    sky130::subconn_guard_draw
    tap_ring_contacts $x1 $y1 $x2 $y2
}

# Isolated p-well: deep n-well over the box with its n-well ring and n-tap
# ring, whose centre lines lie 0.03 um outside the box.
proc deep_nwell {x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    sky130::deep_nwell_draw
    tap_ring_contacts [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] \
        [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
}

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------
# The metal is painted under the label in the same cell, so that the
# label is attached when it sits on a wire of a cell below.
proc port_label {name layer x1 y1 x2 y2} {
    paint_rect $layer $x1 $y1 $x2 $y2
    set_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# MOS geometry
# ----------------------------------------------------------------------------
# Offsets from the diffusion centre of a kit device drawn with its gate
# contact at the bottom only (topc 0 botc 1), read from the generator's
# cells.  The kit centres the device's box, so the diffusion sits offset
# above the cell origin.
proc mos_geometry {type w l} {
    set pmos [string match *pfet* $type]
    set half [expr {$l / 2.0}]
    set gate_top [expr {-$w / 2.0 - ($pmos ? 0.205 : 0.16)}]
    return [dict create pmos $pmos w $w l $l half $half \
        contact   [expr {$half + 0.145}] \
        inner     [expr {$half + 0.03}] \
        outer     [expr {$half + 0.26}] \
        diff_edge [expr {$half + 0.29}] \
        gate_half [expr {max($half - 0.08, 0.085) + 0.06}] \
        offset    [expr {$pmos ? 0.18 : 0.155}] \
        gate_top  $gate_top \
        gate_bottom [expr {$gate_top - 0.23}]]
}

# One device by its diffusion centre.  The first of each size is generated
# and the others are copies of its cell.
proc mos_unit {type name cx yd w l} {
    global device_cells
    if {![info exists device_cells]} {set device_cells [dict create]}
    set key [list $type $w $l]
    set cy [expr {$yd - [dict get [mos_geometry $type $w $l] offset]}]
    if {[dict exists $device_cells $key]} {
        copy_device [dict get $device_cells $key] $name $cx $cy
    } else {
        place_device $type $name $cx $cy w $w l $l nf 1 guard 0 topc 0 botc 1
        dict set device_cells $key [device_cell $name]
    }
}

proc via1_at {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    draw_via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    draw_via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3_at {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    draw_via via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------
# A channel is a stack of metal3 lines, one per net, given as a dict of net
# and centre y; a net named "-" leaves its place empty.  Vertical wires land
# on a line with a via2 and leave their x in the register; finish_lines
# paints every line over the x range that was used, so no line runs further
# than its last landing.
set line_half  0.2
set line_pitch 0.7
set landings   [dict create]
set verticals  {}

proc channel {nets y0} {
    set lines [dict create]
    set y [expr {$y0 + $::line_pitch / 2.0}]
    foreach net $nets {
        if {$net ne "-"} {dict set lines $net [on_grid $y]}
        set y [expr {$y + $::line_pitch}]
    }
    return $lines
}

proc channel_top {lines} {
    set top -Inf
    dict for {net y} $lines {set top [expr {max($top, $y + $::line_pitch / 2.0)}]}
    return $top
}

proc land {net y x} {
    dict lappend ::landings [list $net [on_grid $y]] [on_grid $x]
}

# Vertical metal2 of the cell so far, so that a row placed later can keep
# its drops clear of tracks that enter the same channel from the other side
proc vertical {x y1 y2} {
    lappend ::verticals [list $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

proc clear_of_verticals {x y1 y2} {
    foreach segment $::verticals {
        lassign $segment xs low high
        if {abs($xs - $x) < 0.5 && $low < max($y1, $y2) + 0.5 && min($y1, $y2) - 0.5 < $high} {
            return 0
        }
    }
    return 1
}

# Metal2 from (x, y) to the net's line, with the via2 on the line.
proc drop_to_line {net x y lines} {
    if {![dict exists $lines $net]} {error "no line for net $net"}
    set line [dict get $lines $net]
    set x [on_grid $x]
    paint_rect m2 [expr {$x - 0.15}] [expr {min($y, $line) - 0.19}] \
        [expr {$x + 0.15}] [expr {max($y, $line) + 0.19}]
    via2_at $x $line
    land $net $line $x
    vertical $x $y $line
}

# Shield lines are channel entries named after their supply with a suffix
# (VSSA/1).  Each one runs as far as the lines on either side of it, and is
# tied by a trunk of its supply or by the caller.  shield_lines lands the
# shields of one channel, so that a trunk can find them; finish_lines
# extends every shield again once the trunks have landed.
proc shield_net {net} {
    return [lindex [split $net /] 0]
}

proc shield_lines {lines} {
    dict for {net y} $lines {
        if {[string first / $net] >= 0} {extend_shield $net $y}
    }
}

proc extend_shield {net y} {
    set xs {}
    dict for {key others} $::landings {
        lassign $key neighbour yn
        if {$neighbour eq $net || abs($yn - $y) > $::line_pitch + 0.01} continue
        lappend xs {*}$others
    }
    if {[llength $xs] == 0} {error "shield $net has no line beside it"}
    land $net $y [tcl::mathfunc::min {*}$xs]
    land $net $y [tcl::mathfunc::max {*}$xs]
}

proc finish_lines {} {
    dict for {key xs} $::landings {
        lassign $key net y
        if {[string first / $net] >= 0} {extend_shield $net $y}
    }
    dict for {key xs} $::landings {
        lassign $key net y
        set low  [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set high [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, $low + 0.8)}]
        paint_rect m3 $low [expr {$y - $::line_half}] $high [expr {$y + $::line_half}]
    }
    set ::landings [dict create]
    set ::verticals {}
}

# Joins every line of the given nets by one metal2 trunk each, placed from
# x0 on at the trunk pitch (negative to go left), and returns net ->
# {x low high} of each trunk.  A net named "-" leaves its place empty.
proc join_lines {nets x0 {pitch 0.6}} {
    set trunks [dict create]
    set x $x0
    foreach net $nets {
        if {$net eq "-"} {
            set x [expr {$x + $pitch}]
            continue
        }
        set ys {}
        dict for {key xs} $::landings {
            if {[shield_net [lindex $key 0]] eq $net} {lappend ys [lindex $key 1]}
        }
        if {[llength $ys] == 0} {error "no line of net $net to join"}
        set low  [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        paint_rect m2 [expr {$x - 0.15}] [expr {$low - 0.19}] [expr {$x + 0.15}] [expr {$high + 0.19}]
        vertical $x $low $high
        dict for {key xs} $::landings {
            lassign $key line y
            if {[shield_net $line] ne $net} continue
            via2_at $x $y
            land $line $y $x
        }
        dict set trunks $net [list [on_grid $x] $low $high]
        set x [expr {$x + $pitch}]
    }
    return $trunks
}

# ----------------------------------------------------------------------------
# Unit arrays
# ----------------------------------------------------------------------------
# Long units in rows, each unit its own diffusion, with a dummy row above
# and below and a dummy column at each end, all inside one tap ring whose
# centre line is the box from (x0, y0).  rows runs from the bottom up; a
# slot is {name left right gate}, or "-" for a dummy inside the array,
# whose terminals go to the supply.  Each terminal jogs on metal1 into the
# gap beside it, the left unit's above its diffusion and the right unit's
# level with it, and drops on a metal2 track.  A track runs on to its line
# in the channel on the given side; a net met in one gap only and without a
# line stays on its track.  One metal2 track down the middle of each column
# takes the gates, so a column holds one gate net.
set unit_row_pitch  1.7
set tap_space       1.2
set unit_track_pitch 0.46
set ring_margin     0.9

proc unit_grid_height {type w row_count {taps {}}} {
    set g [mos_geometry $type $w 1.0]
    return [on_grid [expr {2 * $::ring_margin - [dict get $g gate_bottom] \
        + ($row_count + 1) * $::unit_row_pitch + [llength $taps] * $::tap_space + $w / 2.0}]]
}

# Tap strip along y from x1 to x2, drawn as the kit draws a ring side
proc tap_line {pmos x1 x2 y} {
    set_box $x1 $y $x2 $y
    tech unlock *
    box grow c 0.085um
    paint li
    pushbox
    box grow e -0.6um
    box grow w -0.6um
    paint [expr {$pmos ? "nsc" : "psc"}]
    popbox
    paint [expr {$pmos ? "nsd" : "psd"}]
    tech revert
}

proc unit_grid {type w l x0 y0 rows supply lines side {prefix u} {taps {}}} {
    global unit_row_pitch unit_track_pitch ring_margin
    set g [mos_geometry $type $w $l]
    dict with g {}
    set active_rows [llength $rows]
    set active_columns [llength [lindex $rows 0]]
    set row_count [expr {$active_rows + 2}]
    set column_count [expr {$active_columns + 2}]
    set jog_high 0.71
    set margin [expr {$half + 0.58}]

    # row diffusion centres, with a tap strip after each active row in taps
    set yd {}
    set y [expr {$y0 + $ring_margin - $gate_bottom}]
    set tap_ys {}
    for {set r 0} {$r < $row_count} {incr r} {
        lappend yd [on_grid $y]
        set y [expr {$y + $unit_row_pitch}]
        if {[expr {$r - 1}] in $taps} {
            lappend tap_ys [on_grid [expr {$y - $unit_row_pitch + 0.5 * ($unit_row_pitch + $::tap_space) - 0.15}]]
            set y [expr {$y + $::tap_space}]
        }
    }

    # terminals in each gap: net -> list of {row level unit-column}
    set gaps [dict create]
    for {set r 1} {$r <= $active_rows} {incr r} {
        set row [lindex $rows [expr {$r - 1}]]
        if {[llength $row] != $active_columns} {error "row $r of $prefix has [llength $row] slots"}
        for {set c 1} {$c <= $active_columns} {incr c} {
            set slot [lindex $row [expr {$c - 1}]]
            if {$slot eq "-"} {
                set left $supply
                set right $supply
            } else {
                lassign $slot name left right gate
            }
            dict lappend gaps [expr {$c - 1}] [list $left $r low $c]
            dict lappend gaps $c [list $right $r high $c]
        }
    }

    # one y interval per net and gap, then tracks by the left-edge rule
    set tracks [dict create]
    set widths [dict create]
    for {set gap 0} {$gap < $column_count - 1} {incr gap} {
        set spans [dict create]
        if {[dict exists $gaps $gap]} {
            foreach item [dict get $gaps $gap] {
                lassign $item net r level
                set y [expr {[lindex $yd $r] + ($level eq "high" ? $jog_high : 0.0)}]
                if {[dict exists $spans $net]} {
                    lassign [dict get $spans $net] low high
                    dict set spans $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
                } else {
                    dict set spans $net [list $y $y]
                }
            }
        }
        set items {}
        dict for {net span} $spans {
            lassign $span low high
            if {[dict exists $lines $net]} {
                if {$side eq "below"} {set low -1e9} else {set high 1e9}
            }
            lappend items [list $net $low $high]
        }
        set slot_ends {}
        foreach item [lsort -real -index 1 $items] {
            lassign $item net low high
            set chosen -1
            for {set k 0} {$k < [llength $slot_ends]} {incr k} {
                if {[lindex $slot_ends $k] + 1.0 < $low} {set chosen $k; break}
            }
            if {$chosen < 0} {
                set chosen [llength $slot_ends]
                lappend slot_ends $high
            } else {
                lset slot_ends $chosen $high
            }
            dict set tracks [list $gap $net] $chosen
        }
        dict set widths $gap [expr {max([llength $slot_ends], 1)}]
    }

    # column centres and row diffusion centres
    set xc [list [expr {$x0 + $ring_margin + $diff_edge}]]
    for {set gap 0} {$gap < $column_count - 1} {incr gap} {
        set pitch [expr {2 * $half + 1.16 + ([dict get $widths $gap] - 1) * $unit_track_pitch}]
        lappend xc [on_grid [expr {[lindex $xc end] + $pitch}]]
    }
    set x1 [on_grid [expr {[lindex $xc end] + $diff_edge + $ring_margin}]]
    set y1 [on_grid [expr {[lindex $yd end] + $w / 2.0 + $ring_margin}]]

    # devices and dummies
    for {set r 0} {$r < $row_count} {incr r} {
        set y [lindex $yd $r]
        for {set c 0} {$c < $column_count} {incr c} {
            set x [lindex $xc $c]
            set edge [expr {$r == 0 || $r == $row_count - 1 || $c == 0 || $c == $column_count - 1}]
            if {$edge} {
                mos_unit $type ${prefix}_dummy_${r}_$c $x $y $w $l
                continue
            }
            set slot [lindex $rows [expr {$r - 1}] [expr {$c - 1}]]
            if {$slot eq "-"} {
                mos_unit $type ${prefix}_dummy_${r}_$c $x $y $w $l
                # gate onto the right-hand terminal
                paint_rect m1 [expr {$x + $gate_half - 0.1}] [expr {$y + $gate_bottom}] \
                    [expr {$x + $outer}] [expr {$y - $w / 2.0 + 0.1}]
                continue
            }
            mos_unit $type [lindex $slot 0] $x $y $w $l
            via1_at $x [expr {$y + ($gate_top + $gate_bottom) / 2.0}]
        }
    }

    # ring dummies: rows as one bar each, columns out to the ring
    foreach r [list 0 [expr {$row_count - 1}]] {
        set y [lindex $yd $r]
        paint_rect m1 $x0 [expr {$y + $gate_bottom}] $x1 [expr {$y + $w / 2.0}]
    }
    for {set r 1} {$r < $row_count - 1} {incr r} {
        set y [lindex $yd $r]
        paint_rect m1 $x0 [expr {$y + $gate_bottom}] \
            [expr {[lindex $xc 0] + $outer}] [expr {$y + $w / 2.0}]
        paint_rect m1 [expr {[lindex $xc end] - $outer}] [expr {$y + $gate_bottom}] \
            $x1 [expr {$y + $w / 2.0}]
    }

    # jogs, vias and tracks
    dict for {gap items} $gaps {
        set x_left [lindex $xc $gap]
        set reach [dict create]
        foreach item $items {
            lassign $item net r level c
            set t [on_grid [expr {$x_left + $margin + [dict get $tracks [list $gap $net]] * $unit_track_pitch}]]
            set y [lindex $yd $r]
            if {$level eq "high"} {
                set xu [lindex $xc $c]
                paint_rect m1 [expr {$xu + $inner}] $y [expr {$xu + $outer}] [expr {$y + 0.87}]
                paint_rect m1 [expr {$xu + $inner}] [expr {$y + 0.55}] [expr {$t + 0.18}] [expr {$y + 0.87}]
                set yv [expr {$y + $jog_high}]
            } else {
                set xu [lindex $xc $c]
                paint_rect m1 [expr {$t - 0.18}] [expr {$y - 0.16}] [expr {$xu - $inner}] [expr {$y + 0.16}]
                set yv $y
            }
            via1_at $t $yv
            dict lappend reach [list $net $t] $yv
        }
        dict for {key ys} $reach {
            lassign $key net t
            set low  [tcl::mathfunc::min {*}$ys]
            set high [tcl::mathfunc::max {*}$ys]
            if {[dict exists $lines $net]} {
                drop_to_line $net $t [expr {$side eq "below" ? $high : $low}] $lines
                paint_rect m2 [expr {$t - 0.15}] [expr {$low - 0.19}] [expr {$t + 0.15}] [expr {$high + 0.19}]
            } else {
                paint_rect m2 [expr {$t - 0.15}] [expr {$low - 0.19}] [expr {$t + 0.15}] [expr {$high + 0.19}]
                vertical $t $low $high
            }
        }
    }

    # gate tracks, one per column
    for {set c 1} {$c <= $active_columns} {incr c} {
        set ys {}
        set net ""
        for {set r 1} {$r <= $active_rows} {incr r} {
            set slot [lindex $rows [expr {$r - 1}] [expr {$c - 1}]]
            if {$slot eq "-"} continue
            set gate [lindex $slot 3]
            if {$net ne "" && $gate ne $net} {error "column $c of $prefix has gates $net and $gate"}
            set net $gate
            lappend ys [expr {[lindex $yd $r] + ($gate_top + $gate_bottom) / 2.0}]
        }
        if {$net eq ""} continue
        set x [lindex $xc $c]
        set low  [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        paint_rect m2 [expr {$x - 0.15}] [expr {$low - 0.19}] [expr {$x + 0.15}] [expr {$high + 0.19}]
        drop_to_line $net $x [expr {$side eq "below" ? $high : $low}] $lines
    }

    # tap ring and strips, tied to the supply line
    tap_ring $pmos $x0 $y0 $x1 $y1
    foreach y $tap_ys {tap_line $pmos $x0 $x1 $y}
    set yt [expr {$side eq "below" ? $y0 + 1.0 : $y1 - 1.0}]
    via1_at $x0 $yt
    drop_to_line $supply $x0 $yt $lines

    return [dict create ring [list $x0 $y0 $x1 $y1] columns $xc rows $yd]
}

# N-tap ring with its n-well (pmos) or p-tap ring, on the box's centre lines
proc tap_ring {pmos x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    if {$pmos} {
        sky130::nwell_draw
    } else {
        sky130::subconn_guard_draw
    }
    tap_ring_contacts $x1 $y1 $x2 $y2
}

# ----------------------------------------------------------------------------
# Rows of short devices
# ----------------------------------------------------------------------------
# Devices of one kind in a row inside one tap ring from (x0, y0).  Each is
# {name w l left right gate dirs}, where dirs holds u or d for the left
# terminal, the right terminal and the gate: each rises or drops on metal2
# to its line in the channel above or below.  A name "-" gives a dummy
# tied to the ring, at either end of the row only.  Returns the ring box
# and the device centres.
set short_gap 0.7

proc short_row_height {type devices} {
    set deepest 0.0
    set tallest 0.0
    foreach device $devices {
        lassign $device name w l
        set g [mos_geometry $type $w $l]
        set deepest [expr {min($deepest, [dict get $g gate_bottom] - 0.02)}]
        set tallest [expr {max($tallest, $w / 2.0)}]
    }
    return [on_grid [expr {2 * $::ring_margin - $deepest + $tallest}]]
}

proc short_row {type x0 y0 devices supply above below {prefix s}} {
    global ring_margin short_gap
    set pmos [string match *pfet* $type]
    set yd [on_grid [expr {$y0 + [short_row_height $type $devices] - $ring_margin \
        - [tcl::mathfunc::max {*}[lmap device $devices {expr {[lindex $device 1] / 2.0}}]]}]]
    set y1 [on_grid [expr {$y0 + [short_row_height $type $devices]}]]
    if {[dict exists $above $supply]} {
        set tie [list $supply [expr {$y1 - 1.0}] $above]
    } else {
        set tie [list $supply [expr {$y0 + 1.0}] $below]
    }

    # placement relative to x0, with every drop it needs
    set x $ring_margin
    set plan {}
    set drops [list [list 0.0 [lindex $tie 1] [dict get [lindex $tie 2] $supply]]]
    foreach device $devices {
        lassign $device name w l left right gate dirs
        set g [mos_geometry $type $w $l]
        set via_x [expr {max([dict get $g contact], 0.46)}]
        set extent [expr {max($via_x + 0.18, [dict get $g diff_edge])}]
        set cx [expr {$x + $extent}]
        set x [expr {$cx + $extent + $short_gap}]
        lappend plan [list $cx $via_x $g]
        if {$name eq "-"} continue
        set gy [expr {$yd + ([dict get $g gate_top] + [dict get $g gate_bottom]) / 2.0}]
        foreach point [list [expr {$cx - $via_x}] [expr {$cx + $via_x}] $cx] \
                net [list $left $right $gate] dir $dirs y [list $yd $yd $gy] {
            set lines [expr {$dir eq "u" ? $above : $below}]
            if {![dict exists $lines $net]} {error "no line for net $net of $name"}
            lappend drops [list $point $y [dict get $lines $net]]
        }
    }
    set width [expr {$x - $short_gap + $ring_margin}]

    # the row moves sideways until its drops clear the tracks already
    # drawn into the same channels
    set shift 0.0
    for {set step 0} {$step < 200} {incr step} {
        set shift [expr {($step % 2 ? -1 : 1) * (($step + 1) / 2) * 0.1}]
        set clear 1
        foreach drop $drops {
            lassign $drop dx dy line
            if {![clear_of_verticals [expr {$x0 + $shift + $dx}] $dy $line]} {set clear 0; break}
        }
        if {$clear} break
    }
    if {!$clear} {error "no clear place for the row from $prefix"}
    set x0 [on_grid [expr {$x0 + $shift}]]
    set x1 [on_grid [expr {$x0 + $width}]]

    set last [expr {[llength $devices] - 1}]
    set centres {}
    set index 0
    foreach device $devices plan_item $plan {
        lassign $device name w l left right gate dirs
        lassign $plan_item dx via_x g
        set cx [on_grid [expr {$x0 + $dx}]]
        lappend centres $cx
        if {$name eq "-"} {
            mos_unit $type ${prefix}_dummy_$index $cx $yd $w $l
            if {$index == 0} {
                set from $x0
                set to [expr {$cx + [dict get $g outer]}]
            } elseif {$index == $last} {
                set from [expr {$cx - [dict get $g outer]}]
                set to $x1
            } else {
                error "dummy inside a row of short devices"
            }
            paint_rect m1 $from [expr {$yd + [dict get $g gate_bottom]}] $to [expr {$yd + $w / 2.0}]
            incr index
            continue
        }
        mos_unit $type $name $cx $yd $w $l

        # terminals out to their via points
        set contact [dict get $g contact]
        foreach sign {-1 1} net [list $left $right] dir [lrange $dirs 0 1] {
            set xv [expr {$cx + $sign * $via_x}]
            set xc [expr {$cx + $sign * $contact}]
            paint_rect m1 [expr {min($xv, $xc) - 0.115}] [expr {$yd - 0.13}] \
                [expr {max($xv, $xc) + 0.115}] [expr {$yd + 0.13}]
            via1_at $xv $yd
            drop_to_line $net $xv $yd [expr {$dir eq "u" ? $above : $below}]
        }
        set gy [expr {$yd + ([dict get $g gate_top] + [dict get $g gate_bottom]) / 2.0}]
        via1_at $cx $gy
        drop_to_line $gate $cx $gy [expr {[lindex $dirs 2] eq "u" ? $above : $below}]
        incr index
    }

    tap_ring $pmos $x0 $y0 $x1 $y1
    lassign $tie net yt lines
    via1_at $x0 $yt
    drop_to_line $supply $x0 $yt $lines
    return [dict create ring [list $x0 $y0 $x1 $y1] centres $centres diffusion $yd]
}
