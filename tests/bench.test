# ----------------------------------------------------------------------------
# bench.test   Measurements of the command benches
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches lib pertif_bench.tcl]
source [file join [file dirname $here] benches lib pertif_residual.tcl]

# sampled sum of sines: {harmonic amplitude ...}
proc wave {f components {periods 6} {points 200}} {
    set times {}
    set values {}
    set n [expr {$periods * $points}]
    for {set i 0} {$i < $n} {incr i} {
        set t [expr {$i / ($f * $points)}]
        set v 0.0
        foreach {k a} $components {
            set v [expr {$v + $a * sin(2 * acos(-1) * $k * $f * $t + 0.3 * $k)}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
test figures-1 {lines name = number, other lines passed over} -body {
    pertif::figures "noise\npeak_dbohm = 1.005e+02\nbw_khz = 50\nbw_khz = 52.5\nf0 = 4.7e+04 with= 1.0e+02\n" \
        {peak_dbohm bw_khz}
} -result {peak_dbohm 1.005e+02 bw_khz {50 52.5}}

test figures-2 {a garbled value fails} -body {
    pertif::figures "f0_hz = 1.0e5\nthd_pct = nan-ish\n" {f0_hz thd_pct}
} -returnCodes error -match glob -result {figure thd_pct has no number*}

test figures-3 {a missing figure fails} -body {
    pertif::figures "a = 1\n" {a f0_hz}
} -returnCodes error -result {no figure f0_hz}

# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------
test nearest-1 {nearest of unequal distances, higher code nearer} -body {
    pertif::nearest_code {0 80.0 1 95.0 2 104.0} 100.0
} -result 2

test nearest-2 {the same values in the other order} -body {
    pertif::nearest_code {0 104.0 1 95.0 2 80.0} 100.0
} -result 0

test nearest-3 {a tie goes to the lower code} -body {
    pertif::nearest_code {5 102.0 4 98.0} 100.0
} -result 4

test nearest-4 {a code without f0 fails} -body {
    pertif::nearest_code {0 95.0 1 -1} 100.0
} -returnCodes error -match glob -result {code 1 has no f0*}

test nearest-5 {nothing to search fails} -body {
    pertif::nearest_code {} 100.0
} -returnCodes error -result {no f0 to search}

test bits-1 {code 11 is bits 1 1 0 1, LSB first} -body {
    pertif::code_bits 11
} -result {1 1 0 1}

test bits-2 {code 16 fails} -body {
    pertif::code_bits 16
} -returnCodes error -match glob -result {*not 0 to 15}

# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------
test harmonics-1 {amplitude of the fundamental} -body {
    lassign [wave 100e3 {1 2.0e-3}] times values
    set a [lindex [pertif::harmonics $times $values 100e3 5 1] 0]
    expr {abs($a - 2.0e-3) < 2e-6}
} -result 1

test thd-1 {one percent second harmonic} -body {
    lassign [wave 100e3 {1 5.0e-3 2 5.0e-5}] times values
    set thd [pertif::thd_pct [pertif::harmonics $times $values 100e3 5 9]]
    expr {abs($thd - 1.0) < 0.01}
} -result 1

test thd-2 {second and third add as a root sum of squares} -body {
    lassign [wave 100e3 {1 1.0 2 0.006 3 0.008}] times values
    set thd [pertif::thd_pct [pertif::harmonics $times $values 100e3 5 9]]
    expr {abs($thd - 1.0) < 0.01}
} -result 1

test thd-3 {ninth harmonic counts, tenth does not} -body {
    lassign [wave 100e3 {1 1.0 9 0.02 10 0.5} 6 400] times values
    set thd [pertif::thd_pct [pertif::harmonics $times $values 100e3 5 9]]
    expr {abs($thd - 2.0) < 0.02}
} -result 1

test thd-4 {fewer than nine harmonics fail} -body {
    pertif::thd_pct {1.0 0.01}
} -returnCodes error -match glob -result {THD needs harmonics 1 to 9*}

test thd-5 {no fundamental fails} -body {
    pertif::thd_pct {0 0.1 0 0 0 0 0 0 0}
} -returnCodes error -result {no fundamental}

test harmonics-2 {a wave shorter than the window fails} -body {
    lassign [wave 100e3 {1 1.0} 2] times values
    pertif::harmonics $times $values 100e3 5 9
} -returnCodes error -match glob -result {waveform shorter*}

# ----------------------------------------------------------------------------
# Wake-up measurements
# ----------------------------------------------------------------------------
test rise-1 {rising edge after a falling one} -body {
    set times  {0 1 2 3 4 5}
    set values {1.8 1.8 0 0 1.8 1.8}
    pertif::rise_time $times $values 0.9 0
} -result 3.5

test rise-2 {an edge before the start is skipped} -body {
    pertif::rise_time {0 1 2 3 4 5 6} {0 1.8 1.8 0 0 1.8 1.8} 0.9 1.5
} -result 4.5

test rise-3 {no rising edge fails} -body {
    pertif::rise_time {0 1 2} {1.8 0.9 0} 0.9 0
} -returnCodes error -match glob -result {no rising edge*}

# READY from a release at 10 us, COUNT = 48, burst at 110 us (times in us)
set ready_times  {0 10 62 63 100 110 120}
set ready_values {0 0 0 1.8 1.8 1.8 0}

test ready-1 {rise half way between 62 and 63 us, a fall after the burst is allowed} -body {
    pertif::ready_edge $ready_times $ready_values 0.9 10 49 110
} -result 62.5

test ready-2 {a rise before COUNT + 1 cycles fails} -body {
    pertif::ready_edge {0 10 20 21 120} {0 0 0 1.8 1.8} 0.9 10 49 110
} -returnCodes error -match glob -result {READY rose at 20.5, before 59*}

test ready-3 {a short false wake before the real one fails} -body {
    pertif::ready_edge {0 10 12 12.5 13.5 14 62 63 120} {0 0 0 1.8 1.8 0 0 1.8 1.8} 0.9 10 49 110
} -returnCodes error -match glob -result {READY fell again at 14*}

test ready-4 {a READY that never rises fails} -body {
    pertif::ready_edge {0 10 60 120} {0 0 0.8 0.8} 0.9 10 49 110
} -returnCodes error -match glob -result {READY never rose*}

test ready-5 {a READY that falls before the burst fails} -body {
    pertif::ready_edge {0 10 62 63 80 81 120} {0 0 0 1.8 1.8 0 0} 0.9 10 49 110
} -returnCodes error -match glob -result {READY fell again at 81*}

test ready-6 {a READY already high at release fails} -body {
    pertif::ready_edge {0 10 62 63 120} {1.8 1.8 1.8 1.8 1.8} 0.9 10 49 110
} -returnCodes error -match glob -result {READY was already high*}

test ready-7 {a garbled sample fails} -body {
    pertif::ready_edge {0 10 62 63 120} {0 0 nan-ish 1.8 1.8} 0.9 10 49 110
} -returnCodes error -match glob -result {*not a number*}

test ready-8 {times and values of unequal length fail} -body {
    pertif::ready_edge {0 10 62 63 120} {0 0 0 1.8} 0.9 10 49 110
} -returnCodes error -match glob -result {READY wave has 5 times and 4 values}

test ready-9 {a wave that ends before the burst fails} -body {
    pertif::ready_edge {0 10 62 63 100} {0 0 0 1.8 1.8} 0.9 10 49 110
} -returnCodes error -match glob -result {*does not cover*}

test ready-10 {a garbled limit fails} -body {
    pertif::ready_edge $ready_times $ready_values 0.9 10 {} 110
} -returnCodes error -match glob -result {earliest is not a number*}

test mean-1 {mean over a window} -body {
    pertif::mean {0 1 2 3 4} {9 1 2 3 9} 1 3
} -result 2.0

test integral-1 {a ramp of 0.5 per second, window 1.5 to 3.5 s across a sample} -body {
    format %.6f [pertif::integral {0 2 4} {0 1 2} 1.5 3.5]
} -result 2.500000

test integral-2 {a current step counts only inside the window} -body {
    format %.6f [pertif::integral {0 1 1.000001 3} {0 0 -5e-6 -5e-6} 0.5 2]
} -result -0.000005

test integral-3 {an empty window fails} -body {
    pertif::integral {0 1 2} {1 1 1} 1.5 1.5
} -returnCodes error -match glob -result {no window*}

test integral-4 {a wave that ends before the window fails} -body {
    pertif::integral {0 1 2} {1 1 1} 0.5 3
} -returnCodes error -match glob -result {wave does not cover*}

test integral-5 {a garbled sample fails} -body {
    pertif::integral {0 1 2} {1 x 1} 0.5 1.5
} -returnCodes error -match glob -result {a sample is not a number*}

test deviation-1 {largest excursion below the reference} -body {
    pertif::deviation {0 1 2 3} {0.0 -3.0 2.0 0.0} 0.0 0 3
} -result 3.0

test deviation-2 {largest excursion above the reference} -body {
    pertif::deviation {0 1 2 3} {0.0 2.0 -3.0 0.0 } 1.0 0 3
} -result 4.0

test deviation-3 {an empty window fails} -body {
    pertif::deviation {0 1} {0 0} 0 5 6
} -returnCodes error -match glob -result {no samples*}

test release-1 {largest excursion from the mean of the last window} -body {
    pertif::release_error {0 1 2 3 4 5} {0.0 3.0 -2.0 0.0 1.0 1.0} 1 5 1
} -result 3.0

test release-2 {an excursion above the baseline counts as well} -body {
    pertif::release_error {0 1 2 3 4 5} {0.0 -1.0 5.0 0.0 1.0 1.0} 1 5 1
} -result 4.0

test release-3 {a baseline window longer than the span fails} -body {
    pertif::release_error {0 1 2 3} {0 0 0 0} 2 3 2
} -returnCodes error -match glob -result {baseline window*}

test release-4 {a garbled window fails} -body {
    pertif::release_error {0 1 2 3} {0 0 0 0} 0 3 x
} -returnCodes error -result {window is not a number: 'x'}

test kick-1 {largest move from the value at the instant, downwards} -body {
    pertif::kick {0 1 2 3 4} {9.0 5.0 2.0 6.0 5.0} 1 4
} -result 3.0

test kick-2 {largest move from the value at the instant, upwards} -body {
    pertif::kick {0 1 2 3 4} {1.0 5.0 7.0 4.0 5.0} 1 4
} -result 2.0

test kick-3 {an instant before the wave fails} -body {
    pertif::kick {1 2 3} {0 0 0} 0.5 3
} -returnCodes error -result {no sample at or before 0.5}

# ----------------------------------------------------------------------------
# Netlist rewrites
# ----------------------------------------------------------------------------
proc core_text {} {
    global here
    set channel [open [file join $here cases residual_core.spice]]
    set text [read $channel]
    close $channel
    return $text
}

test span-1 {header with its continuation, body up to .ends} -body {
    lassign [pertif::cell_span ".subckt a p q\n+ r\nX1 p g q b n\n.ends\nX2 p g q b n" a] lines header body
    list $header $body
} -result {1 2}

test span-2 {a cell defined twice fails} -body {
    pertif::cell_span ".subckt a p\n.ends\n.subckt A p\n.ends" a
} -returnCodes error -result {subcircuit a defined 2 times}

test devices-1 {devices of the named cell only, with drain, gate and source} -body {
    lmap device [pertif::cell_devices [core_text] pertif_core] {lindex $device 2}
} -result {PRE PRE pre PRE IN}

test devices-2 {a missing cell fails} -body {
    pertif::cell_devices [core_text] pertif_top
} -returnCodes error -result {subcircuit pertif_top defined 0 times}

test regate-1 {gates moved by drain and source either way round, header on its continuation} -body {
    lassign [pertif::regate [core_text] pertif_core PRE {{IN Q} {IREF xbias_nb}} gate_x] text names
    list $names [lmap device [pertif::cell_devices $text pertif_core] {lindex $device 2}] \
        [lindex [split $text \n] 5]
} -result {{X3 X9} {gate_x PRE gate_x PRE IN} {+ VBP VBPC gate_x}}

test regate-2 {devices of other cells and other gates stay} -body {
    lassign [pertif::regate [core_text] pertif_core PRE {{vbpt xbias_vbpd}} gate_x] text names
    list $names [string match {*X0 VBPT PRE vbpd*} $text] [string match {*X15 Q IN VSSA*} $text]
} -result {X7 1 1}

test regate-3 {a pair that matches nothing fails} -body {
    pertif::regate [core_text] pertif_core PRE {{IN IREF}} gate_x
} -returnCodes error -match glob -result {no device of pertif_core with its gate on PRE*}

test regate-4 {a port that exists already fails} -body {
    pertif::regate [core_text] pertif_core PRE {{IN Q}} IREF
} -returnCodes error -result {pertif_core already has a port IREF}

test regate-5 {a garbled pair fails} -body {
    pertif::regate [core_text] pertif_core PRE {{IN Q VSSA}} gate_x
} -returnCodes error -result {not a pair of nets: 'IN Q VSSA'}

test recouple-1 {the named end of a coupling moves, the other stays} -body {
    lassign [pertif::recouple [core_text] pertif_core {xbias_pb vbpt} vbpt VDDA] text names
    list $names [regexp -line {^Cw2 VDDA xbias_pb 1.16e-14$} $text]
} -result {Cw2 1}

test recouple-2 {the other end when asked} -body {
    lassign [pertif::recouple [core_text] pertif_core {IREF xbias_nb} xbias_nb VSSA] text names
    list $names [regexp -line {^Cw3 IREF VSSA 9.1e-15$} $text]
} -result {Cw3 1}

test recouple-3 {nets with no capacitor between them fail} -body {
    pertif::recouple [core_text] pertif_core {IN vbpt} vbpt VDDA
} -returnCodes error -result {no capacitor of pertif_core between IN and vbpt}

test recouple-4 {an end outside the pair fails} -body {
    pertif::recouple [core_text] pertif_core {IN PRE} Q VSSA
} -returnCodes error -result {Q is not one of IN PRE}

proc hier_text {} {
    global here
    set channel [open [file join $here cases residual_hier.spice]]
    set text [read $channel]
    close $channel
    return $text
}

proc flat_hier {} {
    lindex [pertif::flatten [hier_text] hier_core] 0
}

test flatten-1 {instances expanded with the extraction's names, ports mapped} -body {
    lassign [pertif::flatten [hier_text] hier_core] text count
    list $count [pertif::cell_devices $text hier_core]
} -result {2 {{Xxbias_MSW xbias_vbpd FAST vbpt} {Xxbias_MSWP xbias_vbpd xbias_FASTB vbpt}\
 {Xxbias_MIP xbias_FASTB FAST VDDA} {Xxbias_MIN xbias_FASTB FAST VSSA}\
 {{Xxbias_MR[1]} xbias_vbpd VDDA xbias_r1} {{Xxbias_MR[0]} xbias_r1 VDDA vbpt}\
 {Xxbias_CF vbpt VDDA sky130_fd_pr__cap_mim_m3_1} {Xxpdsw_MPRE IN PRE Q}}}

test flatten-2 {parameters kept as written, continuations joined, plain elements kept} -body {
    set text [flat_hier]
    list [regexp -line {^Xxbias_MSW .* nf=1 +ad='int\(\(nf\+1\)/2\) \* W/nf \* 0.29'$} $text] \
        [regexp -line {^Xxbias_CF vbpt VDDA sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=4 m=4$} $text] \
        [regexp -line {^Ctop vbpt 0 1f$} $text] \
        [regexp -line {^\.subckt hier_core VDDA VSSA IN Q IREF +PRE FAST$} $text]
} -result {1 1 1 1}

test flatten-3 {the leaf cells stay defined} -body {
    lmap device [pertif::cell_devices [flat_hier] leaf_sw] {lindex $device 0}
} -result XMPRE

test flatten-4 {a flat cell comes back with count 0} -body {
    lassign [pertif::flatten [core_text] pertif_core] text count
    list $count [string equal [pertif::cell_devices $text pertif_core] \
                     [pertif::cell_devices [core_text] pertif_core]]
} -result {0 1}

test flatten-5 {instances nest, prefixes add up} -body {
    set text ".subckt inner A B\nXM A G B B nfet W=1\n.ends\n"
    append text ".subckt outer A B\nxin A mid inner\nxin2 mid B inner\n.ends\n"
    append text ".subckt top P Q\nxo P Q outer\n.ends\n"
    lassign [pertif::flatten $text top] flat count
    list $count [pertif::cell_devices $flat top]
} -result {3 {{Xxo_xin_M P xo_xin_G xo_mid} {Xxo_xin2_M xo_mid xo_xin2_G Q}}}

test flatten-6 {a missing cell fails} -body {
    pertif::flatten [hier_text] nocell
} -returnCodes error -result {subcircuit nocell not found}

test flatten-7 {an instance with a net too few fails} -body {
    pertif::flatten [string map {{xpdsw VSSA PRE IN Q} {xpdsw VSSA PRE IN}} [hier_text]] hier_core
} -returnCodes error -result {instance xpdsw of hier_core has 3 nets, leaf_sw has 4 ports}

test flatten-8 {parameters on an instance of the project fail} -body {
    pertif::flatten [string map {{IN Q leaf_sw} {IN Q leaf_sw w=2}} [hier_text]] hier_core
} -returnCodes error -result {instance xpdsw of hier_core passes parameters to leaf_sw}

test flatten-9 {an element that cannot be renamed fails} -body {
    pertif::flatten [string map {{XMPRE P} {VX P 0 1
XMPRE P}} [hier_text]] hier_core
} -returnCodes error -result {element 'VX' of leaf_sw cannot be flattened}

test flatten-10 {a cell defined twice fails} -body {
    pertif::flatten "[hier_text]\n.subckt leaf_sw A\n.ends\n" hier_core
} -returnCodes error -result {subcircuit leaf_sw defined twice}

# ----------------------------------------------------------------------------
# Switch groups and variants of the residual bench
# ----------------------------------------------------------------------------
set hier_groups {
    lowpass  {{FAST same {{vbpt xbias_vbpd}}} {xbias_fastb inverse {{vbpt xbias_vbpd}}}}
    inverter {{FAST same {{xbias_fastb VDDA} {xbias_fastb VSSA}}}}
    pq       {{PRE same {{IN Q}}}}
}

test claim-1 {devices of each group by gate and pair, any case} -body {
    pertif::claim_groups [flat_hier] hier_core $hier_groups
} -result {lowpass {Xxbias_MSW Xxbias_MSWP} inverter {Xxbias_MIP Xxbias_MIN} pq Xxpdsw_MPRE}

test claim-2 {a gated device in no group fails} -body {
    pertif::claim_groups [flat_hier] hier_core [dict remove $hier_groups inverter]
} -returnCodes error -result {devices gated by fast pre xbias_fastb in no group: Xxbias_MIP Xxbias_MIN}

test claim-3 {a pair that takes no device fails} -body {
    pertif::claim_groups [flat_hier] hier_core \
        [dict replace $hier_groups pq {{PRE same {{IN Q}}} {PRE same {{IN VSSA}}}}]
} -returnCodes error -match glob -result {no device of hier_core with its gate on PRE between IN VSSA}

test claim-4 {a device in two groups fails} -body {
    pertif::claim_groups [flat_hier] hier_core [dict replace $hier_groups again {{PRE same {{Q IN}}}}]
} -returnCodes error -match glob -result {devices taken by two pairs:*}

test claim-5 {a garbled entry fails} -body {
    pertif::claim_groups [flat_hier] hier_core [dict replace $hier_groups pq {{PRE up {{IN Q}}}}]
} -returnCodes error -result {group pq: entry 'PRE up {{IN Q}}' is not {gate same|inverse pairs}}

test move-1 {each sense of a group on a port of its own} -body {
    lassign [pertif::move_groups [flat_hier] hier_core $hier_groups lowpass] text ports
    list $ports [lmap device [pertif::cell_devices $text hier_core] {lindex $device 2}] \
        [regexp -line {^\.subckt hier_core .* FAST gate_lowpass gate_lowpass_b$} $text]
} -result {{{gate_lowpass lowpass same} {gate_lowpass_b lowpass inverse}}\
 {gate_lowpass gate_lowpass_b FAST FAST VDDA VDDA VDDA PRE} 1}

test move-2 {ports in the order of the groups asked, either way} -body {
    set a [lindex [pertif::move_groups [flat_hier] hier_core $hier_groups {pq inverter}] 1]
    set b [lindex [pertif::move_groups [flat_hier] hier_core $hier_groups {inverter pq}] 1]
    list $a $b
} -result {{{gate_pq pq same} {gate_inverter inverter same}} {{gate_inverter inverter same} {gate_pq pq same}}}

test move-3 {nothing to move leaves the text} -body {
    lassign [pertif::move_groups [flat_hier] hier_core $hier_groups {}] text ports
    list [string equal $text [flat_hier]] $ports
} -result {1 {}}

test move-4 {an unknown group fails} -body {
    pertif::move_groups [flat_hier] hier_core $hier_groups boost
} -returnCodes error -result {no switch group boost}

test source-1 {a same-sense gate falls at its time} -body {
    pertif::gate_source gate_x gate_x 2e-5 same
} -result "vgate_x gate_xs 0 pwl(0 {vdd} 2e-5 {vdd} 2.0005e-05 0)\nrgate_x gate_xs gate_x 1k\n"

test source-2 {an inverse gate rises at its time} -body {
    pertif::gate_source gate_x gate_x 2e-5 inverse
} -result "vgate_x gate_xs 0 pwl(0 0 2e-5 0 2.0005e-05 {vdd})\nrgate_x gate_xs gate_x 1k\n"

test source-3 {never holds each sense in its on state} -body {
    list [pertif::gate_source a a never same] [pertif::gate_source b b never inverse]
} -result [list "va as 0 {vdd}\nra as a 1k\n" "vb bs 0 0\nrb bs b 1k\n"]

test source-4 {a garbled time fails} -body {
    pertif::gate_source a a 2us same
} -returnCodes error -result {gate a: edge time '2us' is not a positive number of seconds}

test source-5 {an unknown sense fails} -body {
    pertif::gate_source a a 1e-6 low
} -returnCodes error -result {sense 'low' is neither same nor inverse}

test field-1 {a variant's own value, else the default} -body {
    set defaults {start settled fast -3 pq net}
    list [pertif::variant_field {fast -20} fast $defaults] [pertif::variant_field {fast -20} pq $defaults]
} -result {-20 net}

test field-2 {an unknown key in a variant fails} -body {
    pertif::variant_field {fats -20} fast {fast -3}
} -returnCodes error -result {variant field 'fats' is not known}

test field-3 {a variant that is not a dict fails} -body {
    pertif::variant_field {fast} fast {fast -3}
} -returnCodes error -result {variant 'fast' is not a list of keys and values}

test event-1 {times, net and never pass} -body {
    list [pertif::event_time -3 fast] [pertif::event_time net pq] [pertif::event_time never pre]
} -result {-3 net never}

test event-2 {a garbled time fails} -body {
    pertif::event_time soon fast
} -returnCodes error -result {fast 'soon' is neither a time in us, net nor never}

# ----------------------------------------------------------------------------
# ngspice logs
# ----------------------------------------------------------------------------
set log_dir [makeDirectory logs]

test log-1 {a clean log comes back whole} -body {
    makeFile "Circuit: deck\nDone" clean.log $log_dir
    pertif::checked_log $log_dir clean 0
} -result "Circuit: deck\nDone\n"

test log-2 {an error line in the log fails} -body {
    makeFile "Circuit: deck\nError: no such vector v(x)" bad.log $log_dir
    pertif::checked_log $log_dir bad 0
} -returnCodes error -match glob -result {ngspice reported 'Error: no such vector v(x)' in bad*}

test log-3 {a failed run fails even with a clean log} -body {
    makeFile "Circuit: deck" failed.log $log_dir
    pertif::checked_log $log_dir failed 1
} -returnCodes error -match glob -result {ngspice failed on failed*}

test log-4 {a missing log fails} -body {
    pertif::checked_log $log_dir absent 0
} -returnCodes error -match glob -result {couldn't open*}

# ----------------------------------------------------------------------------
# Files and environment
# ----------------------------------------------------------------------------
test wave-1 {two vectors of a wrdata file} -body {
    lassign [pertif::read_wave [file join $here cases wave_two_columns.dat] 2] t a b
    list [llength $t] [lindex $a 2] [lindex $b 1]
} -result {3 -3.000000e-03 1.800000e+00}

test wave-2 {a garbled line fails} -body {
    pertif::read_wave [file join $here cases wave_garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

test wave-3 {a missing file fails} -body {
    pertif::read_wave [file join $here cases no_such_wave.dat]
} -returnCodes error -match glob -result {couldn't open*}

test wave-4 {the wrong column count fails} -body {
    pertif::read_wave [file join $here cases wave_two_columns.dat] 1
} -returnCodes error -match glob -result {*expected 2 fields*}

test values-1 {named rows of a values file, others passed over} -body {
    pertif::row_values [file join $here cases values_system.csv] {wake_settled wake_ready}
} -result {wake_ready 52.5019 wake_settled 0.161}

test values-2 {a row without a number fails} -body {
    pertif::row_values [file join $here cases values_garbled.csv] {wake_settled}
} -returnCodes error -match glob -result {*row wake_settled has no number*}

test values-3 {a missing row fails} -body {
    pertif::row_values [file join $here cases values_system.csv] {wake_ready thd}
} -returnCodes error -match glob -result {*no row thd}

test values-4 {a row given twice fails} -body {
    pertif::row_values [file join $here cases values_twice.csv] {wake_ready}
} -returnCodes error -match glob -result {*row wake_ready appears twice}

test values-5 {a file that is not a values file fails} -body {
    pertif::row_values [file join $here cases wave_two_columns.dat] {wake_ready}
} -returnCodes error -match glob -result {*unexpected header*}

test setting-1 {a missing setting fails} -body {
    unset -nocomplain ::env(SIGNOFF_NOSUCH)
    pertif::setting NOSUCH
} -returnCodes error -result {SIGNOFF_NOSUCH is not set}

# ----------------------------------------------------------------------------
# CLK source
# ----------------------------------------------------------------------------
# time (ns) and level (fraction of vddd) of each PWL point
proc clock_points {text} {
    set body [string map {"\n+" " "} $text]
    if {![regexp {pwl\((.*)\)\s*r=500n} $body -> list]} {
        error "no pwl ... r=500n in the clock lines"
    }
    set points {}
    foreach {t v} $list {
        if {![regexp {^([0-9.]+)n?$} $t -> time]} { error "bad time $t" }
        if {$v eq "0"} {
            set level 0
        } elseif {![regexp {^vddd\*([0-9.]+)$} $v -> level]} {
            error "bad level $v"
        }
        lappend points $time $level
    }
    return $points
}

proc level_at {points time} {
    foreach {t v} $points {
        if {abs($t - $time) < 1e-6} { return $v }
    }
    error "no point at $time ns"
}

test clock-1 {rising edge from 500 ns, half way at 502.5 ns, high from 505 ns} -body {
    set p [clock_points [pertif::clock_source]]
    list [level_at $p 500] [level_at $p 502.5] [level_at $p 505] [level_at $p 510]
} -result {0 0.5 1 1}

test clock-2 {falling edge from 1000 ns, low from 1005 ns to the repeat} -body {
    set p [clock_points [pertif::clock_source]]
    list [level_at $p 1000] [level_at $p 1002.5] [level_at $p 1005] [level_at $p 1500]
} -result {1 0.5 0 0}

test clock-3 {times rise strictly, points at most 0.25 ns apart on the edges} -body {
    set p [clock_points [pertif::clock_source]]
    set last -1
    set widest 0
    foreach {t v} $p {
        if {$t <= $last} { error "time $t after $last" }
        if {($t > 500 && $t <= 510) || ($t > 1000 && $t <= 1010)} {
            set widest [expr {max($widest, $t - $last)}]
        }
        set last $t
    }
    expr {$widest <= 0.25 + 1e-9}
} -result 1

test clock-5 {a grid of 0.125 ns halves the spacing and keeps the edges} -body {
    set p [clock_points [pertif::clock_source 0.125]]
    set widest 0
    set last -1
    foreach {t v} $p {
        if {$t > 500 && $t <= 510} {
            set widest [expr {max($widest, $t - $last)}]
        }
        set last $t
    }
    list $widest [level_at $p 501.125] [level_at $p 1002.5] [expr {[llength $p] / 2}]
} -result {0.125 0.225 0.5 164}

test clock-6 {a grid that is no step fails} -body {
    pertif::clock_source 0
} -returnCodes error -match glob -result {clock grid '0'*}

foreach deck {benches/vdds.sp review/pd_midcount.sp review/pgate_fast.sp} {
    test clock-deck-[file tail $deck] "$deck carries the typed-out CLK source" -body {
        set channel [open [file join [file dirname $here] $deck]]
        set text [read $channel]
        close $channel
        expr {[string first [pertif::clock_source] $text] >= 0}
    } -result 1
}

test clock-4 {a level outside vddd expressions fails} -body {
    clock_points "vclk clks 0 pwl( 0 0 500n 1.8 ) r=500n"
} -returnCodes error -result {bad level 1.8}

# whole-circuit steps, with and without the environment's settings
proc with_steps {grid step} {
    set saved [array get ::env PERTIF_*]
    array unset ::env PERTIF_*
    if {$grid ne ""} { set ::env(PERTIF_CLOCK_GRID) $grid }
    if {$step ne ""} { set ::env(PERTIF_MAX_STEP) $step }
    set status [catch {pertif::wake_steps} result]
    array unset ::env PERTIF_*
    array set ::env $saved
    return -code $status $result
}

test steps-1 {plain trapezoid and 20 ns by default} -body {
    with_steps "" ""
} -result {5 20}

test steps-2 {the environment sets grid and step} -body {
    with_steps 0.25 2.5
} -result {0.25 2.5}

test steps-3 {a step that is no number fails} -body {
    with_steps "" ten
} -returnCodes error -match glob -result {maximum step 'ten'*}

test steps-4 {a grid of 0 ns fails} -body {
    with_steps 0 10
} -returnCodes error -match glob -result {clock grid '0'*}

# ----------------------------------------------------------------------------
# Device values from ngspice `show`
# ----------------------------------------------------------------------------
# two show blocks in the layout ngspice prints them; VGS - VT is 263.4 mV for
# m2 and 213.4 mV for m3
proc show_block {key vgs vth} {
    return "device $key\n BSIM4v5: Berkeley Short Channel IGFET Model-4\n     device m.xcore.xbiquad.x${key}a\[\n      model xcore.xbiquad.x${key}a\[3\]\n        vgs              $vgs\n        vth              $vth\n\n"
}
set two_devices "Circuit: gate bias\n[show_block m2 0.794168 0.530752][show_block m3 0.744168 0.530752]"

test device-1 {values after the marker, up to the blank line} -body {
    pertif::device_values $two_devices "device m3" {vth vgs}
} -result {vgs 0.744168 vth 0.530752}

test device-2 {a parameter of the next block is not taken} -body {
    pertif::device_values "device m2\n        vgs  0.79\n\ndevice m3\n        vth  0.53\n" "device m2" {vgs vth}
} -returnCodes error -result {no vth after 'device m2'}

test device-3 {a missing marker fails} -body {
    pertif::device_values $two_devices "device m4" {vgs vth}
} -returnCodes error -result {no line 'device m4'}

test device-4 {a garbled value fails} -body {
    pertif::device_values "device m2\n        vgs  0.79\n        vth  nan-ish\n" "device m2" {vgs vth}
} -returnCodes error -match glob -result {vth after 'device m2' has no number*}

test overdrive-1 {lowest VGS - VT in mV, the lower device second} -body {
    format %.1f [pertif::overdrive_mv $two_devices {m2 m3}]
} -result 213.4

test overdrive-2 {lowest VGS - VT in mV, the lower device first} -body {
    set text "[show_block m2 0.744168 0.530752][show_block m3 0.794168 0.530752]"
    format %.1f [pertif::overdrive_mv $text {m2 m3}]
} -result 213.4

test overdrive-3 {a device below threshold gives a negative overdrive} -body {
    format %.1f [pertif::overdrive_mv [show_block m2 0.430752 0.530752] {m2}]
} -result -100.0

test overdrive-4 {no devices fails} -body {
    pertif::overdrive_mv $two_devices {}
} -returnCodes error -result {no devices}

cleanupTests
