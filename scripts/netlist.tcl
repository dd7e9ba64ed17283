#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# netlist.tcl   xschem leaf cells to SPICE subcircuits
# ----------------------------------------------------------------------------
# usage: tclsh scripts/netlist.tcl OUTDIR SCHEMATIC...

set root [file dirname [file dirname [file normalize [info script]]]]
set outdir [file normalize [lindex $argv 0]]
file mkdir $outdir

# xschem exits 1 without a netlist where HOME has no .xschem folder
if {![info exists env(HOME)] || $env(HOME) eq ""} {
    set env(HOME) [file join $outdir home]
}
file mkdir [file join $env(HOME) .xschem]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

set failed 0
foreach schematic [lrange $argv 1 end] {
    set cell [file rootname [file tail $schematic]]
    set target [file join $outdir $cell.spice]
    file delete -force $target
    set status [catch {
        exec xschem -n -s -q -x --rcfile [file join $root scripts xschemrc] \
            --tcl {set undo_type memory} -o $outdir -N $cell.spice \
            [file normalize $schematic] 2>@1
    } output]
    if {$status || ![file exists $target]} {
        puts stderr "netlist: $cell: no netlist\n$output"
        incr failed
        continue
    }

    # a leaf cell is one subcircuit named after its file
    set channel [open $target]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.subckt $cell " $text]} {
        puts stderr "netlist: $cell: no .subckt $cell line"
        incr failed
        continue
    }
    puts "netlist: $cell"
}
exit [expr {$failed ? 1 : 0}]
