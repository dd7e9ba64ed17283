# ----------------------------------------------------------------------------
# sweep.tcl   Every trim code at 0, 27 and 70 C
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] lib pertif_bench.tcl]

set temps {0 27 70}

pertif::main {
    set records {}
    foreach temp $temps {
        set text [pertif::filter_deck "PERTIF trim sweep at $temp C" 0 "dc {iamb} ac 1" $temp]
        append text ".control\nset num_threads=1\n"
        for {set code 0} {$code < 16} {incr code} {
            append text [pertif::alter_code $code]
            append text [pertif::f0_lines $code]
            append text [pertif::band_lines $code]
            append text "destroy all\n"
        }
        append text ".endc\n.end\n"

        # a run that fails still gives a record for each of its codes
        if {[catch {pertif::run sweep_$temp $text} output]} {
            for {set code 0} {$code < 16} {incr code} {
                lappend records [list $temp $code failed $output]
            }
            continue
        }
        for {set code 0} {$code < 16} {incr code} {
            lappend records [pertif::sweep_record $output $temp $code]
        }
    }

    set channel [open [file join [pertif::setting DIR] sweep.txt] w]
    puts $channel "# temp_c code f0_khz peak_dbohm bw_khz"
    set failures 0
    foreach record $records {
        puts $channel $record
        if {[lindex $record 2] eq "failed"} {
            incr failures
        }
    }
    close $channel

    puts "sweep_points = [llength $records]"
    puts "sweep_failures = $failures"
    if {$failures} {
        error "$failures of [llength $records] sweep points failed, see sweep.txt"
    }
}
