#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# clock_pwl.tcl   Types out the CLK source lines of the plain decks
# ----------------------------------------------------------------------------
# usage: tclsh scripts/clock_pwl.tcl
# Prints the lines that benches/vdds.sp, review/pd_midcount.sp and
# review/pgate_fast.sp carry between their "CLK source" markers;
# tests/bench.test checks that they match.  The Tcl benches call pertif::clock_source directly.

source [file join [file dirname [file dirname [file normalize [info script]]]] \
    benches lib pertif_bench.tcl]
puts -nonewline [pertif::clock_source]
