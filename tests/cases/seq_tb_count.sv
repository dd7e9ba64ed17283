// ----------------------------------------------------------------------------
// seq_tb_count.sv   Stand-in testbench timing PRE and READY on the RTL
// ----------------------------------------------------------------------------
// vvp pertif_seq_tb.vvp +params=tests/cases/seq_params_stand_in.txt

`timescale 1ns / 1ps

module pertif_seq_tb;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b1;
    logic [5:0] count = '0;
    wire        pre;
    wire        ready;
    int         failures = 0;

    pertif_seq dut (.clk(clk), .rst_n(rst_n), .pd(pd), .count(count),
                    .pre(pre), .ready(ready));

    always #500 clk = ~clk;

    // PRE falls on rising edge COUNT + 3 after PD falls, READY one edge later
    task automatic wake(input int cycles);
        int edges = 0;
        int pre_edge = -1;
        int ready_edge = -1;
        count = cycles;
        pd    = 1'b1;
        repeat (4) @(posedge clk);
        #300 pd = 1'b0;
        repeat (70) begin
            @(posedge clk);
            #1;
            edges++;
            if (pre_edge < 0 && !pre)
                pre_edge = edges;
            if (ready_edge < 0 && ready)
                ready_edge = edges;
        end
        if (pre_edge != cycles + 3 || ready_edge != cycles + 4) begin
            failures++;
            $display("COUNT %0d: PRE fell on edge %0d, READY rose on edge %0d", cycles,
                     pre_edge, ready_edge);
        end
    endtask

    initial begin
        #1200 rst_n = 1'b1;
        wake(0);
        wake(5);
        wake(48);
        wake(63);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
