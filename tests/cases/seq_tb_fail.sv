// ----------------------------------------------------------------------------
// seq_tb_fail.sv   Stand-in testbench that reports two failures
// ----------------------------------------------------------------------------
// vvp pertif_seq_tb.vvp +params=tests/cases/seq_params_stand_in.txt

module pertif_seq_tb;
    initial begin
        $display("COUNT 48: PRE fell after 16 cycles");
        $display("COUNT 63: PRE fell after 31 cycles");
        $display("failures = 2");
        $finish;
    end
endmodule
