# ----------------------------------------------------------------------------
# pertif_bench.tcl   Deck writing, ngspice runs and waveform measurements
# ----------------------------------------------------------------------------

namespace eval pertif {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable amplitude 50e-9
    variable f_signal  100e3
}

# ----------------------------------------------------------------------------
# Environment from the sign-off command
# ----------------------------------------------------------------------------
proc pertif::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set"
    }
    return $::env(SIGNOFF_$name)
}

# Mismatch rows set no ambient current; they run with none.
proc pertif::ambient {} {
    if {[info exists ::env(SIGNOFF_IAMB)]} {
        return $::env(SIGNOFF_IAMB)
    }
    return 0
}

# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------
proc pertif::code_bits {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "trim code '$code' is not 0 to 15"
    }
    return [list [expr {$code & 1}] [expr {($code >> 1) & 1}] \
                [expr {($code >> 2) & 1}] [expr {($code >> 3) & 1}]]
}

# Header, cells and assembly; temp overrides the corner's temperature.
proc pertif::preamble {title {temp ""}} {
    variable root
    set text "$title\n"
    append text ".include [pertif::setting HEADER]\n"
    append text ".include [pertif::setting NETLIST]\n"
    append text ".include [file join $root netlist pertif.spice]\n"
    if {$temp ne ""} {
        append text ".temp $temp\n"
    }
    append text ".param iamb=[pertif::ambient]\n"
    return $text
}

# Supplies, PTAT reference, photodiode and static pins through 1 kOhm.
proc pertif::stimulus {code} {
    set text ""
    append text "vdda  vdda 0 {vdd}\n"
    append text "vddd  vddd 0 {vddd}\n"
    append text "vrsup vrsup 0 {vdd}\n"
    append text "biref vrsup iref i={100n*(temper+273.15)/300.15}\n"
    append text "cph   in 0 5p\n"
    append text "rph   in 0 100meg\n"
    foreach bit [pertif::code_bits $code] index {0 1 2 3} {
        append text "vt$index t${index}s 0 {vdd*$bit}\n"
        append text "rt$index t${index}s trim$index 1k\n"
    }
    return $text
}

# CLK source: 1 MHz, first rising edge at 0.5 us, 5 ns linear edges, 1 kOhm
# series resistor.  Extra PWL points every grid ns for 10 ns from the start of
# each edge lie on the same ramps and levels, so the waveform is the plain
# trapezoid; they only make ngspice stop there.  With 5 ns steps across the
# clock buffer's switching, Newton iterations flipped the sequencer's latches
# (design notes, "The sequencer miscounted").  The plain decks carry the
# default lines, typed out by scripts/clock_pwl.tcl.
proc pertif::clock_source {{grid 0.25}} {
    if {![string is double -strict $grid] || $grid <= 0 || $grid > 5.0} {
        error "clock grid '$grid' is not a step of 0 to 5 ns"
    }
    set edge   5.0
    set window 10.0
    set points [list 0 0]
    foreach {start from to} {500.0 0 1 1000.0 1 0} {
        set steps [expr {int(round($window / $grid))}]
        for {set i 0} {$i <= $steps} {incr i} {
            set t [expr {$i * $grid}]
            set fraction [expr {min(1.0, $t / $edge)}]
            set level [expr {$from + ($to - $from) * $fraction}]
            lappend points [format %.10gn [expr {$start + $t}]] \
                [format "{vddd*%.10g}" $level]
        }
    }
    lappend points 1500n 0
    set line "vclk  clks 0 pwl("
    set lines {}
    foreach {t v} $points {
        if {[string length $line] > 88} {
            lappend lines $line
            set line "+"
        }
        append line " $t $v"
    }
    append line " ) r=500n"
    lappend lines $line
    return "[join $lines \n]\nrclk  clks clk 1k\n"
}

# Clock edge grid and largest time step, in ns, of the whole-circuit runs
# with the sequencer as logic (system, startup).  A grid of 5 ns is the plain
# trapezoid.  make convergence sets other values through the environment.
proc pertif::wake_steps {} {
    set grid 5
    set step 20
    if {[info exists ::env(PERTIF_CLOCK_GRID)]} { set grid $::env(PERTIF_CLOCK_GRID) }
    if {[info exists ::env(PERTIF_MAX_STEP)]}   { set step $::env(PERTIF_MAX_STEP) }
    if {![string is double -strict $step] || $step <= 0} {
        error "maximum step '$step' is not a positive number of ns"
    }
    pertif::clock_source $grid
    return [list $grid $step]
}

