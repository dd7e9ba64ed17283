#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# flow_seq.tcl   Sequencer through the stock OpenROAD flow
# ----------------------------------------------------------------------------
# usage: tclsh scripts/flow_seq.tcl ?WORK_FOLDER?

set root [file dirname [file dirname [file normalize [info script]]]]
foreach {name default} {PDK_ROOT /opt/pdk FLOW_HOME /opt/orfs/flow} {
    if {![info exists env($name)] || $env($name) eq ""} {
        set env($name) $default
    }
}
set work [file join $root build flow]
if {[llength $argv] > 0} { set work [file normalize [lindex $argv 0]] }
set libs $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

proc fail {message} {
    puts stderr "flow_seq: $message"
    exit 1
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

foreach path [list $env(FLOW_HOME)/Makefile $libs/sky130_fd_sc_hd__ss_100C_1v60.lib \
                  $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib] {
    if {![file exists $path]} {
        fail "no $path"
    }
}

# A rerun must never time a stale database.
file delete -force $work
file mkdir $work

# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------
# PD is resynchronised and COUNT is static while the count runs, so a fifth
# of the period at every port is ample and still keeps each port timed.
write_file [file join $work pertif_seq.sdc] {current_design pertif_seq

set period 1000.0
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_input_delay  $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05
}

# ----------------------------------------------------------------------------
# Flow settings
# ----------------------------------------------------------------------------
write_file [file join $work config.mk] [subst {export DESIGN_NAME       = pertif_seq
export DESIGN_NICKNAME   = pertif_seq
export PLATFORM          = sky130hd

export VERILOG_FILES     = $root/rtl/pertif_seq.sv
export SDC_FILE          = $work/pertif_seq.sdc

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $libs/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib

export DIE_AREA          = 0 0 50 50
export CORE_AREA         = 5 5 45 45

export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100
}]

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------
set log [file join $work flow.log]
set status [catch {
    exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $work config.mk] \
        WORK_HOME=$work FLOW_VARIANT=base NUM_CORES=2 >& $log
}]
if {$status} {
    fail "make failed, see $log"
}

set results [file join $work results sky130hd pertif_seq base]
foreach name {6_final.odb 6_final.sdc 6_final.spef} {
    if {![file exists [file join $results $name]]} {
        fail "no $name in $results"
    }
}

# Any error line of any step fails the flow, whatever make's status.
set logs [glob -nocomplain -directory [file join $work logs sky130hd pertif_seq base] *.log]
if {[llength $logs] == 0} {
    fail "no step logs in $work/logs"
}
foreach path $logs {
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {^\s*(\[ERROR|ERROR:|Error:)} $line]} {
            fail "[file tail $path]: $line"
        }
    }
}
puts "flow_seq: wrote $results/6_final.odb"
