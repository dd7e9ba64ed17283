# ----------------------------------------------------------------------------
# seq.tcl   Sequencer reset test and model testbench in Icarus
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] lib pertif_bench.tcl]
source [file join [file dirname [info script]] lib pertif_logic.tcl]

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set models $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
set testbench benches/seq/pertif_seq_tb.sv

pertif::main {
    set dir [pertif::setting DIR]

    # reset test on the RTL and on the synthesised gates
    set output [pertif::icarus $dir reset_rtl pertif_seq_reset \
                    {benches/seq/pertif_seq_reset.sv rtl/pertif_seq.sv}]
    puts "reset test, RTL"
    puts "unknown_outputs = [pertif::result_count $output unknown_outputs]"

    set output [pertif::icarus $dir reset_gates pertif_seq_reset \
                    [list benches/seq/pertif_seq_reset.sv build/seq/pertif_seq.v \
                         $models/primitives.v $models/sky130_fd_sc_hd.v] \
                    {-DFUNCTIONAL -DUNIT_DELAY=#1}]
    puts "reset test, gate netlist with the kit's cell models"
    puts "unknown_outputs = [pertif::result_count $output unknown_outputs]"

    # self-checking testbench around the model
    set plusarg [pertif::testbench_plusarg $testbench]
    set output [pertif::icarus $dir model_tb pertif_seq_tb \
                    [list rtl/pertif_seq.sv rtl/pertif_model.sv $testbench] {} [list $plusarg]]
    puts "model testbench, $plusarg"
    puts "failures = [pertif::result_count $output failures]"
}