# Sequencer as logic for the whole-circuit transients: the synthesised netlist
# runs in Icarus through d_cosim, behind bridges at half of vddd.  The kit's
# flip-flop netlists switch inside single time steps at 5 ns and flip their
# latches with the step size (design notes, "The count depended on the time
# step"), so logic events are left to the event simulator.  Each output drives
# pertif_pgate through 1 kOhm, about a kit cell's output resistance.
proc pertif::seq_logic {} {
    variable root
    set vvp [file join $root build seq pertif_seq.vvp]
    if {![file exists $vvp]} {
        error "no $vvp (make seq)"
    }
    set inputs {CLK RST_N PD COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5}
    set events {}
    foreach input $inputs {
        lappend events d[string tolower $input]
    }
    set text ""
    append text ".model seq_in    adc_bridge(in_low={vddd/2} in_high={vddd/2})\n"
    append text ".model seq_out   dac_bridge(out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n)\n"
    append text ".model seq_logic d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\]\n"
    append text ".subckt pertif_seq VPWR VGND [join $inputs] PRE FAST READY\n"
    append text "aseqin  \[[join $inputs]\] \[[join $events]\] seq_in\n"
    append text "aseq    \[[join $events]\] \[dpre dfast dready\] seq_logic\n"
    append text "aseqout \[dpre dfast dready\] \[pre_drive fast_drive ready_drive\] seq_out\n"
    append text "rpre    pre_drive PRE 1k\n"
    append text "rfast   fast_drive FAST 1k\n"
    append text "rready  ready_drive READY 1k\n"
    append text ".ends pertif_seq\n"
    return $text
}

# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------
proc pertif::spiceinit {dir} {
    set init [open [file join $dir .spiceinit] w]
    puts $init "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $init
}

# Output of the run of deck name in dir; a run that failed or whose log
# reports an error stops the bench.
proc pertif::checked_log {dir name status} {
    set log [file join $dir $name.log]
    set channel [open $log]
    set output [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $name, see $log"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)|simulation interrupted|aborted|no such vector} $line]} {
            error "ngspice reported '[string trim $line]' in $name, see $log"
        }
    }
    return $output
}

proc pertif::run {name text} {
    set dir [pertif::setting DIR]
    pertif::spiceinit $dir

    set deck [file join $dir $name.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    set log [file join $dir $name.log]
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck >& $log}]
    cd $here
    return [pertif::checked_log $dir $name $status]
}

