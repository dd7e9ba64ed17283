# ----------------------------------------------------------------------------
# system.tcl   Whole circuit woken by the sequencer, then a tone burst
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] lib pertif_bench.tcl]

# wake count and timeline, seconds.  The burst starts 47.6 us after the
# earliest READY (at 86 us for COUNT = 24) and runs 70 us.  The tone is
# taken from its last three periods, 40 us in, where the ring-up (time
# constant 1/(pi BW), under 8 us) has decayed below 0.5 %.  make count-sweep
# sets other counts through PERTIF_COUNT.
set count       24
set period      1e-6

# PD falls 0.1 us before a rising clock edge.  The reset then comes free
# 0.5 us (ff_hot) to 1.4 us (ss_cold) later, at least 0.28 us from any rising
# edge of CLKS.  A release at 10 us freed it 2 ns after one at ff_hot, where
# the first count moved with the time step.
set release     10.4e-6

if {[info exists ::env(PERTIF_COUNT)]} {
    set count $::env(PERTIF_COUNT)
}
if {[info exists ::env(PERTIF_RELEASE)]} {
    set release $::env(PERTIF_RELEASE)
}
if {![string is double -strict $release] || $release < 5e-6 || $release > 20e-6} {
    puts stderr "error: PD release '$release' is not 5 to 20 us"
    exit 1
}
if {![string is integer -strict $count] || $count < 0 || $count > 63} {
    puts stderr "error: wake count '$count' is not 0 to 63"
    exit 1
}
set burst [expr {$release + ($count + 4) * $period + 47.6e-6}]
set stop  [expr {$burst + 70e-6}]

pertif::main {
    lassign [pertif::wake_steps] grid max_step
    set code [pertif::search]
    set vdd [pertif::setting VDD]

    set text [pertif::preamble "PERTIF whole circuit at code $code"]
    append text [pertif::seq_logic]
    append text [pertif::stimulus $code]
    append text "iph 0 in dc 0 sin({iamb} $pertif::amplitude $pertif::f_signal $burst)\n"
    append text [pertif::clock_source $grid]
    append text "vpd pds 0 pwl(0 {vddd} $release {vddd} [expr {$release + 5e-9}] 0)\nrpd pds pd 1k\n"
    for {set bit 0} {$bit < 6} {incr bit} {
        append text "vc$bit c${bit}s 0 {vddd*[expr {($count >> $bit) & 1}]}\nrc$bit c${bit}s count$bit 1k\n"
    }
    append text "xdut vdda 0 vddd 0 in iref trim0 trim1 trim2 trim3\n"
    append text "+ count0 count1 count2 count3 count4 count5 clk pd ready outp outn pertif\n"
    append text "csp outp 0 2p\ncsn outn 0 2p\n"
    append text ".control\nset num_threads=1\n"
    append text "save outp outn ready xdut.pre vdda#branch vddd#branch\n"
    append text "tran 20n $stop 0 ${max_step}n\n"
    append text "linearize\n"
    append text "let diff = v(outp)-v(outn)\n"
    append text "let ia = -i(vdda)\nlet id = -i(vddd)\n"
    append text "wrdata system.dat diff v(ready) v(xdut.pre) ia id\n"
    append text ".endc\n.end\n"
    pertif::run system $text

    lassign [pertif::read_wave [file join [pertif::setting DIR] system.dat] 5] times diff ready - ia id
    set t_ready [pertif::ready_edge $times $ready [expr {$vdd / 2}] $release \
                     [expr {($count + 1) * $period}] $burst]
    set baseline [pertif::mean $times $diff [expr {$burst - 10e-6}] $burst]
    set settle [pertif::deviation $times $diff $baseline $t_ready $burst]
    set tone [lindex [pertif::harmonics $times $diff $pertif::f_signal 3 1] 0]

    set charge_a [pertif::integral $times $ia $release $t_ready]
    set charge_d [pertif::integral $times $id $release $t_ready]

    puts "trim_code = $code"
    puts "wake_count = $count"
    puts "ready_us = [expr {($t_ready - $release) * 1e6}]"
    puts "settle_mv = [expr {$settle * 1e3}]"
    puts "charge_vdda_nc = [expr {$charge_a * 1e9}]"
    puts "charge_vddd_nc = [expr {$charge_d * 1e9}]"
    puts "charge_nc = [expr {($charge_a + $charge_d) * 1e9}]"
    puts "tone_dbohm = [expr {20 * log10($tone / $pertif::amplitude)}]"
}
