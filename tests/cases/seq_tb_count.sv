// ----------------------------------------------------------------------------
// seq_tb_count.sv   Stand-in testbench timing FAST, PRE and READY on the RTL
// ----------------------------------------------------------------------------
// vvp pertif_seq_tb.vvp +params=tests/cases/seq_params_stand_in.txt

`timescale 1ns / 1ps

module pertif_seq_tb;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b1;
    logic [5:0] count = '0;
    wire        pre;
    wire        fast;
    wire        ready;
    int         failures = 0;

    pertif_seq dut (.clk(clk), .rst_n(rst_n), .pd(pd), .count(count),
                    .pre(pre), .fast(fast), .ready(ready));

    always #500 clk = ~clk;

    // PRE falls on rising edge COUNT + 3 after PD falls, READY one edge later,
    // and FAST on edge COUNT, or edge 3 where COUNT is below 3
    task automatic wake(input int cycles);
        int edges = 0;
        int fast_edge = -1;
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
            if (fast_edge < 0 && !fast)
                fast_edge = edges;
            if (pre_edge < 0 && !pre)
                pre_edge = edges;
            if (ready_edge < 0 && ready)
                ready_edge = edges;
        end
        if (fast_edge != (cycles < 3 ? 3 : cycles) || pre_edge != cycles + 3
                || ready_edge != cycles + 4) begin
            failures++;
            $display("COUNT %0d: FAST fell on edge %0d, PRE on edge %0d, READY rose on edge %0d",
                     cycles, fast_edge, pre_edge, ready_edge);
        end
    endtask

    initial begin
        #1200 rst_n = 1'b1;
        wake(0);
        wake(1);
        wake(2);
        wake(3);
        wake(5);
        wake(48);
        wake(63);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
