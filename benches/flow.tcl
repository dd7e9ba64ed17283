# ----------------------------------------------------------------------------
# flow.tcl   Sequencer through the stock flow, then routing and slack
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] lib pertif_bench.tcl]
source [file join [file dirname [info script]] lib pertif_logic.tcl]
source [file join [file dirname [info script]] lib pertif_flow.tcl]

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set libs $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corners [list \
    slow $libs/sky130_fd_sc_hd__ss_100C_1v60.lib \
    fast $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib]

pertif::main {
    set dir [pertif::setting DIR]
    set work [file join $dir flow]

    # flow from the RTL
    set log [file join $dir flow_seq.log]
    if {[catch {exec timeout -k 10 1200 tclsh scripts/flow_seq.tcl $work >& $log}]} {
        error "scripts/flow_seq.tcl failed: [pertif::log_tail $log]"
    }
    set results [file join $work results sky130hd pertif_seq base]
    set reports [file join $work reports sky130hd pertif_seq base]
    set logs    [file join $work logs sky130hd pertif_seq base]

    puts "route_violations = [pertif::route_violations [pertif::read_text [file join $logs 5_2_route.log]] \
                                  [pertif::read_text [file join $reports 5_route_drc.rpt]]]"

    # one corner's Liberty at a time
    foreach {corner liberty} $corners {
        if {![file exists $liberty]} {
            error "no $liberty"
        }
        set script [file join $dir sta_$corner.tcl]
        set channel [open $script w]
        puts -nonewline $channel [pertif::sta_script $liberty $results]
        close $channel

        set log [file join $dir sta_$corner.log]
        if {[catch {exec timeout -k 10 300 openroad -no_init -exit -threads 1 $script >& $log}]} {
            error "OpenSTA failed at the $corner corner: [pertif::log_tail $log]"
        }
        set slacks [pertif::sta_slacks [pertif::read_text $log]]
        puts "setup_slack_${corner}_ns = [dict get $slacks setup]"
        puts "hold_slack_${corner}_ns = [dict get $slacks hold]"
    }
}