# Value of each line "name = number" for the names asked; a name that is
# missing, or whose value is not a number, is an error.
proc pertif::figures {text names} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {![string is double -strict $value]} {
            error "figure $name has no number: '$value'"
        }
        dict lappend figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no figure $name"
        }
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------
# f0 of every code; the lower code wins a tie.
proc pertif::nearest_code {f0_by_code target} {
    if {[dict size $f0_by_code] == 0} {
        error "no f0 to search"
    }
    set best ""
    foreach code [lsort -integer [dict keys $f0_by_code]] {
        set f0 [dict get $f0_by_code $code]
        if {![string is double -strict $f0] || $f0 <= 0} {
            error "code $code has no f0: '$f0'"
        }
        set distance [expr {abs($f0 - $target)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
    }
    return $best
}

# Control lines that set the trim pins of a filter deck to code.
proc pertif::alter_code {code} {
    set text ""
    foreach bit [pertif::code_bits $code] index {0 1 2 3} {
        set level [expr {$bit ? [pertif::setting VDD] : 0}]
        append text "alter vt$index dc = $level\n"
    }
    return $text
}

# Control lines that print f0_codeCODE in Hz.  A coarse sweep finds the peak
# to one point in 50 a decade, and a linear sweep of +-5 % around it resolves
# it to 0.25 %.
proc pertif::f0_lines {code} {
    set text ""
    append text "ac dec 50 20k 500k\n"
    append text "let z = db(v(outp)-v(outn))\n"
    append text "let fcoarse = -1\n"
    append text "meas ac fcoarse max_at z\n"
    append text "let flow = 0.95 * fcoarse\n"
    append text "let fhigh = 1.05 * fcoarse\n"
    append text "ac lin 41 \$&flow \$&fhigh\n"
    append text "let z = db(v(outp)-v(outn))\n"
    append text "let fpeak = -1\n"
    append text "meas ac fpeak max_at z\n"
    append text "echo \"f0_code$code = \$&fpeak\"\n"
    return $text
}

# AC sweep of the 16 codes at the given temperature; returns code -> f0 in kHz.
proc pertif::sweep_codes {temp} {
    set text [pertif::filter_deck "PERTIF trim search" 0 "dc {iamb} ac 1" $temp]
    append text ".control\nset num_threads=1\n"
    for {set code 0} {$code < 16} {incr code} {
        append text [pertif::alter_code $code]
        append text [pertif::f0_lines $code]
        append text "destroy all\n"
    }
    append text ".endc\n.end\n"
    set names {}
    for {set code 0} {$code < 16} {incr code} {
        lappend names f0_code$code
    }
    set figures [pertif::figures [pertif::run search $text] $names]
    set result [dict create]
    for {set code 0} {$code < 16} {incr code} {
        dict set result $code [expr {[dict get $figures f0_code$code] / 1e3}]
    }
    return $result
}

proc pertif::search {} {
    return [pertif::nearest_code [pertif::sweep_codes 27] 100.0]
}

# ----------------------------------------------------------------------------
# Trim sweep
# ----------------------------------------------------------------------------
# Control lines that print the peak (dBOhm) and both -3 dB edges (Hz) of a
# code, from the sweep and measures of the ac bench.
proc pertif::band_lines {code} {
    set text ""
    append text "ac dec 400 10k 1meg\n"
    append text "let z = db(v(outp)-v(outn))\n"
    append text "let pk = -1\n"
    append text "meas ac pk max z\n"
    append text "let lvl = pk - 3\n"
    append text "let flo = -1\n"
    append text "let fhi = -1\n"
    append text "meas ac flo when z=lvl rise=1\n"
    append text "meas ac fhi when z=lvl fall=last\n"
    append text "echo \"peak_code$code = \$&pk\"\n"
    append text "echo \"flo_code$code = \$&flo\"\n"
    append text "echo \"fhi_code$code = \$&fhi\"\n"
    return $text
}

# One sweep record of a code from the output of a run: {temp code f0_khz
# peak_dbohm bw_khz}, or {temp code failed reason} where a figure is missing
# or left at its preset.
proc pertif::sweep_record {output temp code} {
    set names [list f0_code$code peak_code$code flo_code$code fhi_code$code]
    if {[catch {pertif::figures $output $names} figures]} {
        return [list $temp $code failed $figures]
    }
    foreach name $names {
        set values [dict get $figures $name]
        if {[llength $values] != 1} {
            return [list $temp $code failed "$name printed [llength $values] times"]
        }
        set $name [lindex $values 0]
    }
    set f0   [set f0_code$code]
    set peak [set peak_code$code]
    set flo  [set flo_code$code]
    set fhi  [set fhi_code$code]
    if {$f0 <= 0 || $peak == -1} {
        return [list $temp $code failed "no peak"]
    }
    if {$flo <= 0 || $fhi <= $flo} {
        return [list $temp $code failed "no band edges ($flo, $fhi Hz)"]
    }
    return [list $temp $code [format %.6g [expr {$f0 / 1e3}]] $peak \
                [format %.6g [expr {($fhi - $flo) / 1e3}]]]
}

# Sweep records, one a line, as written by the sweep bench.  A line that is
# neither a point nor a failure with its reason is an error.
proc pertif::read_sweep {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set records {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count]} {
            error "$path: not a record: '$line'"
        }
        lassign $line temp code
        if {![string is double -strict $temp] || ![string is integer -strict $code]
                || $code < 0 || $code > 15} {
            error "$path: no temperature and code: '$line'"
        }
        if {$count == 4 && [lindex $line 2] eq "failed"} {
            lappend records $line
            continue
        }
        if {$count != 5} {
            error "$path: not a record: '$line'"
        }
        foreach value [lrange $line 2 end] {
            if {![string is double -strict $value]} {
                error "$path: not a number: '$value'"
            }
        }
        lappend records $line
    }
    if {[llength $records] == 0} {
        error "$path: no records"
    }
    return $records
}

