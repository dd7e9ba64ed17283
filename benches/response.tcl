# ----------------------------------------------------------------------------
# response.tcl   Transimpedance against frequency at codes 0, 8 and 15
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] lib pertif_bench.tcl]

set codes {0 8 15}

pertif::main {
    set text [pertif::filter_deck "PERTIF response at codes [join $codes {, }]" 0 "dc {iamb} ac 1"]
    append text ".control\nset num_threads=1\nsave outp outn\n"
    set vectors {}
    foreach code $codes {
        append text [pertif::alter_code $code]
        append text "ac dec 100 10k 1meg\n"
        append text "let z = db(v(outp)-v(outn))\n"
        append text "let pk = -1\n"
        append text "meas ac pk max z\n"
        append text "echo \"peak_code${code}_dbohm = \$&pk\"\n"

        # each ac run opens a plot of its own, ac1 to ac3 in this deck
        lappend vectors ac[expr {[llength $vectors] + 1}].z
    }
    append text "wrdata response.dat [join $vectors]\n"
    append text ".endc\n.end\n"

    set output [pertif::run response $text]
    set names {}
    foreach code $codes {
        lappend names peak_code${code}_dbohm
    }
    set figures [pertif::figures $output $names]
    lassign [pertif::read_wave [file join [pertif::setting DIR] response.dat] [llength $codes]] frequencies
    if {[lindex $frequencies 0] > 10e3 * 1.001 || [lindex $frequencies end] < 1e6 * 0.999} {
        error "response.dat does not cover 10 kHz to 1 MHz"
    }
    foreach name $names {
        puts "$name = [dict get $figures $name]"
    }
}
