# ----------------------------------------------------------------------------
# convergence.tcl   Whole-circuit figures against clock grid and time step
# ----------------------------------------------------------------------------
# usage: tclsh benches/convergence.tcl ?CORNER? ?IAMB? ?JOBS?

source [file join [file dirname [info script]] lib pertif_bench.tcl]

set corner tt
set ambient 0
set jobs 2
if {[llength $argv] > 0} { set corner  [lindex $argv 0] }
if {[llength $argv] > 1} { set ambient [lindex $argv 1] }
if {[llength $argv] > 2} { set jobs    [lindex $argv 2] }

# name, clock edge grid (ns), largest step (ns); the first is the benches as
# signed off, the last the finer setting that they used before
set variants {
    base       5       20
    grid_half  2.5     20
    step_half  5       10
    step_qtr   5       5
    fine       0.25    5
}

# bench, its rows, and the largest difference from the base run that still
# counts as the same figure
set benches {
    system  {wake_ready 0.05 wake_settled 0.05 main_corners 0.05}
    startup {bias_startup 0.5}
}

proc start {name bench grid step} {
    global corner ambient running
    set out build/signoff/convergence.$corner.$bench.$name
    set command [list env PERTIF_CLOCK_GRID=$grid PERTIF_MAX_STEP=$step \
                     signoff sim signoff/pertif.toml $bench --corner $corner \
                     --at iamb=$ambient -j 1 --out $out]
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $name $bench $channel]
    dict set running "$name $bench" [list $out [clock seconds]]
    puts "convergence: $bench $name started, grid $grid ns, step $step ns"
}

proc collect {name bench channel} {
    global running finished
    append ::output($name,$bench) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    lassign [dict get $running "$name $bench"] out started
    set minutes [expr {([clock seconds] - $started) / 60.0}]
    dict set finished "$name $bench" [list $status $out $minutes]
    dict unset running "$name $bench"
    set ::done "$bench $name"
}

pertif::main {
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "jobs '$jobs' is not a positive count"
    }
    set running [dict create]
    set finished [dict create]
    set queue {}
    foreach {name grid step} $variants {
        foreach bench [dict keys $benches] {
            lappend queue $name $bench $grid $step
        }
    }
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $jobs} {
            set queue [lassign $queue name bench grid step]
            start $name $bench $grid $step
        }
        vwait ::done
        puts "convergence: $::done finished"
    }

    set results [dict create]
    foreach {name grid step} $variants {
        foreach {bench tolerances} $benches {
            lassign [dict get $finished "$name $bench"] status out minutes
            puts "---- $bench $name\n$::output($name,$bench)"
            if {$status} {
                error "$bench run $name failed, see $out"
            }
            dict set results $name $bench [pertif::row_values \
                [file join $out spec values.csv] [dict keys $tolerances]]
            dict set results $name $bench minutes $minutes
        }
    }

    set moved {}
    foreach {bench tolerances} $benches {
        set base [dict get $results base $bench]
        puts ""
        puts [format "%-10s %8s %8s %s %8s" variant grid_ns step_ns \
                  [join [lmap row [dict keys $tolerances] {format %14s $row}] " "] minutes]
        foreach {name grid step} $variants {
            set line [format "%-10s %8s %8s " $name $grid $step]
            foreach {row tolerance} $tolerances {
                set value [dict get $results $name $bench $row]
                append line [format " %14.4f" $value]
                set shift [expr {abs($value - [dict get $base $row])}]
                if {$shift > $tolerance} {
                    lappend moved "$row moved by $shift in $name"
                }
            }
            append line [format " %8.1f" [dict get $results $name $bench minutes]]
            puts $line
        }
    }
    if {[llength $moved]} {
        error "figures depend on the step: [join $moved {; }]"
    }
    puts "convergence: every figure within its tolerance of the base run"
}