# Core and buffers with PD, PRE and FAST low, outputs loaded by 2 pF.
proc pertif::filter_dut {} {
    set text ""
    append text "vpd  pds 0 0\nrpd  pds pd 1k\n"
    append text "vpre pres 0 0\nrpre pres pre 1k\n"
    append text "vfast fasts 0 0\nrfast fasts fast 1k\n"
    append text "xcore vdda 0 in q iref trim0 trim1 trim2 trim3 pd pre fast vbp vbpc pertif_core\n"
    append text "xbufp vdda 0 vbp vbpc pd in outp xp xp pertif_fvf\n"
    append text "xbufn vdda 0 vbp vbpc pd q outn xn xn pertif_fvf\n"

    # follower X nodes: from 0 V Newton needs thousands of iterations there,
    # so the operating point starts from a nodeset near their level; where
    # Newton still fails, ngspice's dynamic gmin stepping finds it
    append text ".nodeset v(xp)=0.5 v(xn)=0.5\n"
    append text "csp outp 0 2p\ncsn outn 0 2p\n"
    return $text
}

# Deck up to its control block: header, stimulus at the code, filter and the
# photodiode current source "iph 0 in SOURCE".
proc pertif::filter_deck {title code source {temp ""}} {
    set text [pertif::preamble $title $temp]
    append text [pertif::stimulus $code]
    append text [pertif::filter_dut]
    append text "iph 0 in $source\n"
    return $text
}

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
# wrdata file of one or more vectors: time value [time value ...] per line.
proc pertif::read_wave {path {columns 1}} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set times {}
    for {set column 0} {$column < $columns} {incr column} {
        set wave($column) {}
    }
    set count 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * $columns} {
            error "$path: expected [expr {2 * $columns}] fields: '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path: not a number: '$field'"
            }
        }
        lappend times [lindex $fields 0]
        for {set column 0} {$column < $columns} {incr column} {
            lappend wave($column) [lindex $fields [expr {2 * $column + 1}]]
        }
        incr count
    }
    if {$count < 2} {
        error "$path: no waveform"
    }
    set result [list $times]
    for {set column 0} {$column < $columns} {incr column} {
        lappend result $wave($column)
    }
    return $result
}

# Amplitude of harmonics 1..count of f over the last periods of a uniform wave.
proc pertif::harmonics {times values f periods count} {
    set stop [lindex $times end]
    set start [expr {$stop - $periods / $f}]
    if {$start < [lindex $times 0]} {
        error "waveform shorter than $periods periods"
    }
    set amplitudes {}
    for {set k 1} {$k <= $count} {incr k} {
        set re 0.0
        set im 0.0
        set n 0
        foreach t $times v $values {
            if {$t < $start - 1e-15 || $t >= $stop - 1e-15} {
                continue
            }
            set phase [expr {2.0 * acos(-1) * $k * $f * $t}]
            set re [expr {$re + $v * cos($phase)}]
            set im [expr {$im + $v * sin($phase)}]
            incr n
        }
        if {$n < 4 * $count} {
            error "too few samples ($n) for $count harmonics"
        }
        lappend amplitudes [expr {2.0 * hypot($re, $im) / $n}]
    }
    return $amplitudes
}

# THD in percent from the amplitudes of harmonics 1 to 9.
proc pertif::thd_pct {amplitudes} {
    if {[llength $amplitudes] != 9} {
        error "THD needs harmonics 1 to 9, got [llength $amplitudes]"
    }
    set fundamental [lindex $amplitudes 0]
    if {![string is double -strict $fundamental] || $fundamental <= 0} {
        error "no fundamental"
    }
    set sum 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set sum [expr {$sum + $amplitude * $amplitude}]
    }
    return [expr {100.0 * sqrt($sum) / $fundamental}]
}

