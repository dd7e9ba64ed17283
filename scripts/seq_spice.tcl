#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# seq_spice.tcl   Gate-level sequencer netlist to kit-cell SPICE
# ----------------------------------------------------------------------------
# usage: tclsh scripts/seq_spice.tcl ?NETLIST.v? ?OUTPUT.spice?

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set cellFile  $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set inFile    [file join $root build seq pertif_seq.v]
set outFile   [file join $root build seq pertif_seq.spice]
if {[llength $argv] > 0} { set inFile  [file normalize [lindex $argv 0]] }
if {[llength $argv] > 1} { set outFile [file normalize [lindex $argv 1]] }

set supplyOf {VPWR VPWR VPB VPWR VGND VGND VNB VGND}

proc fail {message} {
    puts stderr "seq_spice: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Kit cell port orders
# ----------------------------------------------------------------------------
set cellPorts {}
set current ""
foreach line [split [slurp $cellFile] "\n"] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name pins]} {
        set current $name
        dict set cellPorts $current $pins
    } elseif {$current ne "" && [regexp {^\+\s*(.*)$} $line -> more]} {
        dict append cellPorts $current " $more"
    } else {
        set current ""
    }
}
if {[dict size $cellPorts] == 0} {
    fail "no .subckt found in $cellFile"
}

# ----------------------------------------------------------------------------
# Net names
# ----------------------------------------------------------------------------
# Bit selects lose their brackets (count[3] becomes count3) and any other
# character outside [A-Za-z0-9_] becomes an underscore.
proc plainName {net} {
    set net [string trim $net]
    if {[string index $net 0] eq "\\"} {
        set net [string range $net 1 end]
    }
    if {[regexp {^(.*)\[(\d+)\]$} $net -> base index]} {
        set net $base$index
    }
    regsub -all {[^A-Za-z0-9_]} $net _ net
    return $net
}

# one connection: a scalar, a bit select or an escaped name, never a constant
proc netOf {expression where} {
    set expression [string trim $expression]
    if {$expression eq ""} {
        return ""
    }
    if {[regexp {^\\\S+$} $expression]
        || [regexp {^[A-Za-z_][A-Za-z0-9_$]*(\[\d+\])?$} $expression]} {
        return $expression
    }
    fail "$where: cannot map connection '$expression'"
}

