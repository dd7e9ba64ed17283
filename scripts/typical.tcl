#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# typical.tcl   Whole circuit at tt with a line per step
# ----------------------------------------------------------------------------
# usage (from the repository root): tclsh scripts/typical.tcl ?OUT?

set out   build/signoff/typical
set poll  20
set polls 120
if {[llength $argv] > 0} { set out [lindex $argv 0] }

# Progress comes from the files that each run leaves in its folder, because
# the sign-off command prints a bench's figures only once the bench ends.
# ngspice logs the time it has reached as "Reference value" lines.
proc reached_us {log} {
    if {[catch {open $log} channel]} { return "" }
    seek $channel [expr {max(0, [file size $log] - 4096)}]
    set tail [read $channel]
    close $channel
    set values [regexp -all -inline {Reference value\s*:\s*([-+0-9.eE]+)} $tail]
    if {[llength $values] == 0} { return "" }
    return [format %.0f [expr {[lindex $values end] * 1e6}]]
}

proc step {folder} {
    if {[file exists [file join $folder system.dat]]} { return "transient done" }
    if {[file exists [file join $folder system.sp]]} {
        set reached [reached_us [file join $folder system.log]]
        if {$reached eq ""} { return "transient running" }
        return "transient at $reached us"
    }
    if {[file exists [file join $folder search.sp]]}  { return "trim search running" }
    return "starting"
}

proc report {out elapsed} {
    global last
    set lines {}
    foreach folder [lsort [glob -nocomplain -type d [file join $out spec system *]]] {
        set state [step $folder]
        set name [file tail $folder]
        if {![info exists last($name)] || $last($name) ne $state || $elapsed % 60 == 0} {
            set last($name) $state
            lappend lines "typical: [format %4d $elapsed] s  $name: $state"
        }
    }
    foreach line $lines { puts $line }
}

# ----------------------------------------------------------------------------
# Sign-off bench in the background
# ----------------------------------------------------------------------------
file delete -force $out
puts "typical: system bench at tt, 0 and 100 nA of ambient current, into $out"
set channel [open |[list signoff sim signoff/pertif.toml system --corner tt -j 2 --out $out 2>@1] r]
fconfigure $channel -blocking 0
set output ""
set done 0
proc collect {channel} {
    global output done
    append output [read $channel]
    if {[eof $channel]} { set done 1 }
}
fileevent $channel readable [list collect $channel]

for {set count 1} {$count <= $polls && !$done} {incr count} {
    after [expr {$poll * 1000}] {set tick 1}
    vwait tick
    report $out [expr {$count * $poll}]
}
if {!$done} {
    puts "typical: no result after [expr {$polls * $poll}] s, stopping"
    catch {exec kill [lindex [pid $channel] 0]}
    exit 1
}

fconfigure $channel -blocking 1
set status [catch {close $channel} message]
puts ""
puts [string trimright $output]
if {$status} {
    puts "typical: the system bench failed"
    exit 1
}
