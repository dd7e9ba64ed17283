# ----------------------------------------------------------------------------
# model.test   Model parameters, response and band figures
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches lib pertif_bench.tcl]
source [file join $root benches lib pertif_model.tcl]

set pi [expr {acos(-1)}]
set logic_params [file join $here cases pertif_model_logic.params]
set scratch [file join [temporaryDirectory] pertif_model_test_[pid]]
file mkdir $scratch

# band-pass v/i = R (w0/Q) s / (s^2 + (w0/Q) s + w0^2): peak R at f0, BW f0/Q
proc biquad_magnitude {f f0 q resistance} {
    set x [expr {$f / $f0}]
    return [expr {$resistance / sqrt(1.0 + $q * $q * ($x - 1.0 / $x) ** 2)}]
}

# Impulse response of the same band-pass, sampled.  The response jumps at
# the impulse, so its first sample takes half the jump, as the trapezoidal
# rule does; the error of the sum is then second order in the step.
proc biquad_impulse {f0 q resistance step length} {
    global pi
    set w0 [expr {2.0 * $pi * $f0}]
    set alpha [expr {$w0 / (2.0 * $q)}]
    set wd [expr {sqrt($w0 * $w0 - $alpha * $alpha)}]
    set gain [expr {$resistance * $w0 / $q}]
    set times {0.0}
    set input {0.0}
    set output {0.0}
    set n [expr {int(round($length / $step))}]
    for {set k 0} {$k <= $n} {incr k} {
        set t [expr {$k * $step}]
        lappend times [expr {$t + $step}]
        lappend input [expr {$k == 0 ? 1.0 / $step : 0.0}]
        set h [expr {$gain * exp(-$alpha * $t) * (cos($wd * $t) - $alpha / $wd * sin($wd * $t))}]
        lappend output [expr {$k == 0 ? $h / 2.0 : $h}]
    }
    return [list $times $input $output]
}

# admittances of a core with known parameters at frequency f
proc core_admittances {core f} {
    global pi
    set w [expr {2.0 * $pi * $f}]
    dict with core {}
    return [list \
        [list [expr {$g_gamma + $gds1}] [expr {$w * $c1}]] \
        [list [expr {$gm1 - $g_gamma}] [expr {-$w * $c_pq}]] \
        [list [expr {-$g_gamma}] [expr {-$w * $c_qp}]] \
        [list [expr {$g_gamma + $g_q}] [expr {$w * $cb}]]]
}