# First time the wave rises through level after start.
proc pertif::rise_time {times values level start} {
    set previous_t ""
    foreach t $times v $values {
        if {$t >= $start && $previous_t ne "" && $previous_v < $level && $v >= $level} {
            return [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    error "no rising edge through $level after $start"
}

# READY's wake edge: the first rise through level after release.  READY must
# be low at release, rise no earlier than release + earliest (the COUNT + 1
# clock cycles that the sequencer holds it off), and stay high until hold.
# Anything else is a false or missing wake and an error.
proc pertif::ready_edge {times values level release earliest hold} {
    foreach name {level release earliest hold} {
        if {![string is double -strict [set $name]]} {
            error "$name is not a number: '[set $name]'"
        }
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "READY wave has [llength $times] times and [llength $values] values"
    }
    set previous_t ""
    foreach t $times v $values {
        if {![string is double -strict $t] || ![string is double -strict $v]} {
            error "READY wave has a sample that is not a number: '$t $v'"
        }
        if {$previous_t ne "" && $t < $previous_t} {
            error "READY wave goes back in time at $t"
        }
        set previous_t $t
    }
    if {[lindex $times 0] > $release || [lindex $times end] < $hold} {
        error "READY wave from [lindex $times 0] to [lindex $times end] does not cover $release to $hold"
    }

    set rise ""
    set previous_t ""
    foreach t $times v $values {
        if {$rise eq ""} {
            if {$t <= $release} {
                set high [expr {$v >= $level}]
            } elseif {$previous_v < $level && $v >= $level} {
                set rise [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
            }
        } elseif {$t <= $hold && $v < $level} {
            error "READY fell again at $t, before $hold"
        }
        set previous_t $t
        set previous_v $v
    }
    if {$high} {
        error "READY was already high at release ($release)"
    }
    if {$rise eq ""} {
        error "READY never rose after release ($release)"
    }
    if {$rise < $release + $earliest} {
        error "READY rose at $rise, before [expr {$release + $earliest}] (release + COUNT + 1 cycles)"
    }
    return $rise
}

proc pertif::mean {times values from to} {
    set sum 0.0
    set n 0
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            set sum [expr {$sum + $v}]
            incr n
        }
    }
    if {$n == 0} {
        error "no samples from $from to $to"
    }
    return [expr {$sum / $n}]
}

# Trapezoidal integral of a sampled wave from..to, with the ends
# interpolated, such as a supply current into a charge.
proc pertif::integral {times values from to} {
    if {![string is double -strict $from] || ![string is double -strict $to] || $from >= $to} {
        error "no window from '$from' to '$to'"
    }
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times and [llength $values] values"
    }
    if {[llength $times] < 2 || [lindex $times 0] > $from || [lindex $times end] < $to} {
        error "wave does not cover $from to $to"
    }
    set sum 0.0
    set previous_t ""
    foreach t $times v $values {
        if {![string is double -strict $t] || ![string is double -strict $v]} {
            error "a sample is not a number: '$t $v'"
        }
        if {$previous_t ne ""} {
            if {$t < $previous_t} {
                error "wave goes back in time at $t"
            }
            set a [expr {max($previous_t, $from)}]
            set b [expr {min($t, $to)}]
            if {$b > $a && $t > $previous_t} {
                set slope [expr {double($v - $previous_v) / ($t - $previous_t)}]
                set va [expr {$previous_v + $slope * ($a - $previous_t)}]
                set vb [expr {$previous_v + $slope * ($b - $previous_t)}]
                set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    return $sum
}

# Largest |value - reference| from..to.
proc pertif::deviation {times values reference from to} {
    set worst ""
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            set distance [expr {abs($v - $reference)}]
            if {$worst eq "" || $distance > $worst} {
                set worst $distance
            }
        }
    }
    if {$worst eq ""} {
        error "no samples from $from to $to"
    }
    return $worst
}

# Time after start from which the wave stays within band of final: the
# first sample after the last one outside the band.  A wave still outside
# the band at its end, or with no samples after start, fails.
proc pertif::settle_time {times values final band start} {
    set last_out ""
    set n 0
    foreach t $times v $values {
        if {$t < $start} {
            continue
        }
        incr n
        if {abs($v - $final) > $band} {
            set last_out $n
        }
        lappend kept $t
    }
    if {$n == 0} {
        error "no samples after $start"
    }
    if {$last_out eq ""} {
        return 0.0
    }
    if {$last_out == $n} {
        error "not settled within $band of $final by the end of the wave"
    }
    return [expr {[lindex $kept $last_out] - $start}]
}

# Largest |value - baseline| from..to, the baseline being the mean of the
# last window seconds before to: the settle figure of the system bench.
proc pertif::release_error {times values from to window} {
    foreach name {from to window} {
        if {![string is double -strict [set $name]]} {
            error "$name is not a number: '[set $name]'"
        }
    }
    if {$window <= 0 || $to - $window < $from} {
        error "baseline window $window does not lie within $from to $to"
    }
    set baseline [pertif::mean $times $values [expr {$to - $window}] $to]
    return [pertif::deviation $times $values $baseline $from $to]
}

# Largest |value - value at the instant at| over at..to, the value at that
# instant being the last sample at or before it.
proc pertif::kick {times values at to} {
    set before ""
    foreach t $times v $values {
        if {$t <= $at} {
            set before $v
        }
    }
    if {$before eq ""} {
        error "no sample at or before $at"
    }
    return [pertif::deviation $times $values $before $at $to]
}

# ----------------------------------------------------------------------------
# Netlist rewrites for diagnostic runs
# ----------------------------------------------------------------------------
# Lines of text and where subcircuit cell sits in them: {lines header body},
# header the index of its last header line (continuations included) and
# body the indices of the lines after it up to .ends.  The cell must be
# defined exactly once.
proc pertif::cell_span {text cell} {
    set lines [split $text \n]
    set header -1
    set body {}
    set found 0
    set inside 0
    set index 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $fields 1] $cell]
            if {$inside} {
                incr found
                set header $index
            }
        } elseif {$inside && $first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $first 0] eq "+" && $header == $index - 1} {
            set header $index
        } elseif {$inside} {
            lappend body $index
        }
        incr index
    }
    if {$found != 1} {
        error "subcircuit $cell defined $found times"
    }
    return [list $lines $header $body]
}

