# ----------------------------------------------------------------------------
# thd.tcl   Distortion of a 50 nA, 100 kHz input at the trimmed code
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] lib pertif_bench.tcl]

pertif::main {
    set code [pertif::search]

    set text [pertif::filter_deck "PERTIF distortion at code $code" $code \
                  "dc 0 sin({iamb} $pertif::amplitude $pertif::f_signal)"]
    append text ".options reltol=1e-4 abstol=1e-15 vntol=1e-8\n"
    append text ".control\nset num_threads=1\n"
    append text "save outp outn\n"
    append text "tran 10n 120u 0 10n\n"
    append text "linearize\n"
    append text "let diff = v(outp)-v(outn)\n"
    append text "wrdata thd.dat diff\n"
    append text ".endc\n.end\n"
    pertif::run thd $text

    lassign [pertif::read_wave [file join [pertif::setting DIR] thd.dat]] times values
    set amplitudes [pertif::harmonics $times $values $pertif::f_signal 5 9]
    puts "trim_code = $code"
    puts "fundamental_dbohm = [expr {20 * log10([lindex $amplitudes 0] / $pertif::amplitude)}]"
    puts "thd_pct = [pertif::thd_pct $amplitudes]"
}