# log-spaced frequencies from start, points a decade, up to stop
proc log_grid {start stop points} {
    set frequencies {}
    for {set i 0} {$start * 10.0 ** (double($i) / $points) <= $stop * (1 + 1e-9)} {incr i} {
        lappend frequencies [expr {$start * 10.0 ** (double($i) / $points)}]
    }
    return $frequencies
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

set core_known [dict create gm1 73e-6 g_gamma 4.4e-6 gds1 0.6e-6 g_q 0.25e-6 \
    c1 23.6e-12 cb 30.9e-12 c_pq 2.7e-12 c_qp 0.17e-12]

proc params_text {{skip ""} {replace {}}} {
    set text ""
    foreach name $pertif::model::scalars {
        if {$name eq $skip} { continue }
        append text "$name 1e-9\n"
    }
    foreach name $pertif::model::per_code {
        if {$name eq $skip} { continue }
        append text "$name [lrepeat 16 2.5e-6]\n"
    }
    foreach {from to} $replace {
        set text [string map [list $from $to] $text]
    }
    return $text
}

proc write_text {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ----------------------------------------------------------------------------
# SPICE values and the bench photodiode
# ----------------------------------------------------------------------------
test spice-1 {suffixes p, meg and k} -body {
    list [pertif::model::spice_number 5p] [pertif::model::spice_number 100meg] \
        [pertif::model::spice_number 2.2k]
} -result {5e-12 100000000.0 2200.0}

test spice-2 {m is milli, not mega} -body {
    pertif::model::spice_number 1m
} -result 0.001

test spice-3 {a garbled value fails} -body {
    pertif::model::spice_number 5x
} -returnCodes error -result {not a SPICE number: '5x'}

test photodiode-1 {the bench's photodiode, and the deck without it} -body {
    lassign [pertif::model::photodiode [pertif::stimulus 8]] c r text
    list $c $r [regexp {cph|rph} $text] [regexp {biref} $text]
} -result {5e-12 100000000.0 0 1}

test photodiode-2 {a deck without the photodiode resistor fails} -body {
    pertif::model::photodiode "vdda vdda 0 1.8\ncph in 0 5p\n"
} -returnCodes error -result {no photodiode element rph in the deck}

test alter-1 {code 11 sets trim sources 0, 1 and 3 to VDD} -setup {
    set saved [array get ::env SIGNOFF_VDD]
    set ::env(SIGNOFF_VDD) 1.62
} -body {
    pertif::alter_code 11
} -cleanup {
    unset ::env(SIGNOFF_VDD)
    array set ::env $saved
} -result "alter vt0 dc = 1.62\nalter vt1 dc = 1.62\nalter vt2 dc = 0\nalter vt3 dc = 1.62\n"

# ----------------------------------------------------------------------------
# Core parameters
# ----------------------------------------------------------------------------
test core-1 {parameters back from the admittances of a known core} -body {
    lassign [core_admittances $core_known 100e3] y11 y12 y21 y22
    set core [pertif::model::core_params $y11 $y12 $y21 $y22 100e3]
    set bad {}
    dict for {name value} $core_known {
        if {![near [dict get $core $name] $value 1e-9]} {
            lappend bad $name [dict get $core $name]
        }
    }
    set bad
} -result {}

test core-2 {signs: gm1 positive with Y12 above Y21, couplings positive} -body {
    set core [pertif::model::core_params {5e-6 1.5e-5} {68.7e-6 -1.68e-6} {-4.36e-6 -1.08e-7} \
        {4.61e-6 1.94e-5} 100e3]
    list [near [dict get $core gm1] 73.06e-6 1e-6] [near [dict get $core g_gamma] 4.36e-6 1e-6] \
        [expr {[dict get $core c_pq] > 2.6e-12 && [dict get $core c_pq] < 2.7e-12}] \
        [expr {[dict get $core c_qp] > 0.17e-12 && [dict get $core c_qp] < 0.18e-12}]
} -result {1 1 1 1}

test core-3 {an admittance that is not a number fails} -body {
    pertif::model::core_params {5e-6 1e-5} {7e-5 nan} {-4e-6 0} {4e-6 1e-5} 100e3
} -returnCodes error -match glob -result {imaginary part of y12 is not a number*}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
test params-1 {written and read back} -body {
    set scalars [dict create]
    foreach name $pertif::model::scalars {
        dict set scalars $name 1.5e-6
    }
    set codes [dict create]
    foreach name $pertif::model::per_code {
        set values {}
        for {set code 0} {$code < 16} {incr code} {
            lappend values [expr {$code * 1e-6}]
        }
        dict set codes $name $values
    }
    set path [pertif::model::write_params [file join $scratch good.params] {"test file"} $scalars $codes]
    set params [pertif::model::read_params $path]
    list [expr {[dict get $params buffer_gain] == 1.5e-6}] [expr {[lindex [dict get $params gm1] 15] == 15e-6}]
} -result {1 1}

test params-2 {the logic testbench's file reads} -body {
    expr {[dict get [pertif::model::read_params $logic_params] reset_delay] == 0.75e-6}
} -result 1

test params-3 {a missing parameter fails} -body {
    pertif::model::read_params [write_text missing.params [params_text c_qp]]
} -returnCodes error -match glob -result {*no parameter c_qp}

test params-4 {a garbled value fails} -body {
    pertif::model::read_params [write_text garbled.params [params_text "" {"buffer_gain 1e-9" "buffer_gain 1.0x"}]]
} -returnCodes error -match glob -result {*buffer_gain is not a number: '1.0x'}

test params-5 {a parameter given twice fails} -body {
    pertif::model::read_params [write_text twice.params "[params_text]ambient 0\n"]
} -returnCodes error -match glob -result {*ambient given twice}

test params-6 {fifteen values for a per-code parameter fail} -body {
    pertif::model::read_params [write_text short.params [params_text "" [list "gm1 [lrepeat 16 2.5e-6]" "gm1 [lrepeat 15 2.5e-6]"]]]
} -returnCodes error -match glob -result {*gm1 has 15 values, not 16}

test params-7 {writing without a parameter fails} -body {
    pertif::model::write_params [file join $scratch none.params] {} {} {}
} -returnCodes error -result {no parameter time_step}

# ----------------------------------------------------------------------------
# The model's own reader, in Icarus
# ----------------------------------------------------------------------------
set vvp [file join $scratch model.vvp]
set have_icarus [expr {![catch {exec iverilog -g2012 -o $vvp [file join $root rtl pertif_seq.sv] \
    [file join $root rtl pertif_model.sv] [file join $root benches model pertif_model_tb.sv]}]}]

proc run_model {params} {
    global vvp scratch
    set status [catch {exec vvp -n $vvp +pertif_params=$params +code=8 \
        +wave=[file join $scratch wave.dat] 2>@1} output]
    return [list $status [lindex [split [string trim $output] \n] 0]]
}

test reader-1 {Icarus compiles the model and its pulse testbench} -body {
    set have_icarus
} -result 1

test reader-2 {the model stops on a missing file} -body {
    run_model [file join $scratch no_such.params]
} -match glob -result {1 {*cannot open parameter file*}}

test reader-3 {the model stops on a missing parameter} -body {
    run_model [write_text missing.params [params_text gds1]]
} -match glob -result {1 {*no parameter gds1*}}

test reader-4 {the model stops on a garbled value} -body {
    run_model [write_text garbled.params [params_text "" {"c1 2.5e-6" "c1 abc"}]]
} -match glob -result {1 {*c1 has no number for code 0*}}

test reader-5 {the model stops on an unknown parameter} -body {
    run_model [write_text unknown.params "[params_text]gm2 1\n"]
} -match glob -result {1 {*unknown parameter 'gm2'*}}

# ----------------------------------------------------------------------------
# Wake edges of FAST, PRE and READY, in Icarus
# ----------------------------------------------------------------------------
set wake_vvp [file join $scratch wake.vvp]
set have_wake [expr {![catch {exec iverilog -g2012 -o $wake_vvp [file join $root rtl pertif_seq.sv] \
    [file join $root rtl pertif_model.sv] [file join $here cases model_wake_tb.sv]}]}]

proc wake_lines {count} {
    global wake_vvp logic_params
    set output [exec vvp -n $wake_vvp +pertif_params=$logic_params +count=$count]
    return [lsearch -all -inline -regexp [split $output \n] {^(asleep|edges|PD raised):}]
}

test wake-1 {Icarus compiles the model and its wake testbench} -body {
    set have_wake
} -result 1

test wake-2 {COUNT 24: FAST falls three edges before PRE, and PD forces it high} -body {
    wake_lines 24
} -result {{asleep: fast 1, pre 1, ready 0} {edges: fast 24, pre 27, ready 28} {PD raised: fast 1, pre 1, ready 0}}

test wake-3 {COUNT 1 and 2: FAST falls at the first counting edge} -body {
    list [lindex [wake_lines 1] 1] [lindex [wake_lines 2] 1]
} -result {{edges: fast 3, pre 4, ready 5} {edges: fast 3, pre 5, ready 6}}

test wake-4 {a run without its count stops} -body {
    catch {exec vvp -n $wake_vvp +pertif_params=$logic_params 2>@1} output
    regexp {no \+count=N} $output
} -result 1

# ----------------------------------------------------------------------------
# Response and band figures
# ----------------------------------------------------------------------------
test band-1 {band-pass of 100 kHz, Q 2, 100 kOhm} -body {
    set frequencies [log_grid 20e3 500e3 200]
    set magnitudes {}
    foreach f $frequencies {
        lappend magnitudes [biquad_magnitude $f 100e3 2.0 1e5]
    }
    set band [pertif::model::band $frequencies $magnitudes]
    list [near [dict get $band f0] 100e3 1e-4] [near [dict get $band peak] 1e5 1e-5] \
        [near [dict get $band bw] 50e3 1e-3]
} -result {1 1 1}

test band-2 {a peak off the grid points is interpolated} -body {
    set frequencies [log_grid 20e3 500e3 50]
    set magnitudes {}
    foreach f $frequencies {
        lappend magnitudes [biquad_magnitude $f 61.3e3 1.0 2e5]
    }
    set band [pertif::model::band $frequencies $magnitudes]
    list [near [dict get $band f0] 61.3e3 2e-3] [near [dict get $band peak] 2e5 1e-3] \
        [near [dict get $band bw] 61.3e3 2e-3]
} -result {1 1 1}

test band-3 {a peak at the end of the sweep fails} -body {
    pertif::model::band {1e3 2e3 3e3 4e3 5e3} {1 2 3 4 5}
} -returnCodes error -match glob -result {peak at the end*}

test band-4 {a missing -3 dB edge fails} -body {
    pertif::model::band {1e3 2e3 3e3 4e3 5e3} {0.9 0.95 1.0 0.95 0.9}
} -returnCodes error -result {the -3 dB edges are not both inside the sweep}

test band-5 {a garbled magnitude fails} -body {
    pertif::model::band {1e3 2e3 3e3 4e3 5e3} {0.1 0.5 x 0.5 0.1}
} -returnCodes error -result {magnitude is not a number: 'x'}

test band-6 {frequencies that do not rise fail} -body {
    pertif::model::band {1e3 3e3 2e3 4e3 5e3} {0.1 0.5 1 0.5 0.1}
} -returnCodes error -result {frequencies do not rise at 2e3}

test response-1 {impulse response of the biquad gives its f0, peak and bandwidth} -body {
    lassign [biquad_impulse 100e3 2.0 1e5 50e-9 150e-6] times input output
    set frequencies [log_grid 30e3 300e3 100]
    set band [pertif::model::band $frequencies \
        [pertif::model::response $times $input $output $frequencies]]
    list [near [dict get $band f0] 100e3 2e-3] [near [dict get $band peak] 1e5 5e-3] \
        [near [dict get $band bw] 50e3 5e-3]
} -result {1 1 1}

test response-2 {a scaled, delayed copy of the input has that scale everywhere} -body {
    set times {}
    set input {}
    set output {}
    for {set k 0} {$k < 400} {incr k} {
        set t [expr {$k * 1e-7}]
        lappend times $t
        lappend input [expr {abs($t - 5e-6) < 8e-6 ? exp(-(($t - 5e-6) / 1e-6) ** 2) : 0.0}]
        lappend output [expr {abs($t - 7e-6) < 8e-6 ? 3.0 * exp(-(($t - 7e-6) / 1e-6) ** 2) : 0.0}]
    }
    set bad 0
    foreach m [pertif::model::response $times $input $output {50e3 100e3 200e3}] {
        if {![near $m 3.0 1e-6]} {
            incr bad
        }
    }
    set bad
} -result 0

test response-3 {waves of unequal length fail} -body {
    pertif::model::response [lrepeat 20 0] [lrepeat 20 0] [lrepeat 19 0] {1e5}
} -returnCodes error -match glob -result {response needs equal waves*}

test response-4 {a time grid that is not uniform fails} -body {
    set times {}
    for {set k 0} {$k < 20} {incr k} {
        lappend times [expr {$k == 10 ? 10.5e-7 : $k * 1e-7}]
    }
    pertif::model::response $times [lrepeat 20 1.0] [lrepeat 20 1.0] {1e5}
} -returnCodes error -match glob -result {time grid is not uniform*}

test columns-1 {a short line fails} -body {
    pertif::model::read_columns [write_text short.dat "0 1 2\n1e-7 1\n"] 3
} -returnCodes error -match glob -result {*expected 3 fields*}

test columns-2 {a field that is not a number fails} -body {
    pertif::model::read_columns [write_text text.dat "0 1 2\n1e-7 1 nan\n"] 3
} -returnCodes error -match glob -result {*field is not a number: 'nan'}

test columns-3 {a missing file fails} -body {
    pertif::model::read_columns [file join $scratch no_such.dat] 3
} -returnCodes error -match glob -result {couldn't open*}

# ----------------------------------------------------------------------------
# Worst error over the codes
# ----------------------------------------------------------------------------
test worst-1 {larger error at the higher code} -body {
    pertif::model::worst_error {0 45.0 8 95.0 15 118.0} {0 45.45 8 95.0 15 122.0}
} -match glob -result {3.27868852459* 15}

test worst-2 {the same errors in the other order} -body {
    pertif::model::worst_error {0 118.0 8 95.0 15 45.0} {0 122.0 8 95.0 15 45.45}
} -match glob -result {3.27868852459* 0}

test worst-3 {a model above the transistors counts as much as one below} -body {
    lindex [pertif::model::worst_error {0 102.0 8 97.0} {0 100.0 8 100.0}] 1
} -result 8

test worst-4 {codes that differ fail} -body {
    pertif::model::worst_error {0 45.0 8 95.0} {0 45.0 15 95.0}
} -returnCodes error -match glob -result {model codes*}

test worst-5 {a garbled f0 fails} -body {
    pertif::model::worst_error {0 45.0 8 n/a} {0 45.0 8 95.0}
} -returnCodes error -result {model f0 at code 8 is not a number: 'n/a'}

file delete -force $scratch
cleanupTests
