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
proc port_label {name layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