# Device lines of subcircuit cell: {name drain gate source} for each, the
# nets as written.
proc pertif::cell_devices {text cell} {
    lassign [pertif::cell_span $text $cell] lines header body
    set devices {}
    foreach index $body {
        set fields [regexp -all -inline {\S+} [lindex $lines $index]]
        if {[regexp -nocase {^[xm]} [lindex $fields 0]] && [llength $fields] >= 6} {
            lappend devices [lrange $fields 0 3]
        }
    }
    return $devices
}

# Move the gate of every device of cell whose gate is net gate and whose
# drain and source are one of pairs (either way round, any case) to a new
# port of cell.  Returns {text names}; a rewrite that moves nothing fails.
proc pertif::regate {text cell gate pairs port} {
    lassign [pertif::cell_span $text $cell] lines header body
    set ports {}
    for {set index $header} {$index >= 0} {incr index -1} {
        set fields [regexp -all -inline {\S+} [lindex $lines $index]]
        if {[string tolower [lindex $fields 0]] eq ".subckt"} {
            lappend ports {*}[lrange $fields 2 end]
            break
        }
        lappend ports {*}[lrange $fields 1 end]
    }
    if {[lsearch -nocase -exact $ports $port] >= 0} {
        error "$cell already has a port $port"
    }
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "not a pair of nets: '$pair'"
        }
    }

    set names {}
    foreach index $body {
        set fields [regexp -all -inline {\S+} [lindex $lines $index]]
        if {![regexp -nocase {^[xm]} [lindex $fields 0]] || [llength $fields] < 6
            || ![string equal -nocase [lindex $fields 2] $gate]} {
            continue
        }
        set terminals [lsort [string tolower [list [lindex $fields 1] [lindex $fields 3]]]]
        foreach pair $pairs {
            if {$terminals eq [lsort [string tolower $pair]]} {
                lset lines $index [join [lreplace $fields 2 2 $port] " "]
                lappend names [lindex $fields 0]
                break
            }
        }
    }
    if {[llength $names] == 0} {
        error "no device of $cell with its gate on $gate between [join $pairs {, }]"
    }
    lset lines $header "[lindex $lines $header] $port"
    return [list [join $lines \n] $names]
}

