# ----------------------------------------------------------------------------
# all.tcl   Runs every test file and prints the totals
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set passed 0
set failed 0
set skipped 0
foreach file [lsort [glob -directory [file dirname [file normalize [info script]]] *.test]] {
    catch {exec tclsh $file 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total p s f]} {
        puts "[file tail $file]: no totals"
        incr failed
        continue
    }
    incr passed $p
    incr skipped $s
    incr failed $f
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed ? 1 : 0}]
