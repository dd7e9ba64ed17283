# ----------------------------------------------------------------------------
# datasheet_plots.tcl   Typical performance curves drawn with gnuplot
# ----------------------------------------------------------------------------
# usage: tclsh scripts/datasheet_plots.tcl SWEEP RESPONSE SYSTEM DATASHEET COMMIT
#
# SWEEP, RESPONSE and SYSTEM are the run folders of the sweep, response and
# system benches, made at COMMIT.  The pictures go beside DATASHEET, whose
# "curves" block is rewritten.
source [file join [file dirname [info script]] datasheet_procs.tcl]

set work     build/datasheet
set temps    {0 27 70}
set size     {640 400}
set largest  60000
set colours  {tt #1f5fa8 ss_cold #2e8b57 ff_hot #c0392b}
set dashes   {tt 1 ss_cold 2 ff_hot 3}

# ----------------------------------------------------------------------------
# Data from the run folders
# ----------------------------------------------------------------------------
# Run folder of a bench at each corner with no ambient current.
proc corner_folders {run bench {corners ""}} {
    if {$corners eq ""} {
        set corners $datasheet::corners
    }
    set folders [datasheet::run_folders $run $bench]
    set result [dict create]
    foreach corner $corners {
        if {![dict exists $folders $corner 0]} {
            error "no $bench run at $corner with 0 nA under $run"
        }
        dict set result $corner [dict get $folders $corner 0]
    }
    return $result
}

proc write_data {path lines} {
    datasheet::write_text $path "[join $lines \n]\n"
    return $path
}

# ----------------------------------------------------------------------------
# gnuplot
# ----------------------------------------------------------------------------
proc gnuplot {script png} {
    global work size largest
    set path [file join $work [file rootname [file tail $png]].gp]
    set text "set terminal pngcairo size [join $size ,] font 'sans,9' noenhanced\n"
    append text "set output '$png'\nset grid lc rgb '#d0d0d0'\nset key box opaque\n"
    append text $script
    append text "unset output\n"
    datasheet::write_text $path $text
    file delete -force $png

    # a curve whose points all failed is left out with a warning; the
    # failures are listed in the trim sweep tables
    catch {exec gnuplot $path 2>@1} output
    foreach line [split $output \n] {
        if {[string trim $line] ne "" && ![string match "*Skipping data file with no valid points*" $line]} {
            error "gnuplot on $path: $output"
        }
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
    if {[file size $png] > $largest} {
        error "$png is [file size $png] bytes, above $largest"
    }
}

proc response_plot {folders png} {
    global colours dashes
    set plots {}
    foreach code {0 8 15} colour {#1f5fa8 #2e8b57 #c0392b} {
        lappend plots "NaN with lines lw 2 lc rgb '$colour' title 'code $code'"
    }
    foreach corner $datasheet::corners {
        lappend plots "NaN with lines lw 1.5 lc rgb 'black' dt [dict get $dashes $corner] title '$corner'"
    }
    foreach corner $datasheet::corners {
        set path [file join [dict get $folders $corner] response.dat]
        pertif::read_wave $path 3
        foreach colour {#1f5fa8 #2e8b57 #c0392b} column {2 4 6} {
            lappend plots "'$path' using 1:$column with lines lw 1.5\
                lc rgb '$colour' dt [dict get $dashes $corner] notitle"
        }
    }
    set script "set logscale x\nset xrange \[1e4:1e6\]\nset yrange \[60:105\]\n"
    append script "set format x '%.0s%c'\nset xlabel 'Frequency (Hz)'\n"
    append script "set ylabel 'v(outp,outn) / i(photodiode) (dBOhm)'\n"
    append script "set key bottom center vertical maxrows 3\n"
    append script "plot [join $plots ", \\\n     "]\n"
    gnuplot $script $png
}

proc f0_code_plot {sweeps png} {
    global work colours
    set lines {}
    for {set code 0} {$code < 16} {incr code} {
        set line $code
        foreach corner $datasheet::corners {
            set record [dict get $sweeps $corner 0 27,$code]
            lappend line [expr {[lindex $record 2] eq "failed" ? "?" : [lindex $record 2]}]
        }
        lappend lines $line
    }
    set data [write_data [file join $work f0_code.dat] $lines]
    set plots {}
    foreach corner $datasheet::corners column {2 3 4} {
        lappend plots "'$data' using 1:$column with linespoints lw 1.5 pt 7 ps 0.6\
            lc rgb '[dict get $colours $corner]' title '$corner'"
    }
    set script "set datafile missing '?'\nset xrange \[-0.5:15.5\]\nset xtics 0,1,15\n"
    append script "set xlabel 'TRIM code'\nset ylabel 'f0 at 27 C (kHz)'\n"
    append script "set key top left\n"
    append script "plot [join $plots {, }], 100 with lines lc rgb '#808080' dt 2 title '100 kHz'\n"
    gnuplot $script $png
}

proc f0_temp_plot {sweeps png} {
    global work colours temps
    set lines {}
    foreach temp $temps {
        set line $temp
        foreach corner $datasheet::corners {
            foreach ambient {0 100} {
                lassign [datasheet::trim_result [dict values [dict get $sweeps $corner $ambient]] $temps] \
                    code values
                if {$code eq "" || [dict get $values $temp] eq ""} {
                    lappend line ?
                } else {
                    lappend line [dict get $values $temp]
                }
            }
        }
        lappend lines $line
    }
    set data [write_data [file join $work f0_temp.dat] $lines]
    set plots {}
    set column 2
    foreach corner $datasheet::corners {
        foreach ambient {0 100} dash {1 2} {
            lappend plots "'$data' using 1:$column with linespoints lw 1.5 pt 7 ps 0.6 dt $dash\
                lc rgb '[dict get $colours $corner]' title '$corner, $ambient nA'"
            incr column
        }
    }
    set script "set datafile missing '?'\nset xrange \[-5:75\]\nset yrange \[85:115\]\n"
    append script "set xlabel 'Temperature (C)'\nset ylabel 'Trimmed f0 (kHz)'\n"
    append script "set key top right maxrows 3\n"
    append script "plot [join $plots {, }]\n"
    gnuplot $script $png
}

proc wake_plot {folder png} {
    global work
    set path [file join $folder system.dat]
    set release [datasheet::release_time [file join $folder system.sp]]
    lassign [pertif::read_wave $path 5] times diff ready pre
    set lines {}
    foreach t $times d $diff r $ready p $pre {
        lappend lines [format "%.5f %.6g %.4g %.4g" [expr {($t - $release) * 1e6}] \
            [expr {$d * 1e3}] $r $p]
    }
    set data [write_data [file join $work wake.dat] $lines]
    set stop [format %.0f [expr {([lindex $times end] - $release) * 1e6}]]
    set script "set multiplot layout 2,1\nset xrange \[-5:$stop\]\nunset key\n"
    append script "set lmargin 10\nset format x ''\nset ylabel 'v(outp,outn) (mV)'\n"
    append script "plot '$data' using 1:2 with lines lw 1 lc rgb '#1f5fa8'\n"
    append script "set key center right\nset format x '%g'\nset xlabel 'Time from PD release (us)'\n"
    append script "set ylabel 'Level (V)'\nset yrange \[-0.2:2.2\]\n"
    append script "plot '$data' using 1:4 with lines lw 1.5 lc rgb '#2e8b57' title 'PRE',\
        '$data' using 1:3 with lines lw 1.5 lc rgb '#c0392b' title 'READY'\n"
    append script "unset multiplot\n"
    gnuplot $script $png
}

# ----------------------------------------------------------------------------
# Pictures and their captions
# ----------------------------------------------------------------------------
pertif::main {
    lassign $argv sweep_run response_run system_run datasheet_doc commit
    if {[llength $argv] != 5} {
        error "usage: tclsh scripts/datasheet_plots.tcl SWEEP RESPONSE SYSTEM DATASHEET COMMIT"
    }
    if {[catch {exec gnuplot --version}]} {
        error "gnuplot is not installed"
    }
    file mkdir $work
    set doc_dir [file dirname $datasheet_doc]

    set sweeps [datasheet::sweeps $sweep_run $temps {0 100}]

    set wake_folder [dict get [corner_folders $system_run system tt] tt]
    response_plot [corner_folders $response_run response] [file join $doc_dir datasheet_response.png]
    f0_code_plot $sweeps [file join $doc_dir datasheet_f0_code.png]
    f0_temp_plot $sweeps [file join $doc_dir datasheet_f0_temp.png]
    wake_plot $wake_folder [file join $doc_dir datasheet_wake.png]

    set sweep_shown    [datasheet::shown_path $sweep_run]
    set response_shown [datasheet::shown_path $response_run]
    set system_shown   [datasheet::shown_path $system_run]
    set count [datasheet::deck_count [file join $wake_folder system.sp]]

    set body ""
    foreach {png alt caption} [list \
        datasheet_response.png "Transimpedance against frequency" \
        "Figure 1 gives the transimpedance at codes 0, 8 and 15 with no ambient current at\
         tt (solid), ss_cold (dashed) and ff_hot (dotted), from the response bench in\
         $response_shown at commit $commit, on the extracted core." \
        datasheet_f0_code.png "Centre frequency against trim code" \
        "Figure 2 gives f0 at 27 C against the trim code at the three corners with no ambient\
         current, from the trim sweep in $sweep_shown at commit $commit, on the extracted core." \
        datasheet_f0_temp.png "Trimmed centre frequency against temperature" \
        "Figure 3 gives the f0 of the code that the search at 27 C picks, from 0 to 70 C at the\
         three corners and at 0 and 100 nA of ambient current, from the same trim sweep, on the\
         extracted core." \
        datasheet_wake.png "Wake transient" \
        "Figure 4 gives v(outp,outn), PRE and READY at tt with no ambient current and COUNT =\
         $count, from PD release to the end of the input burst, from the system bench in\
         $system_shown at commit $commit, on the extracted core with the other blocks\
         from their schematics and the sequencer as logic."] {
        append body "!\[$alt\]($png)\n\n[datasheet::wrap $caption]\n\n"
    }
    set opening "scripts/datasheet_plots.tcl at $commit"
    set text [datasheet::replace_block [datasheet::read_text $datasheet_doc] curves $opening \
        [string trimright $body]]
    datasheet::write_text $datasheet_doc $text
    puts "datasheet: four curves beside $datasheet_doc"
}
