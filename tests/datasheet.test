# ----------------------------------------------------------------------------
# datasheet.test   Trim sweep records and datasheet tables
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join [file dirname $here] scripts datasheet_procs.tcl]

# sweep run folder under the temporary directory with one sweep.txt
proc sweep_run {name text} {
    set folder [makeDirectory [file join $name spec sweep tt_iamb_0.0]]
    makeDirectory [file join $name spec sweep ss_cold_iamb_100n]
    if {$text ne ""} {
        makeFile $text [file join $folder sweep.txt]
    }
    return [file join [temporaryDirectory] $name]
}

# records of all 16 codes at 27 C with f0 = 60 + 5 code kHz
proc codes_at_27 {} {
    set records {}
    for {set code 0} {$code < 16} {incr code} {
        lappend records [list 27 $code [expr {60.0 + 5 * $code}] 101.0 50.0]
    }
    return $records
}

# ----------------------------------------------------------------------------
# Sweep records
# ----------------------------------------------------------------------------
test record-1 {f0 in kHz and bandwidth from the two band edges} -body {
    pertif::sweep_record "f0_code3 = 1.0e5\npeak_code3 = 101.2\nflo_code3 = 75e3\nfhi_code3 = 125e3\n" 27 3
} -result {27 3 100 101.2 50}

test record-2 {edges in the wrong order fail the point} -body {
    pertif::sweep_record "f0_code3 = 1.0e5\npeak_code3 = 101.2\nflo_code3 = 125e3\nfhi_code3 = 75e3\n" 27 3
} -match glob -result {27 3 failed {no band edges*}}

test record-3 {a missing figure fails the point with its name} -body {
    pertif::sweep_record "f0_code3 = 1.0e5\npeak_code3 = 101.2\nflo_code3 = 75e3\n" 0 3
} -result {0 3 failed {no figure fhi_code3}}

test record-4 {another code's figures do not count} -body {
    pertif::sweep_record "f0_code4 = 1.0e5\npeak_code4 = 101\nflo_code4 = 75e3\nfhi_code4 = 125e3\n" 70 3
} -result {70 3 failed {no figure f0_code3}}

test read-sweep-1 {points and a failure with its reason} -body {
    pertif::read_sweep [file join $cases sweep_points.txt]
} -result {{27 0 44.53 101.116 49.04} {27 1 53.94 101.158 49.02} {70 1 failed {ngspice failed on sweep_70, see sweep_70.log}}}

test read-sweep-2 {a short line fails} -body {
    pertif::read_sweep [file join $cases sweep_garbled.txt]
} -returnCodes error -match glob -result {*not a record: '27 1 53.94 101.158'}