# Move the end on net from of every capacitor of cell between the two nets
# of pair to net to.  Returns {text names}; a rewrite that moves nothing
# fails.
proc pertif::recouple {text cell pair from to} {
    if {[llength $pair] != 2} {
        error "not a pair of nets: '$pair'"
    }
    if {[lsearch -nocase -exact $pair $from] < 0} {
        error "$from is not one of $pair"
    }
    lassign [pertif::cell_span $text $cell] lines header body
    set names {}
    foreach index $body {
        set fields [regexp -all -inline {\S+} [lindex $lines $index]]
        if {[string tolower [string index [lindex $fields 0] 0]] ne "c" || [llength $fields] < 4} {
            continue
        }
        set ends [string tolower [lrange $fields 1 2]]
        if {[lsort $ends] eq [lsort [string tolower $pair]]} {
            set position [expr {1 + [lsearch -exact $ends [string tolower $from]]}]
            lset lines $index [join [lreplace $fields $position $position $to] " "]
            lappend names [lindex $fields 0]
        }
    }
    if {[llength $names] == 0} {
        error "no capacitor of $cell between [join $pair { and }]"
    }
    return [list [join $lines \n] $names]
}

# Expand every instance in subcircuit cell of a subcircuit defined in text,
# down to the kit's devices, and return {text count}.  The net n of
# instance xname becomes xname_n and its device Xd becomes Xxname_d, the
# names that the extraction of the drawn core gives, so that one rewrite
# serves both.  Continuation lines are joined throughout.  A text with no
# such instance comes back as it was, with count 0.
proc pertif::flatten {text cell} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }

    # subcircuits by lower-case name: {ports body}
    set cells [dict create]
    set name ""
    set first_line -1
    set last_line -1
    set index 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set word [string tolower [lindex $fields 0]]
        if {$word eq ".subckt"} {
            set name [string tolower [lindex $fields 1]]
            if {[dict exists $cells $name]} {
                error "subcircuit [lindex $fields 1] defined twice"
            }
            dict set cells $name [list [lrange $fields 2 end] {}]
            if {$name eq [string tolower $cell]} {
                set first_line $index
            }
        } elseif {$word eq ".ends"} {
            if {$name eq [string tolower $cell]} {
                set last_line $index
            }
            set name ""
        } elseif {$name ne "" && $word ne "" && [string index $word 0] ne "*"} {
            set entry [dict get $cells $name]
            lset entry 1 [linsert [lindex $entry 1] end $line]
            dict set cells $name $entry
        }
        incr index
    }
    if {$first_line < 0 || $last_line < 0} {
        error "subcircuit $cell not found"
    }

    set count 0
    set flat [pertif::expand_body $cells [string tolower $cell] "" {} count 0]
    if {$count == 0} {
        return [list [join $lines \n] 0]
    }
    set header [lindex $lines $first_line]
    set block [concat [list $header] $flat [list ".ends $cell"]]
    set lines [lreplace $lines $first_line $last_line {*}$block]
    return [list [join $lines \n] $count]
}

# Lines of subcircuit name with prefix on its device and internal net names
# and its ports mapped by ports (lower-case port to net); count is the
# caller's tally of instances expanded.
proc pertif::expand_body {cells name prefix ports count_name depth} {
    upvar 1 $count_name count
    if {$depth > 20} {
        error "subcircuit $name nests more than 20 deep"
    }
    set out {}
    foreach line [lindex [dict get $cells $name] 1] {
        set spans [regexp -all -inline -indices {\S+} $line]
        set fields {}
        foreach span $spans {
            lappend fields [string range $line {*}$span]
        }
        set device [lindex $fields 0]
        switch -- [string tolower [string index $device 0]] {
            c - r {
                set last 2
                set model_at ""
            }
            m {
                set last 4
                set model_at ""
            }
            x {
                set limit [llength $fields]
                for {set k 1} {$k < [llength $fields]} {incr k} {
                    if {[string first = [lindex $fields $k]] >= 0} {
                        set limit $k
                        break
                    }
                }
                set model_at [expr {$limit - 1}]
                set last [expr {$limit - 2}]
            }
            default {
                error "element '$device' of $name cannot be flattened"
            }
        }
        if {$last < 1 || [llength $fields] <= $last} {
            error "element '$device' of $name has too few fields"
        }
        set nets {}
        foreach net [lrange $fields 1 $last] {
            set key [string tolower $net]
            if {[dict exists $ports $key]} {
                lappend nets [dict get $ports $key]
            } elseif {$key eq "0"} {
                lappend nets 0
            } else {
                lappend nets $prefix$net
            }
        }
        set model ""
        if {$model_at ne ""} {
            set model [string tolower [lindex $fields $model_at]]
        }
        if {[dict exists $cells $model]} {
            if {$model_at != [llength $fields] - 1} {
                error "instance $device of $name passes parameters to $model"
            }
            set inner [lindex [dict get $cells $model] 0]
            if {[llength $inner] != [llength $nets]} {
                error "instance $device of $name has [llength $nets] nets, $model has [llength $inner] ports"
            }
            set map [dict create]
            foreach port $inner net $nets {
                dict set map [string tolower $port] $net
            }
            incr count
            lappend out {*}[pertif::expand_body $cells $model $prefix${device}_ $map count \
                                [expr {$depth + 1}]]
            continue
        }
        set rest ""
        if {[llength $fields] > $last + 1} {
            set rest " [string range $line [lindex $spans $last+1 0] end]"
        }
        set renamed [string index $device 0]$prefix[string range $device 1 end]
        lappend out "$renamed [join $nets { }]$rest"
    }
    return $out
}

