// ----------------------------------------------------------------------------
// seq_tb_silent.sv   Stand-in testbench that prints no result
// ----------------------------------------------------------------------------
// vvp pertif_seq_tb.vvp +params=tests/cases/seq_params_stand_in.txt

module pertif_seq_tb;
    initial begin
        $display("model testbench");
        $finish;
    end
endmodule
