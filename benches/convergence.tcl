# ----------------------------------------------------------------------------
# convergence.tcl   System bench figures against clock grid and time step
# ----------------------------------------------------------------------------
# usage: tclsh benches/convergence.tcl ?CORNER? ?IAMB?

source [file join [file dirname [info script]] lib pertif_bench.tcl]

set corner tt
set ambient 0
if {[llength $argv] > 0} { set corner  [lindex $argv 0] }
if {[llength $argv] > 1} { set ambient [lindex $argv 1] }

# name, clock edge grid (ns), largest step (ns); the first is the bench as signed off
set variants {
    base       0.25    5
    grid_half  0.125   5
    grid_qtr   0.0625  5
    step_half  0.25    2.5
}

# largest difference from the base run that still counts as the same figure
set tolerances {
    wake_ready    0.05
    wake_settled  0.05
    main_corners  0.05
}

# Two system runs at a time, one core each.
proc start {name grid step} {
    global corner ambient running
    set out build/signoff/convergence.$corner.$name
    set command [list env PERTIF_CLOCK_GRID=$grid PERTIF_MAX_STEP=$step \
                     signoff sim signoff/pertif.toml system --corner $corner \
                     --at iamb=$ambient -j 1 --out $out]
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $name $channel]
    dict set running $name $out
    puts "convergence: $name started, grid $grid ns, step $step ns"
}

proc collect {name channel} {
    global running finished
    append ::output($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    dict set finished $name [list $status [dict get $running $name]]
    dict unset running $name
    set ::done $name
}

pertif::main {
    set running [dict create]
    set finished [dict create]
    set queue $variants
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < 2} {
            set queue [lassign $queue name grid step]
            start $name $grid $step
        }
        vwait ::done
        puts "convergence: $::done finished"
    }

    set results [dict create]
    foreach {name grid step} $variants {
        lassign [dict get $finished $name] status out
        puts "---- $name\n$::output($name)"
        if {$status} {
            error "system run $name failed, see $out"
        }
        dict set results $name [pertif::row_values [file join $out spec values.csv] \
                                    [dict keys $tolerances]]
    }

    set base [dict get $results base]
    puts ""
    puts [format "%-10s %8s %8s  %14s %14s %14s" variant grid_ns step_ns \
              {*}[dict keys $tolerances]]
    set moved {}
    foreach {name grid step} $variants {
        set line [format "%-10s %8s %8s " $name $grid $step]
        foreach row [dict keys $tolerances] {
            set value [dict get $results $name $row]
            append line [format " %14.4f" $value]
            set shift [expr {abs($value - [dict get $base $row])}]
            if {$shift > [dict get $tolerances $row]} {
                lappend moved "$row moved by $shift in $name"
            }
        }
        puts $line
    }
    if {[llength $moved]} {
        error "figures depend on the step: [join $moved {; }]"
    }
    puts "convergence: every figure within its tolerance of the base run"
}
