# ----------------------------------------------------------------------------
# pertif_model.tcl   Model parameters, response and band figures
# ----------------------------------------------------------------------------

namespace eval pertif::model {
    variable scalars {time_step reset_delay ambient photodiode_c photodiode_r
                      buffer_gain buffer_input buffer_level buffer_cin buffer_gin}
    variable per_code {level gm1 g_gamma gds1 g_q c1 cb c_pq c_qp}
    variable pi [expr {acos(-1)}]
}

proc pertif::model::require_number {name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "$name is not a number: '$value'"
    }
    return $value
}

# ----------------------------------------------------------------------------
# SPICE values
# ----------------------------------------------------------------------------
proc pertif::model::spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set lower [string tolower [string trim $text]]
    if {[string is double -strict $lower]} {
        return [expr {double($lower)}]
    }
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)$} $lower -> mantissa suffix]
        || ![string is double -strict $mantissa]} {
        error "not a SPICE number: '$text'"
    }
    return [expr {$mantissa * [dict get $scale $suffix]}]
}

# Capacitance and resistance of the bench photodiode in deck text (lines
# "cph in 0 C" and "rph in 0 R"), and the text without those two lines.
proc pertif::model::photodiode {text} {
    set kept {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(cph|rph)\s+in\s+0\s+(\S+)\s*$} $line -> element value]} {
            dict set found [string tolower $element] [pertif::model::spice_number $value]
            continue
        }
        lappend kept $line
    }
    foreach element {cph rph} {
        if {![info exists found] || ![dict exists $found $element]} {
            error "no photodiode element $element in the deck"
        }
    }
    return [list [dict get $found cph] [dict get $found rph] [join $kept \n]]
}

# ----------------------------------------------------------------------------
# Core parameters from the admittance matrix at P and Q
# ----------------------------------------------------------------------------
# Each y is {real imaginary}, the current into the first node per volt at
# the second, with the other node held.  The core obeys
#   iP = (g_gamma + gds1 + jw c1) vP + (gm1 - g_gamma - jw c_pq) vQ
#   iQ = (-g_gamma - jw c_qp) vP + (g_gamma + g_q + jw cb) vQ
proc pertif::model::core_params {y11 y12 y21 y22 frequency} {
    variable pi
    pertif::model::require_number frequency $frequency
    if {$frequency <= 0} {
        error "frequency $frequency is not positive"
    }
    foreach name {y11 y12 y21 y22} {
        if {[llength [set $name]] != 2} {
            error "$name is not {real imaginary}: '[set $name]'"
        }
        lassign [set $name] re($name) im($name)
        pertif::model::require_number "real part of $name" $re($name)
        pertif::model::require_number "imaginary part of $name" $im($name)
    }
    set omega [expr {2.0 * $pi * $frequency}]
    set g_gamma [expr {-$re(y21)}]
    return [dict create \
        gm1     [expr {$re(y12) - $re(y21)}] \
        g_gamma $g_gamma \
        gds1    [expr {$re(y11) - $g_gamma}] \
        g_q     [expr {$re(y22) - $g_gamma}] \
        c1      [expr {$im(y11) / $omega}] \
        cb      [expr {$im(y22) / $omega}] \
        c_pq    [expr {-$im(y12) / $omega}] \
        c_qp    [expr {-$im(y21) / $omega}]]
}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
# scalars: name -> value, codes: name -> list of 16 values
proc pertif::model::write_params {path comments scalars codes} {
    variable per_code
    set text ""
    foreach line $comments {
        append text "# $line\n"
    }
    foreach name $pertif::model::scalars {
        if {![dict exists $scalars $name]} {
            error "no parameter $name"
        }
        set value [pertif::model::require_number $name [dict get $scalars $name]]
        append text [format "%-14s %.9e\n" $name $value]
    }
    foreach name $per_code {
        if {![dict exists $codes $name]} {
            error "no parameter $name"
        }
        set values [dict get $codes $name]
        if {[llength $values] != 16} {
            error "$name has [llength $values] values, not 16"
        }
        append text [format "%-14s" $name]
        foreach value $values {
            pertif::model::require_number $name $value
            append text [format " %.9e" $value]
        }
        append text \n
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The same checks as the model's own reader: every name once, each with
# its count of numbers, nothing unknown.
proc pertif::model::read_params {path} {
    variable per_code
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 0]
        set values [lrange $fields 1 end]
        if {$name in $pertif::model::scalars} {
            set count 1
        } elseif {$name in $per_code} {
            set count 16
        } else {
            error "$path: unknown parameter '$name'"
        }
        if {[dict exists $result $name]} {
            error "$path: $name given twice"
        }
        if {[llength $values] != $count} {
            error "$path: $name has [llength $values] values, not $count"
        }
        foreach value $values {
            pertif::model::require_number "$path: $name" $value
        }
        dict set result $name [expr {$count == 1 ? [lindex $values 0] : $values}]
    }
    foreach name [concat $pertif::model::scalars $per_code] {
        if {![dict exists $result $name]} {
            error "$path: no parameter $name"
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Response of the model
# ----------------------------------------------------------------------------
# Columns of a text file of numbers, one sample a line.
proc pertif::model::read_columns {path columns} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    for {set column 0} {$column < $columns} {incr column} {
        set data($column) {}
    }
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "$path: expected $columns fields: '$line'"
        }
        for {set column 0} {$column < $columns} {incr column} {
            lappend data($column) [pertif::model::require_number "$path field" [lindex $fields $column]]
        }
    }
    if {[llength $data(0)] < 2} {
        error "$path: no samples"
    }
    set result {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend result $data($column)
    }
    return $result
}

