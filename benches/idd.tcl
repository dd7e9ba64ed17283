# ----------------------------------------------------------------------------
# idd.tcl   VDDA plus VDDD current when ready, clock running
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] lib pertif_bench.tcl]

# code, wake count and timeline, seconds; the count is the system bench's,
# so the bias has been boosted and released as in a real wake
set code        8
set count       24
set period      1e-6
set release     2e-6
set from        60e-6
set stop        70e-6

pertif::main {
    set vdd [pertif::setting VDD]

    set text [pertif::preamble "PERTIF idd bench: active supply current at the mid code"]
    append text [pertif::stimulus $code]
    append text [pertif::clock_source]
    append text "vpd pds 0 pwl(0 {vddd} $release {vddd} [expr {$release + 5e-9}] 0)\nrpd pds pd 1k\n"
    for {set bit 0} {$bit < 6} {incr bit} {
        append text "vc$bit c${bit}s 0 {vddd*[expr {($count >> $bit) & 1}]}\nrc$bit c${bit}s count$bit 1k\n"
    }
    append text "xdut vdda 0 vddd 0 in iref trim0 trim1 trim2 trim3\n"
    append text "+ count0 count1 count2 count3 count4 count5 clk pd ready outp outn pertif\n"
    append text "csp outp 0 2p\ncsn outn 0 2p\n"
    append text ".control\nset num_threads=1\n"
    append text "save vdda#branch vddd#branch ready\n"
    append text "tran 10n $stop 0 10n\n"
    append text "meas tran ia avg vdda#branch from=$from to=$stop\n"
    append text "meas tran id avg vddd#branch from=$from to=$stop\n"
    append text "echo \"current_vdda = \$&ia\"\necho \"current_vddd = \$&id\"\n"
    append text "linearize v(ready)\n"
    append text "wrdata idd.dat v(ready)\n"
    append text ".endc\n.end\n"
    set figures [pertif::figures [pertif::run idd $text] {current_vdda current_vddd}]

    # the current counts only once the sequencer has woken the IP, and no earlier
    lassign [pertif::read_wave [file join [pertif::setting DIR] idd.dat]] times ready
    set t_ready [pertif::ready_edge $times $ready [expr {$vdd / 2}] $release \
                     [expr {($count + 1) * $period}] $stop]
    if {$t_ready > $from} {
        error "READY rose at $t_ready, inside the current window from $from"
    }

    puts "ready_us = [expr {($t_ready - $release) * 1e6}]"
    puts "active_ua = [expr {-([dict get $figures current_vdda] + [dict get $figures current_vddd]) * 1e6}]"
}
