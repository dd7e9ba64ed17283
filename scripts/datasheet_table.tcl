# ----------------------------------------------------------------------------
# datasheet_table.tcl   Electrical characteristics from a sign-off run
# ----------------------------------------------------------------------------
# usage: tclsh scripts/datasheet_table.tcl RUN DOC [COMMIT]
#
# RUN is the folder of `signoff run signoff/pertif.toml` (build/signoff/pertif).
# Without COMMIT, the commit is that of the checkout which holds RUN.
source [file join [file dirname [info script]] datasheet_procs.tcl]

# ----------------------------------------------------------------------------
# Rows in datasheet order: name, parameter, conditions, source
# ----------------------------------------------------------------------------
set rows {
    f0_trimmed          "Centre frequency, trimmed"       "code of the 27 C search, 0 to 70 C"          "extracted core"
    peak_transimpedance "Peak transimpedance"             "each code, untrimmed"                        "extracted core"
    bandwidth           "-3 dB bandwidth"                 "each code, untrimmed"                        "extracted core"
    bandwidth_spread    "Bandwidth spread over the codes" "largest against smallest"                    "extracted core"
    trim_span_down      "Trim span down"                  "1 - f0(code 0) / f0(code 8)"                 "extracted core"
    trim_span_up        "Trim span up"                    "f0(code 15) / f0(code 8) - 1"                "extracted core"
    thd                 "Total harmonic distortion"       "50 nA peak at 100 kHz, trimmed"              "extracted core"
    output_noise        "Output noise"                    "1 kHz to 1 MHz, .noise estimate"             "extracted core"
    output_noise_goal   "Output noise, own goal"          "1 kHz to 1 MHz, .noise estimate"             "extracted core"
    main_corners        "Transimpedance at 100 kHz"       "whole IP woken by the sequencer"             "extracted core and schematics"
    main_typical        "Transimpedance at 100 kHz"       "the same, tt only"                           "extracted core and schematics"
    active_current      "Active supply current"           "tt, code 8, READY high, reference excluded"  "extracted core and schematics"
    powerdown_current   "Power-down supply current"       "PD high, clock running, reference off"       "extracted core and schematics"
    wake_ready          "Wake time"                       "PD falling to READY rising, COUNT = @count"  "extracted core and schematics"
    wake_settled        "Output error at READY"           "against the settled baseline"                "extracted core and schematics"
    wake_ready_fast     "Wake time, FAST boost"           "the same, own row of 30 us"                  "extracted core and schematics"
    wake_settled_fast   "Output error at READY, FAST"     "the same, own row of 1 mV"                   "extracted core and schematics"
    boost_settled       "Output error after PRE"          "core woken by sources, code 8, dark"         "extracted core"
    buffer_stability    "Follower phase margin"           "2 pF load"                                   "schematic"
    buffer_gain         "Follower gain at 100 kHz"        "2 pF load, input at the level of P"          "schematic"
    buffer_headroom     "Follower shunt device VDS"       "every code, in thermal voltages"             "extracted core and schematics"
    bias_startup        "Bias start-up time"              "VDDA ramp of 10 us, V(P) within 1 mV"        "extracted core"
    triode_overdrive    "Overdrive of M2 and M3"          "codes 0, 8 and 15"                           "extracted core"
    diode_feed_headroom "Headroom of the gate-bias feed"  "VDDA - VG, codes 0, 8 and 15"                "extracted core"
    vdds_droop          "Dip of the sequencer supply"     "wake with the clock running"                 "schematic"
    trim_code_mismatch  "Code picked by the search"       "10 mismatch samples at each corner"          "extracted core"
    peak_transimpedance_mismatch "Peak transimpedance"    "tt, 20 mismatch samples"                     "extracted core"
    bandwidth_mismatch  "-3 dB bandwidth"                 "tt, 20 mismatch samples"                     "extracted core"
    bandwidth_spread_mismatch "Bandwidth spread"          "tt, 20 mismatch samples"                     "extracted core"
    f0_trimmed_mismatch "Centre frequency, trimmed"       "tt, 10 mismatch samples, 0 and 70 C"         "extracted core"
    model_f0            "Model f0 against transistors"    "codes 0, 8 and 15"                           "model and extracted core"
    sequencer_bench     "Sequencer testbench failures"    "COUNT 0 to 3, 16, 24, 48, 63, PD cases"      "RTL in the model"
    sequencer_reset     "Unknown outputs after reset"     "RTL and synthesised netlist"                 "RTL and gate netlist"
    sequencer_routed    "Sequencer route violations"      "stock flow, sky130_fd_sc_hd"                 "routed sequencer"
    sequencer_setup_slow "Sequencer setup slack"          "slow Liberty, 1 MHz, 5 % derate"             "routed sequencer"
    sequencer_hold_slow "Sequencer hold slack"            "slow Liberty, 5 % derate"                    "routed sequencer"
    sequencer_setup_fast "Sequencer setup slack"          "fast Liberty, 1 MHz, 5 % derate"             "routed sequencer"
    sequencer_hold_fast "Sequencer hold slack"            "fast Liberty, 5 % derate"                    "routed sequencer"
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
proc characteristics {run commit rows} {
    set figures [datasheet::row_figures [file join $run spec values.csv]]
    set limits  [datasheet::limits [datasheet::read_table [file join $run spec table.md]] $figures]
    set count   [datasheet::wake_count $run]

    set names {}
    foreach {name - - -} $rows {
        lappend names $name
    }
    foreach name [dict keys $figures] {
        if {$name ni $names} {
            error "row $name of the run has no line in the datasheet table"
        }
    }

    set lines {}
    set empty {}
    set missed {}
    foreach {name parameter conditions source} $rows {
        set conditions [string map [list @count $count] $conditions]
        if {![dict exists $figures $name]} {
            lappend lines [list $parameter $conditions "" "" "" "" "" "" $source]
            lappend empty $name
            continue
        }
        lassign [datasheet::spread [dict get $figures $name points]] low typical high
        set limit  [dict get $limits $name limit]
        set status [dict get $limits $name status]
        if {[string match "*stretch*" $status]} {
            append limit " (stretch)"
        }
        if {![string match "met*" $status]} {
            lappend missed "$name ($status)"
        }
        set points [dict get $figures $name points]
        lappend lines [list $parameter $conditions [datasheet::ambients $points] \
            [datasheet::number $low] \
            [datasheet::number $typical] [datasheet::number $high] $limit \
            [dict get $figures $name unit] $source]
    }

    set shown [datasheet::shown_path $run]
    set text [datasheet::wrap "The table gives the figures of the sign-off run in $shown\
        (`signoff run signoff/pertif.toml` at commit $commit). Minimum and maximum are taken\
        over the three corners and every code, temperature, ambient current and sample that\
        the row runs, and typical is the median at tt."]
    append text "\n\n"
    append text [datasheet::table \
        {Parameter Conditions "Ambient, nA" Min Typ Max Limit Unit Source} {l l r r r r l l l} $lines]
    append text "\n\n"
    set notes ""
    if {[llength $empty]} {
        append notes "The run has no figure for [join $empty {, }], so those cells are empty. "
    }
    if {[llength $missed]} {
        append notes "The run did not meet [join $missed {, }]."
    } else {
        append notes "The run met every row with a figure."
    }
    return "$text[datasheet::wrap $notes]"
}

pertif::main {
    lassign $argv run doc commit
    if {$run eq "" || $doc eq "" || [llength $argv] > 3} {
        error "usage: tclsh scripts/datasheet_table.tcl RUN DOC \[COMMIT\]"
    }
    if {$commit eq ""} {
        set commit [datasheet::commit_of $run]
    }
    set body [characteristics $run $commit $rows]
    set opening "scripts/datasheet_table.tcl from [datasheet::shown_path $run] at $commit"
    set text [datasheet::replace_block [datasheet::read_text $doc] characteristics $opening $body]
    datasheet::write_text $doc $text
    puts "datasheet-table: characteristics of $doc from $run at $commit"
}
