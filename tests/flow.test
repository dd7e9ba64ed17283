# ----------------------------------------------------------------------------
# flow.test   Route and timing reports of the sequencer flow
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches lib pertif_bench.tcl]
source [file join [file dirname $here] benches lib pertif_logic.tcl]
source [file join [file dirname $here] benches lib pertif_flow.tcl]

proc case {name} {
    global here
    return [pertif::read_text [file join $here cases $name]]
}

# ----------------------------------------------------------------------------
# Detailed route
# ----------------------------------------------------------------------------
test route-1 {the last count is taken, not the largest: 9, 14, then 0} -body {
    pertif::route_violations [case route_clean.log] [case route_clean.rpt]
} -result 0

test route-2 {the last count is taken, not the smallest: 6, 3, then 2} -body {
    pertif::route_violations [case route_two_left.log] [case route_two_left.rpt]
} -result 2

test route-3 {a count that rises at the end is taken as well} -body {
    set log [string map {"= 6." "= 1." "= 3." "= 1."} [case route_two_left.log]]
    pertif::route_violations $log [case route_two_left.rpt]
} -result 2

test route-4 {a report that lists fewer violations than the log fails} -body {
    pertif::route_violations [case route_two_left.log] [case route_clean.rpt]
} -returnCodes error -result {the route log ends with 2 violations but its report lists 0}

test route-5 {a clean log with violations in the report fails} -body {
    pertif::route_violations [case route_clean.log] [case route_two_left.rpt]
} -returnCodes error -result {the route log ends with 0 violations but its report lists 2}

test route-6 {a log of a router that did not complete fails} -body {
    set log [string map {"Complete detail routing" "Start detail routing"} [case route_clean.log]]
    pertif::route_violations $log [case route_clean.rpt]
} -returnCodes error -match glob -result {*does not say that detailed routing completed}

test route-7 {a log with no count fails} -body {
    pertif::route_violations "\[INFO DRT-0198\] Complete detail routing.\n" ""
} -returnCodes error -result {the route log gives no number of violations}

test route-8 {a garbled report fails} -body {
    pertif::route_violations [case route_two_left.log] [case route_garbled.rpt]
} -returnCodes error -match glob -result {route report line not understood*}

test route-9 {an empty log fails} -body {
    pertif::route_violations "" ""
} -returnCodes error -match glob -result {*does not say*}

# ----------------------------------------------------------------------------
# Static timing
# ----------------------------------------------------------------------------
test sta-1 {worst of two paths, the worse one second in each section} -body {
    pertif::sta_slacks [case sta_slow.log]
} -result {setup 797.4994 hold 0.6782}

test sta-2 {worst of two paths, the worse one first in each section} -body {
    pertif::sta_slacks [case sta_fast.log]
} -result {setup 799.0457 hold 0.1976}

test sta-3 {a negative slack is kept as it is} -body {
    pertif::sta_slacks [case sta_violated.log]
} -result {setup 797.3892 hold -0.0421}

test sta-4 {an unconstrained endpoint fails} -body {
    pertif::sta_slacks [case sta_unconstrained.log]
} -returnCodes error -result {check_setup: Warning: There are 2 unconstrained endpoints.}

test sta-5 {no paths fails, never a slack of 0} -body {
    pertif::sta_slacks [case sta_no_paths.log]
} -returnCodes error -result {no max paths found}

test sta-6 {a report cut short fails} -body {
    pertif::sta_slacks [case sta_cut.log]
} -returnCodes error -result {timing report has no 'end' section}

test sta-7 {hold paths in the setup section fail} -body {
    pertif::sta_slacks [string map {"Path Type: max" "Path Type: min"} [case sta_slow.log]]
} -returnCodes error -result {a min path among the max paths}

test sta-8 {a garbled slack fails} -body {
    pertif::sta_slacks [string map {"0.6782   slack" "0.67B2   slack"} [case sta_slow.log]]
} -returnCodes error -match glob -result {slack line not understood*}

test sta-9 {a slack whose sign disagrees with its verdict fails} -body {
    pertif::sta_slacks [string map {"-0.0421   slack" "0.0421   slack"} [case sta_violated.log]]
} -returnCodes error -result {slack 0.0421 marked VIOLATED}

test sta-10 {a path without its slack line fails} -body {
    pertif::sta_slacks [string map {"199.4101   slack (MET)" ""} [case sta_slow.log]]
} -returnCodes error -result {2 min paths but 1 slack lines}

test sta-11 {an OpenROAD error fails} -body {
    pertif::sta_slacks "\[ERROR ORD-0001\] cannot read 6_final.odb\n[case sta_slow.log]"
} -returnCodes error -match glob -result {OpenSTA: *ORD-0001*}

test sta-12 {sections out of order fail} -body {
    set text [string map {"== setup" "== hold" "== hold" "== setup"} [case sta_slow.log]]
    pertif::sta_slacks $text
} -returnCodes error -result {timing report sections out of order}

test sta-13 {the script loads one Liberty, the derate and the final database} -body {
    set text [pertif::sta_script /kit/slow.lib /run/results]
    list [regexp -all {read_liberty} $text] [regexp {read_liberty /kit/slow.lib\n} $text] \
        [regexp {set_timing_derate -early 0.95\n} $text] [regexp {set_timing_derate -late 1.05\n} $text] \
        [regexp {read_db /run/results/6_final.odb} $text] [regexp {read_spef /run/results/6_final.spef} $text]
} -result {1 1 1 1 1 1}

cleanupTests
