// ----------------------------------------------------------------------------
// pertif_seq_reset.sv   Sequencer outputs known from reset onward
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module pertif_seq_reset;

    localparam real PERIOD = 1000.0;
    localparam real SAMPLE = 10.0;
    localparam real SETTLE = 20.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       pd = 1'bx;
    logic [5:0] count = 'x;
    wire        pre;
    wire        fast;
    wire        ready;

    pertif_seq dut (.clk(clk), .rst_n(rst_n), .pd(pd), .count(count),
                    .pre(pre), .fast(fast), .ready(ready));

    bit    clock_on = 1'b1;
    bit    watching = 1'b0;
    bit    in_reset = 1'b0;
    int    unknown  = 0;
    int    seed     = 20240;
    string phase    = "power-up";
    string shown    = "";

    // ------------------------------------------------------------------------
    // Clock and checks
    // ------------------------------------------------------------------------
    always begin
        #(PERIOD / 2);
        if (clock_on)
            clk = ~clk;
    end

    // The first bad sample of each phase is shown.
    task automatic flag(input string what);
        unknown++;
        if (phase != shown) begin
            $display("%0t, %s: pre %b, fast %b, ready %b, %s", $time, phase, pre, fast, ready,
                     what);
            shown = phase;
        end
    endtask

    // In reset the outputs must be exactly PRE and FAST high and READY low.
    // After release any known level is accepted, so only X and Z count there.
    initial begin
        #(SAMPLE / 2);
        forever begin
            if (watching) begin
                if (in_reset && (pre !== 1'b1 || fast !== 1'b1 || ready !== 1'b0))
                    flag("not the reset values");
                else if (!in_reset && ($isunknown(pre) || $isunknown(fast) || $isunknown(ready)))
                    flag("unknown");
            end
            #(SAMPLE);
        end
    end

    task automatic assert_reset(input string name);
        phase = name;
        rst_n = 1'b0;
        pd    = 1'bx;
        count = 'x;
        #(SETTLE);
        in_reset = 1'b1;
    endtask

    // Release 0.3 periods after a rising edge, wake with the COUNT set and
    // expect READY by edge COUNT + 4 after PD falls.
    task automatic wake;
        @(posedge clk);
        #(0.3 * PERIOD);
        in_reset = 1'b0;
        phase = "released, asleep";
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #(0.3 * PERIOD);
        phase = "waking";
        pd = 1'b0;
        repeat (count + 5) @(posedge clk);
        #(0.3 * PERIOD);
        if (pre !== 1'b0 || fast !== 1'b0 || ready !== 1'b1)
            flag("no wake by edge COUNT + 4");
    endtask

    task automatic scramble(input int steps);
        repeat (steps) begin
            #(PERIOD * 0.37);
            pd    = $random(seed);
            count = $random(seed);
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        $timeformat(-9, 0, " ns", 0);
        #(3 * PERIOD);

        // reset with unknown, floating and toggling inputs, clock running
        assert_reset("reset, inputs unknown");
        watching = 1'b1;
        #(4 * PERIOD);
        phase = "reset, inputs floating";
        pd    = 1'bz;
        count = 'z;
        #(4 * PERIOD);
        phase = "reset, inputs toggling";
        scramble(40);

        // clock stopped low, high and unknown
        clock_on = 1'b0;
        clk   = 1'b0;
        phase = "reset, clock stopped low";
        scramble(20);
        clk   = 1'b1;
        phase = "reset, clock stopped high";
        scramble(20);
        clk   = 1'bx;
        phase = "reset, clock unknown";
        pd    = 1'bx;
        count = 'x;
        #(4 * PERIOD);

        // release asleep and wake, then reset while counting
        pd    = 1'b1;
        count = 6'd5;
        clk   = 1'b0;
        clock_on = 1'b1;
        wake();
        pd = 1'b1;
        repeat (3) @(posedge clk);
        #(0.3 * PERIOD) pd = 1'b0;
        repeat (4) @(posedge clk);
        #(0.3 * PERIOD);
        assert_reset("reset while counting");
        #(6 * PERIOD);

        // wake again, then reset with the clock stopped
        pd    = 1'b1;
        count = 6'd5;
        wake();
        clock_on = 1'b0;
        clk = 1'b0;
        assert_reset("reset after wake, clock stopped");
        scramble(10);

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
