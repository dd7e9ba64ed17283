// ----------------------------------------------------------------------------
// model_wake_tb.sv   Wake edges of the model's FAST, PRE and READY
// ----------------------------------------------------------------------------
// vvp +pertif_params=tests/cases/pertif_model_logic.params +count=N
`timescale 1ns/1ps

module model_wake_tb;
    real        in    = 0.0;
    logic [3:0] trim  = 4'd8;
    logic [5:0] count = 6'd0;
    logic       clk   = 1'b0;
    logic       pd    = 1'b1;
    logic       fast;
    logic       ready;
    real        outp;
    real        outn;

    pertif_model dut (.in(in), .trim(trim), .count(count), .clk(clk), .pd(pd),
                      .fast(fast), .ready(ready), .outp(outp), .outn(outn));

    always #500 clk = ~clk;

    // edges counted from the reset release, the first rising edge after it is 1
    initial begin
        int cycles;
        int edges;
        int fast_edge;
        int pre_edge;
        int ready_edge;

        edges      = 0;
        fast_edge  = -1;
        pre_edge   = -1;
        ready_edge = -1;
        if (!$value$plusargs("count=%d", cycles))
            $fatal(1, "model_wake_tb: no +count=N");
        count = cycles[5:0];
        #3000;
        $display("asleep: fast %b, pre %b, ready %b", fast, dut.pre, ready);

        @(posedge clk);
        #300 pd = 1'b0;
        wait (dut.rst_n === 1'b1);
        repeat (cycles + 6) begin
            @(posedge clk);
            #10;
            edges++;
            if (fast_edge < 0 && fast === 1'b0)
                fast_edge = edges;
            if (pre_edge < 0 && dut.pre === 1'b0)
                pre_edge = edges;
            if (ready_edge < 0 && ready === 1'b1)
                ready_edge = edges;
        end
        $display("edges: fast %0d, pre %0d, ready %0d", fast_edge, pre_edge, ready_edge);

        #300 pd = 1'b1;
        #1;
        $display("PD raised: fast %b, pre %b, ready %b", fast, dut.pre, ready);
        $finish;
    end
endmodule