# ----------------------------------------------------------------------------
# Verilog statements
# ----------------------------------------------------------------------------
set text [slurp $inFile]
regsub -all {/\*.*?\*/} $text " " text
regsub -all -line {//.*$} $text " " text
if {[regexp {\(\*} $text]} {
    fail "$inFile: attributes are not expected (write_verilog -noattr)"
}

# escaped names may hold any character, so swap them for tokens first
set escapes {}
set number 0
foreach name [lsort -unique [regexp -all -inline {\\\S+\s} $text]] {
    set token "ESCAPED_[incr number]_"
    dict set escapes $token [string trimright $name]
    set text [string map [list $name "$token "] $text]
}
proc unescape {net} {
    global escapes
    if {[dict exists $escapes $net]} {
        return [dict get $escapes $net]
    }
    return $net
}

regsub -all {\mendmodule\M} $text ";" text

set module    ""
set portNames {}
set ranges    {}
set aliases   {}
set instances {}
foreach statement [split $text ";"] {
    set statement [string trim [regsub -all {\s+} $statement " "]]
    if {$statement eq ""} continue

    if {[regexp {^module (\S+) ?\((.*)\)$} $statement -> module ports]} {
        foreach port [split $ports ","] {
            lappend portNames [unescape [string trim $port]]
        }
    } elseif {[regexp {^(input|output|inout|wire) (\[(\d+):(\d+)\] )?(\S+)$} $statement \
                   -> kind - msb lsb name]} {
        set name [unescape $name]
        if {$msb eq ""} {
            dict set ranges $name {}
        } else {
            dict set ranges $name [list $msb $lsb]
        }
    } elseif {[regexp {^assign (\S+) = (\S+)$} $statement -> left right]} {
        lappend aliases [list [unescape [netOf $left assign]] [unescape [netOf $right assign]]]
    } elseif {[regexp {^(\S+) (\S+) ?\((.*)\)$} $statement -> type name body]} {
        set pins {}
        foreach connection [split $body ","] {
            set connection [string trim $connection]
            if {![regexp {^\.(\w+) ?\((.*)\)$} $connection -> pin net]} {
                fail "instance $name: cannot parse connection '$connection'"
            }
            dict set pins $pin [unescape [netOf $net "instance $name"]]
        }
        lappend instances [list $type [unescape $name] $pins]
    } else {
        fail "$inFile: cannot parse '$statement'"
    }
}
if {$module eq "" || [llength $instances] == 0} {
    fail "$inFile: no module with cell instances"
}

# ----------------------------------------------------------------------------
# Ports and aliases
# ----------------------------------------------------------------------------
# Vector ports are listed from bit 0 up and named in upper case.
set spicePorts {}
set spiceName  {}
foreach port $portNames {
    if {![dict exists $ranges $port]} {
        fail "port $port has no declaration"
    }
    set range [dict get $ranges $port]
    if {$range eq ""} {
        set bits [list $port]
    } else {
        lassign $range msb lsb
        set bits {}
        for {set i [expr {min($msb, $lsb)}]} {$i <= max($msb, $lsb)} {incr i} {
            lappend bits "$port\[$i\]"
        }
    }
    foreach bit $bits {
        set name [string toupper [plainName $bit]]
        lappend spicePorts $name
        dict set spiceName $bit $name
    }
}

# an assign joins two nets, which is only possible while one of them is internal
proc resolve {net} {
    global spiceName
    if {[dict exists $spiceName $net]} {
        return [dict get $spiceName $net]
    }
    return [plainName $net]
}
set renamed {}
foreach pair $aliases {
    lassign $pair left right
    set leftPort  [dict exists $spiceName $left]
    set rightPort [dict exists $spiceName $right]
    if {$leftPort && $rightPort} {
        fail "assign $left = $right joins two ports"
    }
    if {$rightPort} {
        dict set renamed $left [dict get $spiceName $right]
    } else {
        dict set renamed $right [resolve $left]
    }
}
proc spiceNet {net} {
    global renamed
    while {[dict exists $renamed $net]} {
        set net [dict get $renamed $net]
    }
    return [resolve $net]
}

# ----------------------------------------------------------------------------
# Cell lines
# ----------------------------------------------------------------------------
set lines {}
set owner {}
set unused 0
foreach instance $instances {
    lassign $instance type name pins
    if {![dict exists $cellPorts $type]} {
        fail "instance $name: no .subckt $type in $cellFile"
    }
    set nodes {}
    foreach port [dict get $cellPorts $type] {
        if {[dict exists $supplyOf $port]} {
            lappend nodes [dict get $supplyOf $port]
            continue
        }
        if {![dict exists $pins $port]} {
            fail "instance $name: pin $port of $type is not connected"
        }
        set net [dict get $pins $port]
        if {$net eq ""} {
            set net "unused[incr unused]"
        }
        set node [spiceNet $net]
        set key [string tolower $node]
        if {[dict exists $owner $key] && [dict get $owner $key] ne $net} {
            fail "nets [dict get $owner $key] and $net both map to $node"
        }
        dict set owner $key $net
        lappend nodes $node
        dict unset pins $port
    }
    if {[dict size $pins]} {
        fail "instance $name: $type has no pin [join [dict keys $pins] {, }]"
    }
    lappend lines "X[plainName $name] [join $nodes] $type"
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
file mkdir [file dirname $outFile]
set channel [open $outFile.tmp w]
puts $channel "* $module.spice   generated by scripts/seq_spice.tcl from rtl/$module.sv"
puts $channel "* Gate-level source [file tail $inFile], cells from sky130_fd_sc_hd. Do not edit."
puts $channel ""
puts $channel ".subckt $module VPWR VGND [join $spicePorts]"
puts $channel [join $lines "\n"]
puts $channel ".ends $module"
close $channel
file rename -force $outFile.tmp $outFile
puts "seq_spice: [llength $lines] cells, wrote $outFile"
