# ----------------------------------------------------------------------------
# layout_png.tcl   Renders a GDS cell as a PNG picture
# ----------------------------------------------------------------------------
# usage: tclsh scripts/layout_png.tcl GDS CELL PNG [WIDTH_PX]
#
# Plain Tcl: the GDS stream is read and flattened here and the picture is
# written with Tcl's own zlib, so no plotting package is needed.

# ----------------------------------------------------------------------------
# Layers drawn, lowest first: GDS layer/datatype, colour, opacity
# ----------------------------------------------------------------------------
set layers {
    64/18 {200 200 200} 0.25
    64/20 {180 230 180} 0.35
    65/20 { 40 160  40} 0.55
    66/20 {210  40  40} 0.60
    67/20 {170  90 200} 0.35
    68/20 { 60  90 220} 0.40
    69/20 {220 150  40} 0.40
    70/20 { 40 180 200} 0.35
    71/20 {120 120 120} 0.30
    89/44 {230 200  60} 0.25
}
set background {255 255 255}

# ----------------------------------------------------------------------------
# GDS stream
# ----------------------------------------------------------------------------
proc read_records {path} {
    set file [open $path rb]
    set data [read $file]
    close $file
    set records {}
    set position 0
    set total [string length $data]
    while {$position + 4 <= $total} {
        binary scan $data @${position}Suc1c1 length type datatype
        set length [expr {$length & 0xffff}]
        if {$length < 4} break
        set body [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        lappend records [expr {$type & 0xff}] $body
        incr position $length
    }
    return $records
}

# Structures as name -> list of elements: {box layer x1 y1 x2 y2} or
# {ref name angle mirror x y}, coordinates in database units.
proc read_structures {path} {
    set structures [dict create]
    set name ""
    set element ""
    foreach {type body} [read_records $path] {
        switch -- $type {
            6 {
                set name [string trimright $body \x00]
                dict set structures $name {}
            }
            8 {set element [dict create kind box]}
            10 {set element [dict create kind ref angle 0 mirror 0]}
            9 - 11 - 12 - 21 - 45 {set element [dict create kind skip]}
            13 {binary scan $body S layer; dict set element layer $layer}
            14 {binary scan $body S datatype; dict set element datatype $datatype}
            18 {dict set element sname [string trimright $body \x00]}
            26 {binary scan $body S flags; dict set element mirror [expr {($flags & 0x8000) != 0}]}
            28 {dict set element angle [gds_real $body]}
            16 {
                binary scan $body I* values
                dict set element xy $values
            }
            17 {
                if {$element ne "" && [dict get $element kind] ne "skip"} {
                    dict lappend structures $name [finish_element $element]
                }
                set element ""
            }
        }
    }
    return $structures
}

proc finish_element {element} {
    set xy [dict get $element xy]
    if {[dict get $element kind] eq "ref"} {
        return [list ref [dict get $element sname] [dict get $element angle] \
            [dict get $element mirror] [lindex $xy 0] [lindex $xy 1]]
    }
    set xs {}
    set ys {}
    foreach {x y} $xy {lappend xs $x; lappend ys $y}
    return [list box [dict get $element layer]/[dict get $element datatype] \
        [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# Eight-byte GDS real: sign, excess-64 base-16 exponent, 56-bit mantissa
proc gds_real {bytes} {
    binary scan $bytes cu1cu7 first rest
    set sign [expr {$first & 0x80 ? -1.0 : 1.0}]
    set exponent [expr {($first & 0x7f) - 64}]
    set mantissa 0.0
    foreach byte [lreverse $rest] {set mantissa [expr {($mantissa + $byte) / 256.0}]}
    return [expr {$sign * $mantissa * pow(16.0, $exponent)}]
}

# Flattens a structure into per-layer box lists in the top cell's units.
proc flatten {structures name transform wanted result_name} {
    upvar 1 $result_name result
    lassign $transform a b c d tx ty
    foreach element [dict get $structures $name] {
        if {[lindex $element 0] eq "box"} {
            lassign $element kind layer x1 y1 x2 y2
            if {![dict exists $wanted $layer]} continue
            set u1 [expr {$a * $x1 + $b * $y1 + $tx}]
            set v1 [expr {$c * $x1 + $d * $y1 + $ty}]
            set u2 [expr {$a * $x2 + $b * $y2 + $tx}]
            set v2 [expr {$c * $x2 + $d * $y2 + $ty}]
            dict lappend result $layer [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] \
                [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
        } else {
            lassign $element kind child angle mirror x y
            if {![dict exists $structures $child]} continue
            set cosine [expr {round(cos($angle * acos(-1) / 180.0))}]
            set sine   [expr {round(sin($angle * acos(-1) / 180.0))}]
            set flip   [expr {$mirror ? -1 : 1}]
            # child to parent: rotate after mirroring about x
            set p [list $cosine [expr {-$sine * $flip}] $sine [expr {$cosine * $flip}] $x $y]
            lassign $p pa pb pc pd px py
            set combined [list \
                [expr {$a * $pa + $b * $pc}] [expr {$a * $pb + $b * $pd}] \
                [expr {$c * $pa + $d * $pc}] [expr {$c * $pb + $d * $pd}] \
                [expr {$a * $px + $b * $py + $tx}] [expr {$c * $px + $d * $py + $ty}]]
            flatten $structures $child $combined $wanted result
        }
    }
}

# ----------------------------------------------------------------------------
# Raster
# ----------------------------------------------------------------------------
proc chunk {type body} {
    return [binary format I [string length $body]]$type$body[binary format I [zlib crc32 $type$body]]
}

proc write_png {path width height rows} {
    set raw ""
    foreach row $rows {append raw \x00 [binary format c* $row]}
    set png "\x89PNG\r\n\x1a\n"
    append png [chunk IHDR [binary format IIccccc $width $height 8 2 0 0 0]]
    append png [chunk IDAT [zlib compress $raw 9]]
    append png [chunk IEND ""]
    set file [open $path wb]
    puts -nonewline $file $png
    close $file
}

proc render {gds cell png pixels} {
    global layers background
    set structures [read_structures $gds]
    if {![dict exists $structures $cell]} {error "no cell $cell in $gds"}
    set wanted [dict create]
    foreach {layer colour opacity} $layers {dict set wanted $layer 1}
    set boxes [dict create]
    flatten $structures $cell {1 0 0 1 0 0} $wanted boxes

    # extent of every drawn box
    set x1 Inf; set y1 Inf; set x2 -Inf; set y2 -Inf
    dict for {layer list} $boxes {
        foreach box $list {
            lassign $box u1 v1 u2 v2
            set x1 [expr {min($x1, $u1)}]; set y1 [expr {min($y1, $v1)}]
            set x2 [expr {max($x2, $u2)}]; set y2 [expr {max($y2, $v2)}]
        }
    }
    set scale [expr {($pixels - 1) / double($x2 - $x1)}]
    set width $pixels
    set height [expr {int(ceil(($y2 - $y1) * $scale)) + 1}]

    # one span list per pixel row and layer, then blended row by row
    set canvas {}
    for {set row 0} {$row < $height} {incr row} {
        lappend canvas [lrepeat $width {*}$background]
    }
    foreach {layer colour opacity} $layers {
        if {![dict exists $boxes $layer]} continue
        set spans [dict create]
        foreach box [dict get $boxes $layer] {
            lassign $box u1 v1 u2 v2
            set column1 [expr {int(($u1 - $x1) * $scale)}]
            set column2 [expr {max($column1, int(($u2 - $x1) * $scale) - 1)}]
            set row1 [expr {$height - 1 - int(($v2 - $y1) * $scale)}]
            set row2 [expr {$height - 1 - int(($v1 - $y1) * $scale)}]
            if {$row2 > $row1} {incr row2 -1}
            for {set row $row1} {$row <= $row2} {incr row} {
                dict lappend spans $row $column1 $column2
            }
        }
        lassign $colour red green blue
        dict for {row list} $spans {
            set covered [lrepeat $width 0]
            foreach {column1 column2} $list {
                for {set column $column1} {$column <= $column2} {incr column} {
                    lset covered $column 1
                }
            }
            set line [lindex $canvas $row]
            set column 0
            foreach flag $covered {
                if {$flag} {
                    set index [expr {3 * $column}]
                    foreach offset {0 1 2} target [list $red $green $blue] {
                        set value [lindex $line [expr {$index + $offset}]]
                        lset line [expr {$index + $offset}] \
                            [expr {int($value + $opacity * ($target - $value))}]
                    }
                }
                incr column
            }
            lset canvas $row $line
        }
    }
    write_png $png $width $height $canvas
}

lassign $argv gds cell png pixels
if {$png eq ""} {
    puts stderr "usage: tclsh scripts/layout_png.tcl GDS CELL PNG \[WIDTH_PX\]"
    exit 2
}
if {$pixels eq ""} {set pixels 1000}
render $gds $cell $png $pixels