# A figure that must reach a floor, such as the current of a bias that started.
proc pertif::require_at_least {name value floor} {
    if {![string is double -strict $value] || $value != $value} {
        error "$name has no number: '$value'"
    }
    if {!($value >= $floor)} {
        error "$name is $value, below $floor"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Single-code runs at the corner's temperature
# ----------------------------------------------------------------------------
proc pertif::f0_at {code} {
    set text [pertif::filter_deck "PERTIF f0 at code $code" $code "dc {iamb} ac 1"]
    append text ".control\nset num_threads=1\n"
    append text "ac dec 1000 20k 500k\n"
    append text "let z = db(v(outp)-v(outn))\n"
    append text "let fpeak = -1\n"
    append text "meas ac fpeak max_at z\n"
    append text "echo \"f0_hz = \$&fpeak\"\n"
    append text ".endc\n.end\n"
    set figures [pertif::figures [pertif::run f0 $text] f0_hz]
    return [expr {[dict get $figures f0_hz] / 1e3}]
}

# Values that an ngspice `show DEVICE : P1 P2 ...` printed right after the
# line `marker`: lines "P value" up to the first blank line.  A missing
# marker, a missing parameter or a value that is not a number is an error.
proc pertif::device_values {text marker params} {
    set lines [split $text \n]
    set start [lsearch -exact $lines $marker]
    if {$start < 0} {
        error "no line '$marker'"
    }
    set values [dict create]
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string trim $line] eq ""} {
            break
        }
        if {[regexp {^\s*([a-z_0-9]+)\s+(\S+)\s*$} $line -> name value] && $name in $params} {
            if {![string is double -strict $value]} {
                error "$name after '$marker' has no number: '$value'"
            }
            dict set values $name $value
        }
    }
    foreach name $params {
        if {![dict exists $values $name]} {
            error "no $name after '$marker'"
        }
    }
    return $values
}

# Lowest VGS - VT in mV over the devices whose show blocks follow the
# lines "device KEY" in an ngspice output, one KEY per device.
proc pertif::overdrive_mv {text keys} {
    set overdrive {}
    foreach key $keys {
        set values [pertif::device_values $text "device $key" {vgs vth}]
        lappend overdrive [expr {([dict get $values vgs] - [dict get $values vth]) * 1e3}]
    }
    if {[llength $overdrive] == 0} {
        error "no devices"
    }
    return [tcl::mathfunc::min {*}$overdrive]
}

# Lines of a sign-off values.csv as lists {row where value unit netlist}.  A
# wrong header or a line of other than five fields is an error.
proc pertif::values_csv {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set records {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: expected 5 fields: '$line'"
        }
        lappend records $fields
    }
    return $records
}

# Value of each of the named rows in a sign-off values.csv.  A row that is
# missing, appears twice or has no number is an error.
proc pertif::row_values {path rows} {
    set values [dict create]
    foreach fields [pertif::values_csv $path] {
        lassign $fields row where value
        if {$row ni $rows} {
            continue
        }
        if {![string is double -strict $value]} {
            error "$path: row $row has no number: '$value'"
        }
        if {[dict exists $values $row]} {
            error "$path: row $row appears twice"
        }
        dict set values $row $value
    }
    foreach row $rows {
        if {![dict exists $values $row]} {
            error "$path: no row $row"
        }
    }
    return $values
}

# Run a bench body; any failure ends the command with exit status 1.
proc pertif::main {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "error: $message"
        exit 1
    }
    exit 0
}
