# ----------------------------------------------------------------------------
# startup.tcl   Bias start-up from a cold supply, whole circuit
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] lib pertif_bench.tcl]

# timeline, seconds, and the settle band
set ramp        10e-6
set stop        120e-6
set final_from  110e-6
set band        1e-3
set count       24
set code        8

# Both supplies and every static pin ramp together from 0; the reference
# source has its own supply, already up, so IREF is on from the start.  The
# run starts from every node at 0 V (uic), the state of a discharged circuit
# with its supplies off, so no operating point is searched for.
proc ramp_supplies {code count} {
    global ramp
    set text ""
    append text "vdda  vdda 0 pwl(0 0 $ramp {vdd})\n"
    append text "vddd  vddd 0 pwl(0 0 $ramp {vddd})\n"
    append text "vrsup vrsup 0 {vdd}\n"
    append text "biref vrsup iref i={100n*(temper+273.15)/300.15}\n"
    append text "cph   in 0 5p\n"
    append text "rph   in 0 100meg\n"
    append text "iph   0 in dc {iamb}\n"
    foreach bit [pertif::code_bits $code] index {0 1 2 3} {
        append text "vt$index t${index}s 0 pwl(0 0 $ramp {vdd*$bit})\n"
        append text "rt$index t${index}s trim$index 1k\n"
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        set level [expr {($count >> $bit) & 1}]
        append text "vc$bit c${bit}s 0 pwl(0 0 $ramp {vddd*$level})\n"
        append text "rc$bit c${bit}s count$bit 1k\n"
    }
    append text "vpd pds 0 0\nrpd pds pd 1k\n"
    return $text
}

pertif::main {
    lassign [pertif::wake_steps] grid max_step
    set text [pertif::preamble "PERTIF start-up from a cold supply"]
    append text [pertif::seq_logic]
    append text [ramp_supplies $code $count]
    append text [pertif::clock_source $grid]
    append text "xdut vdda 0 vddd 0 in iref trim0 trim1 trim2 trim3\n"
    append text "+ count0 count1 count2 count3 count4 count5 clk pd ready outp outn pertif\n"
    append text "csp outp 0 2p\ncsn outn 0 2p\n"
    append text ".control\nset num_threads=1\n"
    append text "save in vdda#branch\n"
    append text "tran 20n $stop 0 ${max_step}n uic\n"
    append text "linearize\n"
    append text "let idda = -vdda#branch\n"
    append text "wrdata startup.dat v(in) idda\n"
    append text ".endc\n.end\n"
    pertif::run startup $text

    lassign [pertif::read_wave [file join [pertif::setting DIR] startup.dat] 2] times vp idda
    set final [pertif::mean $times $vp $final_from $stop]
    set current [pertif::mean $times $idda $final_from $stop]
    if {[pertif::deviation $times $vp $final $final_from $stop] > $band} {
        error "V(P) still moves by more than [expr {$band * 1e3}] mV at the end of the run"
    }

    # a bias that never started leaves I1, and so VDDA's current, near zero
    pertif::require_at_least "VDDA current at the end, uA" [expr {$current * 1e6}] 2.0

    set settle [pertif::settle_time $times $vp $final $band $ramp]
    puts "vp_final_mv = [expr {$final * 1e3}]"
    puts "idda_final_ua = [expr {$current * 1e6}]"
    puts "settle_us = [expr {$settle * 1e6}]"
}
