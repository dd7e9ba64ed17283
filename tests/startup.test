# ----------------------------------------------------------------------------
# startup.test   Settle time and start-up checks of the startup bench
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches lib pertif_bench.tcl]

# exponential approach to final from zero, sampled every step
proc approach {final tau step stop} {
    set times {}
    set values {}
    for {set i 0} {$i * $step <= $stop} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend values [expr {$final * (1 - exp(-$t / $tau))}]
    }
    return [list $times $values]
}

# ----------------------------------------------------------------------------
# Settle time
# ----------------------------------------------------------------------------
# 0.5 V with tau = 2 us enters a 1 mV band at tau ln(500) = 12.43 us
test settle-1 {exponential approach, known answer} -body {
    lassign [approach 0.5 2e-6 10e-9 60e-6] times values
    set t [pertif::settle_time $times $values 0.5 1e-3 0]
    expr {abs($t - 2e-6 * log(500)) < 20e-9}
} -result 1

test settle-2 {time counts from start, not from zero} -body {
    lassign [approach 0.5 2e-6 10e-9 60e-6] times values
    set t [pertif::settle_time $times $values 0.5 1e-3 10e-6]
    expr {abs($t - (2e-6 * log(500) - 10e-6)) < 20e-9}
} -result 1

test settle-3 {a late excursion on either side counts} -body {
    set times  {0 1 2 3 4 5 6}
    list [pertif::settle_time $times {0 1 1 1.01 1 1 1} 1 0.005 0] \
         [pertif::settle_time $times {0 1 1 0.99 1 1 1} 1 0.005 0]
} -result {4 4}

test settle-4 {a band twice as wide settles earlier} -body {
    lassign [approach 0.5 2e-6 10e-9 60e-6] times values
    set narrow [pertif::settle_time $times $values 0.5 1e-3 0]
    set wide [pertif::settle_time $times $values 0.5 2e-3 0]
    expr {abs($narrow - $wide - 2e-6 * log(2)) < 20e-9}
} -result 1

test settle-5 {already inside the band at start} -body {
    pertif::settle_time {0 1 2} {1 1 1} 1 0.001 0
} -result 0.0

test settle-6 {still outside at the end fails} -body {
    pertif::settle_time {0 1 2 3} {0 0.5 0.9 0.95} 1 0.001 0
} -returnCodes error -match glob -result {not settled*}

test settle-7 {no samples after start fails} -body {
    pertif::settle_time {0 1 2} {0 1 1} 1 0.001 5
} -returnCodes error -result {no samples after 5}

# ----------------------------------------------------------------------------
# Start-up floor
# ----------------------------------------------------------------------------
test floor-1 {a current above its floor passes} -body {
    pertif::require_at_least current 3.1 2.0
} -result 3.1

test floor-2 {a bias that never started fails} -body {
    pertif::require_at_least current 0.02 2.0
} -returnCodes error -result {current is 0.02, below 2.0}

test floor-3 {a garbled figure fails} -body {
    pertif::require_at_least current nan 2.0
} -returnCodes error -match glob -result {current has no number*}

cleanupTests