# |DFT(output) / DFT(input)| at each frequency, on a uniform time grid.  The
# first sample of each wave is its baseline.
proc pertif::model::response {times input output frequencies} {
    variable pi
    set n [llength $times]
    if {$n < 16 || [llength $input] != $n || [llength $output] != $n} {
        error "response needs equal waves of 16 samples or more: [llength $times],\
            [llength $input], [llength $output]"
    }
    set t0 [lindex $times 0]
    set step [expr {([lindex $times end] - $t0) / ($n - 1)}]
    if {!($step > 0)} {
        error "time does not advance"
    }
    foreach t [lrange $times 1 end] previous [lrange $times 0 end-1] {
        if {abs($t - $previous - $step) > 1e-3 * $step} {
            error "time grid is not uniform at $t"
        }
    }
    set input_base [lindex $input 0]
    set output_base [lindex $output 0]
    set magnitudes {}
    foreach f $frequencies {
        pertif::model::require_number frequency $f
        set angle [expr {-2.0 * $pi * $f * $step}]
        set rotate_re [expr {cos($angle)}]
        set rotate_im [expr {sin($angle)}]
        set phase_re 1.0
        set phase_im 0.0
        set in_re 0.0
        set in_im 0.0
        set out_re 0.0
        set out_im 0.0
        foreach x $input y $output {
            set x [expr {$x - $input_base}]
            set y [expr {$y - $output_base}]
            set in_re  [expr {$in_re  + $x * $phase_re}]
            set in_im  [expr {$in_im  + $x * $phase_im}]
            set out_re [expr {$out_re + $y * $phase_re}]
            set out_im [expr {$out_im + $y * $phase_im}]
            set next   [expr {$phase_re * $rotate_re - $phase_im * $rotate_im}]
            set phase_im [expr {$phase_re * $rotate_im + $phase_im * $rotate_re}]
            set phase_re $next
        }
        set denominator [expr {hypot($in_re, $in_im)}]
        if {!($denominator > 0)} {
            error "input has no content at $f Hz"
        }
        lappend magnitudes [expr {hypot($out_re, $out_im) / $denominator}]
    }
    return $magnitudes
}

