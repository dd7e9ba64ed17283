// ----------------------------------------------------------------------------
// seq_tb_broken.sv   Stand-in testbench that does not compile
// ----------------------------------------------------------------------------
// vvp pertif_seq_tb.vvp +params=tests/cases/seq_params_stand_in.txt

module pertif_seq_tb;
    initial begin
        $display("failures = 0")
        $finish;
    end
endmodule
