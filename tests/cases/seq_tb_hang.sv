// ----------------------------------------------------------------------------
// seq_tb_hang.sv   Stand-in testbench that never ends
// ----------------------------------------------------------------------------
// vvp pertif_seq_tb.vvp +params=tests/cases/seq_params_stand_in.txt

module pertif_seq_tb;
    logic clk = 1'b0;

    always #1 clk = ~clk;
endmodule
