# ----------------------------------------------------------------------------
# trim_table.tcl   Trim sweep tables from the sweep run folders
# ----------------------------------------------------------------------------
# usage: tclsh scripts/trim_table.tcl RUN TABLE DATASHEET COMMIT
#
# RUN is the folder of `signoff sim review/datasheet.toml sweep`, made at
# COMMIT; TABLE is rewritten whole and DATASHEET in its "trim sweep" block.
source [file join [file dirname [info script]] datasheet_procs.tcl]

set temps    {0 27 70}
set ambients {0 100}

# ----------------------------------------------------------------------------
# Table cells and summary
# ----------------------------------------------------------------------------
proc cell {record column} {
    if {[lindex $record 2] eq "failed"} {
        return failed
    }
    return [datasheet::number [lindex $record $column]]
}

# Point counts and the figures of every point that ran.
proc totals {sweeps temps} {
    set totals [dict create total 0 failed 0 unpicked 0 f0 {} peak {} bandwidth {} trimmed {}]
    dict for {corner byambient} $sweeps {
        dict for {ambient points} $byambient {
            foreach record [dict values $points] {
                dict incr totals total
                if {[lindex $record 2] eq "failed"} {
                    dict incr totals failed
                    continue
                }
                dict lappend totals f0 [lindex $record 2]
                dict lappend totals peak [lindex $record 3]
                dict lappend totals bandwidth [lindex $record 4]
            }
            lassign [datasheet::trim_result [dict values $points] $temps] code values
            if {$code eq ""} {
                dict incr totals unpicked
                continue
            }
            foreach value [dict values $values] {
                if {$value ne ""} {
                    dict lappend totals trimmed $value
                }
            }
        }
    }
    return $totals
}

proc summary {totals} {
    dict with totals {
        set text "Of the $total points of the sweep, "
        if {$failed == 0} {
            append text "none failed. "
        } else {
            append text "$failed failed (section 2). "
        }
        if {[llength $f0]} {
            append text "Over the points that ran, f0 spans [range $f0] kHz, the peak\
                [range $peak] dBOhm and the -3 dB bandwidth [range $bandwidth] kHz. "
        }
        if {[llength $trimmed]} {
            append text "With the code of the 27 C search, f0 stays within [range $trimmed] kHz\
                from 0 to 70 C"
            if {$unpicked} {
                append text ", and $unpicked sweeps have no code"
            }
            append text "."
        }
    }
    return [string trim $text]
}

# One sentence for the datasheet.
proc pointer {totals commit date} {
    dict with totals {
        set text "The sweep of $date at commit $commit, recorded in doc/trim_sweep.md, has\
            $total points"
        if {$failed == 0} {
            append text ", none of which failed"
        } else {
            append text ", of which $failed failed"
        }
        if {[llength $trimmed] && $unpicked == 0} {
            append text ", and with the code of the 27 C search f0 stays within\
                [range $trimmed] kHz from 0 to 70 C at every corner and ambient current"
        } elseif {$unpicked} {
            append text ", and $unpicked of its sweeps have no trimmed code"
        }
    }
    return "$text."
}

# Failed points, one line for each run of codes with the same reason.
proc failures {sweeps temps} {
    set lines {}
    dict for {corner byambient} $sweeps {
        dict for {ambient points} $byambient {
            foreach temp $temps {
                set first ""
                for {set code 0} {$code <= 16} {incr code} {
                    set reason ""
                    if {$code < 16} {
                        lassign [dict get $points $temp,$code] - - status reason
                        if {$status ne "failed"} {
                            set reason ""
                        }
                    }
                    if {$first ne "" && $reason ne $open_reason} {
                        set codes $first
                        if {$code - 1 > $first} {
                            append codes " to [expr {$code - 1}]"
                        }
                        lappend lines [list $corner $ambient $temp $codes $open_reason]
                        set first ""
                    }
                    if {$first eq "" && $reason ne ""} {
                        set first $code
                        set open_reason $reason
                    }
                }
            }
        }
    }
    return $lines
}

proc range {values} {
    set values [lsort -real $values]
    return "[datasheet::number [lindex $values 0]] to [datasheet::number [lindex $values end]]"
}

# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------
proc document {sweeps temps commit date summary} {
    set text "# PERTIF trim sweep\n\n"
    append text [datasheet::wrap "This file is generated by scripts/trim_table.tcl from the run\
        of `make trim-sweep` at commit $commit on $date. Rerun the target rather than edit it."]
    append text "\n\n"
    append text [datasheet::wrap "Every trim code is simulated at 0, 27 and 70 C at the corners\
        tt, ss_cold and ff_hot, and at 0 and 100 nA of ambient current, by benches/sweep.tcl\
        (`signoff sim review/datasheet.toml sweep`) in one ngspice run per temperature. All figures come from the extracted core\
        (pertif_core from its layout, with coupling capacitance) and the followers from their\
        schematics. f0 is the peak of v(outp,outn)/i(photodiode), found to 0.25 % as the trim\
        search finds it, and the peak and the -3 dB bandwidth come from a sweep of 400 points\
        a decade, as in the ac bench. The sign-off trim bench reads the trimmed f0 from a\
        sweep of 1000 points a decade instead, so its figures can differ from these by a few\
        tenths of a percent. $summary"]
    append text "\n\n## 1 Trim\n\n"
    append text [datasheet::wrap "The table gives the code that the one-point search at 27 C\
        picks as nearest 100 kHz, and the f0 of that code at each temperature."]
    append text "\n\n"
    set rows {}
    set header [list Corner "Ambient, nA" Code]
    foreach temp $temps {
        lappend header "f0 at $temp C, kHz"
    }
    set notes [dict create]
    dict for {corner byambient} $sweeps {
        dict for {ambient points} $byambient {
            lassign [datasheet::trim_result [dict values $points] $temps] code values reason
            set row [list $corner $ambient $code]
            foreach temp $temps {
                if {$code eq ""} {
                    lappend row ""
                } elseif {[dict get $values $temp] eq ""} {
                    lappend row failed
                } else {
                    lappend row [datasheet::number [dict get $values $temp]]
                }
            }
            lappend rows $row
            if {$reason ne ""} {
                dict lappend notes $reason "$corner at $ambient nA"
            }
        }
    }
    append text [datasheet::table $header {l r r r r r} $rows]
    dict for {reason cases} $notes {
        append text "\n\n[datasheet::wrap "No code is picked for [join $cases {, }], because $reason."]"
    }

    append text "\n\n## 2 Failed points\n\n"
    set failures [failures $sweeps $temps]
    if {[llength $failures] == 0} {
        append text "Every point ran and was measured."
    } else {
        append text [datasheet::wrap "The table lists every point that failed, with its\
            reason. Codes that failed together at one temperature share a line."]
        append text "\n\n"
        append text [datasheet::table {Corner "Ambient, nA" "Temperature, C" Codes Reason} \
            {l r r l l} $failures]
    }

    append text "\n\n## 3 Sweep\n"
    set section 0
    dict for {corner byambient} $sweeps {
        dict for {ambient points} $byambient {
            incr section
            append text "\n### 3.$section $corner, $ambient nA\n\n"
            append text [datasheet::wrap "The table gives f0, peak and -3 dB bandwidth of every\
                code at $corner with $ambient nA of ambient current."]
            append text "\n\n"
            set header {Code}
            foreach figure {"f0, kHz" "Peak, dBOhm" "Bandwidth, kHz"} {
                foreach temp $temps {
                    lappend header "[lindex [split $figure ,] 0] $temp C"
                }
            }
            set rows {}
            for {set code 0} {$code < 16} {incr code} {
                set row [list $code]
                foreach column {2 3 4} {
                    foreach temp $temps {
                        lappend row [cell [dict get $points $temp,$code] $column]
                    }
                }
                lappend rows $row
            }
            append text [datasheet::table $header [lrepeat 10 r] $rows]
            append text "\n\nf0 and bandwidth are in kHz and the peak in dBOhm.\n"
        }
    }
    return $text
}

pertif::main {
    lassign $argv run table datasheet_doc commit
    if {[llength $argv] != 4} {
        error "usage: tclsh scripts/trim_table.tcl RUN TABLE DATASHEET COMMIT"
    }
    if {![file isdirectory $run]} {
        error "no run folder $run"
    }
    set date    [clock format [file mtime $run] -format %Y-%m-%d]
    set sweeps  [datasheet::sweeps $run $temps $ambients]
    set totals  [totals $sweeps $temps]
    set summary [summary $totals]

    datasheet::write_text $table [document $sweeps $temps $commit $date $summary]
    set opening "scripts/trim_table.tcl from [datasheet::shown_path $run] at $commit"
    set text [datasheet::replace_block [datasheet::read_text $datasheet_doc] "trim sweep" \
        $opening [datasheet::wrap [pointer $totals $commit $date]]]
    datasheet::write_text $datasheet_doc $text
    puts "trim-sweep: $table and the trim sweep block of $datasheet_doc from $run at $commit"
    puts "trim-sweep: $summary"
}
