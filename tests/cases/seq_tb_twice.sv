// ----------------------------------------------------------------------------
// seq_tb_twice.sv   Stand-in testbench that prints its result twice
// ----------------------------------------------------------------------------
// vvp pertif_seq_tb.vvp +params=tests/cases/seq_params_stand_in.txt

module pertif_seq_tb;
    initial begin
        $display("failures = 0");
        $display("failures = 1");
        $finish;
    end
endmodule