# ----------------------------------------------------------------------------
# Band figures
# ----------------------------------------------------------------------------
# f0 and peak from a parabola through the highest point and its neighbours
# (dB against log f), and -3 dB edges interpolated in dB against log f.
proc pertif::model::band {frequencies magnitudes} {
    set n [llength $frequencies]
    if {$n < 5 || [llength $magnitudes] != $n} {
        error "band needs equal lists of 5 points or more: $n frequencies,\
            [llength $magnitudes] magnitudes"
    }
    set previous ""
    foreach f $frequencies m $magnitudes {
        pertif::model::require_number frequency $f
        pertif::model::require_number magnitude $m
        if {!($f > 0) || !($m > 0)} {
            error "frequency $f or magnitude $m is not positive"
        }
        if {$previous ne "" && $f <= $previous} {
            error "frequencies do not rise at $f"
        }
        set previous $f
        lappend x [expr {log10($f)}]
        lappend y [expr {20.0 * log10($m)}]
    }

    set top 0
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $y $i] > [lindex $y $top]} {
            set top $i
        }
    }
    if {$top == 0 || $top == $n - 1} {
        error "peak at the end of the sweep ([lindex $frequencies $top] Hz)"
    }
    lassign [lrange $x [expr {$top - 1}] [expr {$top + 1}]] x0 x1 x2
    lassign [lrange $y [expr {$top - 1}] [expr {$top + 1}]] y0 y1 y2
    set d0 [expr {$x0 - $x1}]
    set d2 [expr {$x2 - $x1}]
    set a [expr {(($y2 - $y1) / $d2 - ($y0 - $y1) / $d0) / ($d2 - $d0)}]
    set b [expr {($y2 - $y1) / $d2 - $a * $d2}]
    set x_peak [expr {$x1 - $b / (2.0 * $a)}]
    set y_peak [expr {$y1 - $b * $b / (4.0 * $a)}]
    set edge [expr {$y_peak - 20.0 * log10(sqrt(2.0))}]

    set low ""
    for {set i $top} {$i > 0} {incr i -1} {
        set ya [lindex $y [expr {$i - 1}]]
        set yb [lindex $y $i]
        if {$ya < $edge && $yb >= $edge} {
            set xa [lindex $x [expr {$i - 1}]]
            set low [expr {$xa + ($edge - $ya) * ([lindex $x $i] - $xa) / ($yb - $ya)}]
            break
        }
    }
    set high ""
    for {set i $top} {$i < $n - 1} {incr i} {
        set ya [lindex $y $i]
        set yb [lindex $y [expr {$i + 1}]]
        if {$ya >= $edge && $yb < $edge} {
            set xa [lindex $x $i]
            set high [expr {$xa + ($ya - $edge) * ([lindex $x [expr {$i + 1}]] - $xa) / ($ya - $yb)}]
            break
        }
    }
    if {$low eq "" || $high eq ""} {
        error "the -3 dB edges are not both inside the sweep"
    }
    return [dict create \
        f0   [expr {10.0 ** $x_peak}] \
        peak [expr {10.0 ** ($y_peak / 20.0)}] \
        bw   [expr {10.0 ** $high - 10.0 ** $low}]]
}

# ----------------------------------------------------------------------------
# Model against transistors
# ----------------------------------------------------------------------------
# Largest |model / transistor - 1| in percent over the codes of two dicts
# code -> f0, as {percent code}.  The lower code wins a tie.
proc pertif::model::worst_error {model transistors} {
    if {[dict size $model] == 0} {
        error "no codes to compare"
    }
    if {[lsort -integer [dict keys $model]] ne [lsort -integer [dict keys $transistors]]} {
        error "model codes [dict keys $model] are not the transistor codes [dict keys $transistors]"
    }
    set worst ""
    foreach code [lsort -integer [dict keys $model]] {
        set m [pertif::model::require_number "model f0 at code $code" [dict get $model $code]]
        set t [pertif::model::require_number "transistor f0 at code $code" [dict get $transistors $code]]
        if {!($m > 0) || !($t > 0)} {
            error "f0 at code $code is not positive: model $m, transistors $t"
        }
        set error [expr {100.0 * abs($m / $t - 1.0)}]
        if {$worst eq "" || $error > $worst} {
            set worst $error
            set worst_code $code
        }
    }
    return [list $worst $worst_code]
}
