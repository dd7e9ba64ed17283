# ----------------------------------------------------------------------------
# pertif_flow.tcl   Route and timing reports of the sequencer flow
# ----------------------------------------------------------------------------

namespace eval pertif {}

# ----------------------------------------------------------------------------
# Detailed route
# ----------------------------------------------------------------------------
# Violations left by the detailed router: the last count in its log, which
# the DRC report it wrote must list entry by entry.  A router that did not
# complete, a log with no count, a report line of another form and a report
# that disagrees with the log are errors.
proc pertif::route_violations {log report} {
    if {![regexp {Complete detail routing} $log]} {
        error "the route log does not say that detailed routing completed"
    }
    set counts [regexp -all -inline -line {Number of violations = (\d+)\.?\s*$} $log]
    if {[llength $counts] == 0} {
        error "the route log gives no number of violations"
    }
    set logged [scan [lindex $counts end] %d]

    set listed 0
    foreach line [split $report \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type:\s*\S} $line]} {
            incr listed
        } elseif {![regexp {^\s+\S} $line]} {
            error "route report line not understood: '$line'"
        }
    }
    if {$listed != $logged} {
        error "the route log ends with $logged violations but its report lists $listed"
    }
    return $logged
}

# ----------------------------------------------------------------------------
# Static timing
# ----------------------------------------------------------------------------
# OpenSTA commands for one corner of the final database.  Each report follows
# a marker line, so that a missing or cut report is seen.
proc pertif::sta_script {liberty results} {
    set text ""
    append text "read_liberty $liberty\n"
    append text "read_db [file join $results 6_final.odb]\n"
    append text "read_sdc [file join $results 6_final.sdc]\n"
    append text "read_spef [file join $results 6_final.spef]\n"
    append text "set_propagated_clock \[all_clocks\]\n"
    append text "set_timing_derate -early 0.95\n"
    append text "set_timing_derate -late 1.05\n"
    foreach {marker command} {
        check_setup "check_setup -verbose"
        setup       "report_checks -path_delay max -group_path_count 1 -digits 4"
        hold        "report_checks -path_delay min -group_path_count 1 -digits 4"
    } {
        append text "puts \"== $marker\"\n$command\n"
    }
    append text "puts \"== end\"\n"
    return $text
}

# Lines of the text between the marker "== name" and the next marker.
proc pertif::sta_section {lines name} {
    set start [lsearch -exact $lines "== $name"]
    if {$start < 0 || [lsearch -exact [lrange $lines [expr {$start + 1}] end] "== $name"] >= 0} {
        error "timing report has no single '$name' section"
    }
    set section {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string match "== *" $line]} {
            return $section
        }
        lappend section $line
    }
    error "timing report ends inside its '$name' section"
}

# Worst slack of one report_checks section, every path of the given type
# (max or min).  Each path needs its start point, type and slack line, and
# the sign of the slack must agree with MET or VIOLATED.
proc pertif::worst_slack {section type} {
    set starts 0
    set worst ""
    set count 0
    foreach line $section {
        if {[regexp {No paths found} $line]} {
            error "no $type paths found"
        }
        if {[regexp {^Startpoint:} $line]} {
            incr starts
        }
        if {[regexp {^Path Type:\s*(\S+)} $line -> found] && $found ne $type} {
            error "a $found path among the $type paths"
        }
        if {[regexp {slack \(} $line]} {
            if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value verdict]
                || ![string is double -strict $value]} {
                error "slack line not understood: '[string trim $line]'"
            }
            if {($verdict eq "MET") != ($value >= 0)} {
                error "slack $value marked $verdict"
            }
            incr count
            if {$worst eq "" || $value < $worst} {
                set worst $value
            }
        }
    }
    if {$count == 0} {
        error "no $type slack in the timing report"
    }
    if {$count != $starts} {
        error "$starts $type paths but $count slack lines"
    }
    return $worst
}

# Worst setup and hold slack from the output of pertif::sta_script.
# check_setup must print nothing: an unconstrained endpoint, an unclocked
# register or a missing delay is an error, never a slack.
proc pertif::sta_slacks {text} {
    set lines [split $text \n]
    foreach line $lines {
        if {[regexp {\[ERROR|^Error} $line]} {
            error "OpenSTA: [string trim $line]"
        }
    }
    foreach marker {check_setup setup hold end} {
        set index($marker) [lsearch -exact $lines "== $marker"]
        if {$index($marker) < 0} {
            error "timing report has no '$marker' section"
        }
    }
    if {!($index(check_setup) < $index(setup) && $index(setup) < $index(hold)
          && $index(hold) < $index(end))} {
        error "timing report sections out of order"
    }
    foreach line [pertif::sta_section $lines check_setup] {
        if {[string trim $line] ne ""} {
            error "check_setup: [string trim $line]"
        }
    }
    return [dict create \
                setup [pertif::worst_slack [pertif::sta_section $lines setup] max] \
                hold  [pertif::worst_slack [pertif::sta_section $lines hold] min]]
}
