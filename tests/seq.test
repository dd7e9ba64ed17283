# ----------------------------------------------------------------------------
# seq.test   Icarus runs and result lines of the sequencer bench
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches lib pertif_bench.tcl]
source [file join $root benches lib pertif_logic.tcl]

# Testbenches name their files from the project's root, as in the bench.
cd $root
set dir [file join $root build tests seq]
file delete -force $dir
file mkdir $dir

set plusarg +params=tests/cases/seq_params_stand_in.txt

proc stand_in {name {plusargs {}} {seconds 60}} {
    global dir
    set output [pertif::icarus $dir $name pertif_seq_tb \
                    [list rtl/pertif_seq.sv tests/cases/seq_model_stand_in.sv \
                         tests/cases/$name.sv] {} $plusargs $seconds]
    return [pertif::result_count $output failures]
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ----------------------------------------------------------------------------
# Result lines
# ----------------------------------------------------------------------------
test count-1 {one count among other lines} -body {
    pertif::result_count "COUNT 48: PRE fell on edge 19\nfailures = 3\n\$finish called\n" failures
} -result 3

test count-2 {each name reads its own line, in both orders} -body {
    list [pertif::result_count "failures = 1\nunknown_outputs = 4\n" unknown_outputs] \
         [pertif::result_count "unknown_outputs = 4\nfailures = 1\n" failures]
} -result {4 1}

test count-3 {a missing line fails} -body {
    pertif::result_count "model testbench\n" failures
} -returnCodes error -result {no figure failures}

test count-4 {a line printed twice fails} -body {
    pertif::result_count "failures = 0\nfailures = 0\n" failures
} -returnCodes error -result {failures printed 2 times}

test count-5 {a garbled value fails} -body {
    pertif::result_count "failures = x\n" failures
} -returnCodes error -match glob -result {figure failures has no number*}

test count-6 {a fraction fails} -body {
    pertif::result_count "unknown_outputs = 2.5\n" unknown_outputs
} -returnCodes error -result {unknown_outputs is not a count: '2.5'}

test count-7 {a negative count fails} -body {
    pertif::result_count "failures = -1\n" failures
} -returnCodes error -result {failures is not a count: '-1'}

# ----------------------------------------------------------------------------
# Parameter file named by the testbench
# ----------------------------------------------------------------------------
test plusarg-1 {the token in the top comment} -body {
    pertif::testbench_plusarg tests/cases/seq_tb_pass.sv
} -result +params=tests/cases/seq_params_stand_in.txt

test plusarg-2 {a top comment with no token fails} -body {
    pertif::testbench_plusarg [write_text $dir/none.sv "// banner\n// vvp pertif_seq_tb.vvp\nmodule pertif_seq_tb;\nendmodule\n"]
} -returnCodes error -match glob -result {*names 0 parameter files*}

test plusarg-3 {two different tokens fail} -body {
    pertif::testbench_plusarg [write_text $dir/two.sv "// +params=tests/cases/seq_params_stand_in.txt\n// +corner=tests/cases/seq_tb_pass.sv\n"]
} -returnCodes error -match glob -result {*names 2 parameter files*}

test plusarg-4 {a token below the top comment is not read} -body {
    pertif::testbench_plusarg [write_text $dir/late.sv "// banner\nmodule pertif_seq_tb;\n// +params=tests/cases/seq_params_stand_in.txt\nendmodule\n"]
} -returnCodes error -match glob -result {*names 0 parameter files*}

test plusarg-5 {a parameter file that does not exist fails} -body {
    pertif::testbench_plusarg [write_text $dir/gone.sv "// +params=tests/cases/seq_params_gone.txt\n"]
} -returnCodes error -match glob -result {*names tests/cases/seq_params_gone.txt, which does not exist}

test plusarg-6 {a missing testbench fails} -body {
    pertif::testbench_plusarg benches/seq/no_such_tb.sv
} -returnCodes error -result {no benches/seq/no_such_tb.sv}

# ----------------------------------------------------------------------------
# Stand-in testbenches in Icarus
# ----------------------------------------------------------------------------
test icarus-1 {a passing testbench reads its parameter file} -body {
    stand_in seq_tb_pass [list $plusarg]
} -result 0

test icarus-2 {the same testbench without the plusarg reports a failure} -body {
    stand_in seq_tb_pass
} -result 1

test icarus-3 {two failures are reported as two} -body {
    stand_in seq_tb_fail [list $plusarg]
} -result 2

test icarus-4 {a testbench that prints no result fails} -body {
    stand_in seq_tb_silent [list $plusarg]
} -returnCodes error -result {no figure failures}

test icarus-5 {a result printed twice fails} -body {
    stand_in seq_tb_twice [list $plusarg]
} -returnCodes error -result {failures printed 2 times}

test icarus-6 {a testbench that does not compile fails} -body {
    stand_in seq_tb_broken [list $plusarg]
} -returnCodes error -match glob -result {iverilog failed on seq_tb_broken*}

test icarus-7 {a run that stops fails, even after its result} -body {
    stand_in seq_tb_stop [list $plusarg]
} -returnCodes error -match glob -result {vvp failed on seq_tb_stop*}

test icarus-8 {a run that never ends times out} -body {
    stand_in seq_tb_hang [list $plusarg] 2
} -returnCodes error -result {vvp on seq_tb_hang timed out after 2 s}

test icarus-9 {a missing source fails before compiling} -body {
    pertif::icarus $dir missing pertif_seq_tb {rtl/pertif_seq.sv rtl/no_such_model.sv}
} -returnCodes error -result {no rtl/no_such_model.sv}

# ----------------------------------------------------------------------------
# Planted fault and reset test on the RTL
# ----------------------------------------------------------------------------
test fault-1 {the timing stand-in passes the RTL as it is} -body {
    stand_in seq_tb_count [list $plusarg]
} -result 0

test fault-2 {the count fault applies and fails COUNT = 48 and 63} -body {
    file mkdir $dir/fault/rtl
    file copy -force rtl/pertif_seq.sv $dir/fault/rtl/pertif_seq.sv
    exec patch -s -p1 -d $dir/fault < tests/faults/seq_count_short.patch
    set output [pertif::icarus $dir fault pertif_seq_tb \
                    [list $dir/fault/rtl/pertif_seq.sv tests/cases/seq_tb_count.sv]]
    list [regexp -all {COUNT (48|63):} $output] [pertif::result_count $output failures]
} -result {2 2}

test fault-3 {FAST one edge late fails from COUNT = 3 up, and only there} -body {
    set text [pertif::read_text rtl/pertif_seq.sv]
    set count [regsub {cycles\} \+ 7'd3 >=} $text "cycles\} + 7'd2 >=" text]
    write_text $dir/fast_late.sv $text
    set output [pertif::icarus $dir fast_late pertif_seq_tb \
                    [list $dir/fast_late.sv tests/cases/seq_tb_count.sv]]
    list $count [regexp -all -inline {COUNT \d+} $output] [pertif::result_count $output failures]
} -result {1 {{COUNT 3} {COUNT 5} {COUNT 48} {COUNT 63}} 4}

test reset-1 {the reset test finds no unknown output on the RTL} -body {
    set output [pertif::icarus $dir reset pertif_seq_reset \
                    {benches/seq/pertif_seq_reset.sv rtl/pertif_seq.sv}]
    pertif::result_count $output unknown_outputs
} -result 0

test reset-2 {READY left out of the reset is counted} -body {
    set text [pertif::read_text rtl/pertif_seq.sv]
    set count [regsub {(if \(!rst_n\) begin\s+cycles <= '0;\s+pre    <= 1'b1;)\s+ready  <= 1'b0;} \
                   $text {\1} text]
    write_text $dir/no_ready_reset.sv $text
    set output [pertif::icarus $dir no_ready_reset pertif_seq_reset \
                    [list benches/seq/pertif_seq_reset.sv $dir/no_ready_reset.sv]]
    list $count [expr {[pertif::result_count $output unknown_outputs] > 0}]
} -result {1 1}

test reset-3 {a synchronous reset is counted with the clock stopped} -body {
    set text [pertif::read_text rtl/pertif_seq.sv]
    set count [regsub -all {posedge clk or negedge rst_n} $text {posedge clk} text]
    write_text $dir/sync_reset.sv $text
    set output [pertif::icarus $dir sync_reset pertif_seq_reset \
                    [list benches/seq/pertif_seq_reset.sv $dir/sync_reset.sv]]
    list $count [regexp {clock stopped} $output] [expr {[pertif::result_count $output unknown_outputs] > 0}]
} -result {3 1 1}

test reset-4 {FAST left out of the reset is counted} -body {
    set text [pertif::read_text rtl/pertif_seq.sv]
    set count [regsub {(if \(!rst_n\))\s+fast <= 1'b1;\s+else if \(pd_sync\)} $text {\1 begin end else if (pd_sync)} text]
    write_text $dir/no_fast_reset.sv $text
    set output [pertif::icarus $dir no_fast_reset pertif_seq_reset \
                    [list benches/seq/pertif_seq_reset.sv $dir/no_fast_reset.sv]]
    list $count [regexp {fast x} $output] [expr {[pertif::result_count $output unknown_outputs] > 0}]
} -result {1 1 1}

cleanupTests