test read-sweep-3 {a missing file fails} -body {
    pertif::read_sweep [file join $cases no_sweep.txt]
} -returnCodes error -match glob -result {couldn't open*}

# ----------------------------------------------------------------------------
# Sweep folders and trim
# ----------------------------------------------------------------------------
test points-1 {every point of a run that wrote nothing is failed} -body {
    set run [sweep_run points1 ""]
    set folders [datasheet::run_folders $run sweep]
    set points [datasheet::sweep_points [dict get $folders ss_cold 100] {0 27 70}]
    list [dict size $points] [dict get $points 70,15]
} -match glob -result {48 {70 15 failed {no sweep.txt, see *command.log}}}

test points-2 {points without a record are failed, the others kept} -body {
    set run [sweep_run points2 "27 0 44.5 101.1 49.0\n27 1 failed {no peak}\n"]
    set points [datasheet::sweep_points [dict get [datasheet::run_folders $run sweep] tt 0] {27}]
    list [dict get $points 27,0] [dict get $points 27,1] [lrange [dict get $points 27,2] 0 2]
} -result {{27 0 44.5 101.1 49.0} {27 1 failed {no peak}} {27 2 failed}}

test points-3 {a missing folder fails all its points} -body {
    lindex [dict get [datasheet::sweep_points "" {27}] 27,4] 3
} -result {no run folder}

test points-4 {a garbled sweep.txt fails all its points with the reason} -body {
    set run [sweep_run points4 "27 0 44.5 101.1\n"]
    set points [datasheet::sweep_points [dict get [datasheet::run_folders $run sweep] tt 0] {27}]
    lindex [dict get $points 27,9] 3
} -match glob -result {*not a record*}

test ambient-1 {folder names give the ambient current in nA} -body {
    list [datasheet::ambient_na 0.0] [datasheet::ambient_na 100n] [datasheet::ambient_na 1e-07]
} -result {0 100 100}

test ambient-2 {a garbled ambient current fails} -body {
    datasheet::ambient_na 100u
} -returnCodes error -result {ambient current '100u' is not a number}

test trim-1 {code nearest 100 kHz at 27 C and its f0 at each temperature} -body {
    set records [codes_at_27]
    lappend records {0 8 101.5 101.0 50.0} {70 8 98.2 101.0 50.0} {0 7 96.0 101.0 50.0}
    datasheet::trim_result $records {0 27 70}
} -result {8 {0 101.5 27 100.0 70 98.2} {}}

test trim-2 {the same points in the other order} -body {
    set records [lreverse [codes_at_27]]
    lappend records {70 8 98.2 101.0 50.0} {0 7 96.0 101.0 50.0} {0 8 101.5 101.0 50.0}
    datasheet::trim_result $records {0 27 70}
} -result {8 {0 101.5 27 100.0 70 98.2} {}}

test trim-3 {a failed code at 27 C leaves no code, with the reason} -body {
    set records [lreplace [codes_at_27] 5 5 {27 5 failed {no peak}}]
    datasheet::trim_result $records {0 27}
} -result {{} {} {code 5 failed at 27 C}}

test trim-4 {a failed trimmed point is empty} -body {
    set records [codes_at_27]
    lappend records {70 8 failed {no peak}}
    lindex [datasheet::trim_result $records {27 70}] 1
} -result {27 100.0 70 {}}

# ----------------------------------------------------------------------------
# Sign-off run figures
# ----------------------------------------------------------------------------
test spread-1 {minimum and maximum over corners, typical the tt median} -body {
    set figures [datasheet::row_figures [file join $cases values_datasheet.csv]]
    datasheet::spread [dict get $figures peak_transimpedance points]
} -result {100.9 101.2 101.7}

test spread-2 {an even count at tt gives the lower middle value} -body {
    set figures [datasheet::row_figures [file join $cases values_datasheet.csv]]
    datasheet::spread [dict get $figures wake_ready points]
} -result {52.11 52.51 54.2}

test spread-3 {unequal values in both orders} -body {
    list [datasheet::spread {{{tt iamb=0} 3.0} {{ss_cold iamb=0} 1.0} {{tt iamb=100n} 2.0}}] \
         [datasheet::spread {{{tt iamb=100n} 2.0} {{ss_cold iamb=0} 1.0} {{tt iamb=0} 3.0}}]
} -result {{1.0 2.0 3.0} {1.0 2.0 3.0}}

test spread-4 {no tt value leaves typical empty} -body {
    set figures [datasheet::row_figures [file join $cases values_datasheet.csv]]
    datasheet::spread [dict get $figures output_noise points]
} -result {96.15 {} 116.6}

test figures-1 {rows in file order with their units} -body {
    set figures [datasheet::row_figures [file join $cases values_datasheet.csv]]
    list [dict keys $figures] [dict get $figures wake_ready unit]
} -result {{peak_transimpedance wake_ready output_noise} us}

test figures-2 {a value that is not a number fails} -body {
    datasheet::row_figures [file join $cases values_text.csv]
} -returnCodes error -match glob -result {*row wake_ready at 'ss_cold iamb=0' has no number: 'late'}

test figures-3 {a file of another kind fails} -body {
    datasheet::row_figures [file join $cases wave_two_columns.dat]
} -returnCodes error -match glob -result {*unexpected header*}

test figures-4 {a missing file fails} -body {
    datasheet::row_figures [file join $cases no_values.csv]
} -returnCodes error -match glob -result {couldn't open*}

test ambients-1 {ambient currents of the points, none named as 0} -body {
    list [datasheet::ambients {{{tt iamb=100n temp=0} 1} {{ss_cold iamb=0} 2} {{tt iamb=100n} 3}}] \
         [datasheet::ambients {{tt 1} {{tt sample 3} 2}}]
} -result {{0, 100} 0}

test table-1 {table.md rows, an escaped bar kept in its cell} -body {
    set rows [datasheet::read_table [file join $cases table_datasheet.md]]
    list [llength $rows] [dict get [lindex $rows 1] Row] [dict get [lindex $rows 1] Status]
} -result {4 {largest |model f0 / transistor f0 - 1| at codes 0, 8 and 15} {not measured}}

test table-2 {a file that is not table.md fails} -body {
    datasheet::read_table [file join $cases values_datasheet.csv]
} -returnCodes error -match glob -result {not a table line*}

test limits-1 {limits and status of the measured rows, by name} -body {
    set figures [datasheet::row_figures [file join $cases values_datasheet.csv]]
    datasheet::limits [datasheet::read_table [file join $cases table_datasheet.md]] $figures
} -result {peak_transimpedance {limit {96 to 104} status {met on the schematic}} wake_ready {limit {at most 60} status {met on the schematic}} output_noise {limit {at most 150} status {met on the schematic (stretch)}}}

test limits-2 {rows out of order do not match and fail} -body {
    set figures [datasheet::row_figures [file join $cases values_datasheet.csv]]
    datasheet::limits [datasheet::read_table [file join $cases table_swapped.md]] $figures
} -returnCodes error -result {table.md row 'power-down released to ready high' does not match row peak_transimpedance of values.csv}

test limit-text-1 {an unknown limit fails} -body {
    datasheet::limit_text "between 1 and 2"
} -returnCodes error -result {limit not understood: 'between 1 and 2'}

test count-1 {COUNT from the six pin sources of a system deck} -body {
    datasheet::deck_count [file join $cases system_count.sp]
} -result 48

test count-2 {a deck without the pin sources fails} -body {
    datasheet::deck_count [file join $cases table_datasheet.md]
} -returnCodes error -match glob -result {*0 of the six COUNT sources}

test release-1 {PD release from the PD source} -body {
    datasheet::release_time [file join $cases system_count.sp]
} -result 10.4e-6

# ----------------------------------------------------------------------------
# Document text
# ----------------------------------------------------------------------------
set document "# Title\n\n<!-- part: generated by old -->\nold line\n<!-- end part -->\n\nlast\n"

test block-1 {only the block is replaced} -body {
    datasheet::replace_block $document part "new run" "line 1\nline 2"
} -result "# Title\n\n<!-- part: generated by new run -->\nline 1\nline 2\n<!-- end part -->\n\nlast\n"

test block-2 {a missing closing marker fails} -body {
    datasheet::replace_block "<!-- part: generated by x -->\ntext\n" part new body
} -returnCodes error -match glob -result {expected one*found 1 and 0}

test block-3 {a marker twice fails} -body {
    datasheet::replace_block "$document$document" part new body
} -returnCodes error -match glob -result {expected one*found 2 and 2}

test block-4 {a closing marker before the opening one fails} -body {
    datasheet::replace_block "<!-- end part -->\n<!-- part: generated by x -->\n" part new body
} -returnCodes error -result {'<!-- end part -->' stands before its opening line}

test number-1 {four digits, whole numbers as they are} -body {
    list [datasheet::number 100.95] [datasheet::number 0.149204] [datasheet::number 13.0] \
         [datasheet::number ""]
} -result {101.0 0.1492 13 {}}

test columns-1 {columns padded, numbers to the right} -body {
    datasheet::table {Name Value} {l r} {{a 1.5} {long 22}}
} -result "| Name | Value |\n| ---- | ----: |\n| a    |   1.5 |\n| long |    22 |"

foreach run {points1 points2 points4} {
    removeDirectory $run
}
cleanupTests
