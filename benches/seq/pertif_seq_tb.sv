// ----------------------------------------------------------------------------
// pertif_seq_tb.sv   Self-checking wake-up testbench around the model
// ----------------------------------------------------------------------------
// vvp plusarg: +pertif_params=tests/cases/pertif_model_logic.params
`timescale 1ns/1ps

module pertif_seq_tb;

    localparam real PERIOD  = 1000.0;
    localparam real TIMEOUT = 200000.0;

    real        in    = 0.0;
    logic [3:0] trim  = 4'd8;
    logic [5:0] count = 6'd48;
    logic       clk   = 1'b0;
    logic       pd    = 1'b1;
    logic       fast;
    logic       ready;
    real        outp;
    real        outn;

    int         failures = 0;
    bit         clock_on = 1'b1;
    realtime    ready_rose;
    realtime    pre_fell;
    realtime    fast_fell;
    realtime    pd_fell;
    int         counts [8] = '{0, 1, 2, 3, 16, 24, 48, 63};

    pertif_model dut (
        .in    (in),
        .trim  (trim),
        .count (count),
        .clk   (clk),
        .pd    (pd),
        .fast  (fast),
        .ready (ready),
        .outp  (outp),
        .outn  (outn)
    );

    // ------------------------------------------------------------------------
    // Clock, 1 MHz, stopped low while clock_on is clear
    // ------------------------------------------------------------------------
    always begin
        #(PERIOD / 2.0);
        clk = clock_on ? ~clk : 1'b0;
    end

    always @(posedge ready)    ready_rose = $realtime;
    always @(negedge dut.pre)  pre_fell   = $realtime;
    always @(negedge fast)     fast_fell  = $realtime;
    always @(negedge pd)       pd_fell    = $realtime;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %.3f us: %s", $realtime / 1000.0, what);
        end
    endtask

    task automatic check_asleep(input string where);
        check(dut.pre === 1'b1, {where, ": PRE high"});
        check(fast === 1'b1, {where, ": FAST high"});
        check(ready === 1'b0, {where, ": READY low"});
        check(outp == 0.0 && outn == 0.0, {where, ": outputs clamped to VSSA"});
    endtask

    // Waits for the sequencer's reset to come free, with a time-out.
    task automatic wait_reset_release(output bit released);
        released = 1'b0;
        fork
            begin
                wait (dut.rst_n === 1'b1);
                released = 1'b1;
            end
            #(TIMEOUT);
        join_any
        disable fork;
        check(released, "reset released after PD fell");
    endtask

    // From the reset release, the first rising clock edge is edge 1.  FAST
    // must fall at edge COUNT (edge 3 for a COUNT below 3), PRE at edge
    // COUNT + 3 and READY rise at edge COUNT + 4, exactly on those edges, and
    // none may move earlier.
    task automatic expect_wake(input string where);
        bit      released;
        int      edges;
        int      last;
        int      fast_edge;
        realtime edge_time;

        wait_reset_release(released);
        if (!released)
            return;
        check($realtime - pd_fell >= dut.reset_delay * 1.0e9 - 0.001 || pd === 1'b1,
              {where, ": reset held for reset_delay after PD fell"});
        check(dut.pre === 1'b1 && fast === 1'b1 && ready === 1'b0,
              {where, ": PRE and FAST high, READY low at reset release"});

        last = int'(count) + 4;
        fast_edge = count < 3 ? 3 : int'(count);
        for (edges = 1; edges <= last + 1; edges++) begin
            @(posedge clk);
            edge_time = $realtime;
            #10;
            if (edges < last - 1)
                check(dut.pre === 1'b1 && ready === 1'b0,
                      $sformatf("%s: COUNT %0d, edge %0d: PRE high and READY low", where, count, edges));
            else if (edges == last - 1)
                check(dut.pre === 1'b0 && ready === 1'b0 && pre_fell == edge_time,
                      $sformatf("%s: COUNT %0d, PRE falls at edge %0d, READY still low", where, count, edges));
            else
                check(dut.pre === 1'b0 && ready === 1'b1,
                      $sformatf("%s: COUNT %0d, edge %0d: READY high", where, count, edges));
            if (edges == last)
                check(ready_rose == edge_time,
                      $sformatf("%s: COUNT %0d, READY rises at edge %0d", where, count, edges));
            if (edges < fast_edge)
                check(fast === 1'b1,
                      $sformatf("%s: COUNT %0d, edge %0d: FAST high", where, count, edges));
            else
                check(fast === 1'b0,
                      $sformatf("%s: COUNT %0d, edge %0d: FAST low", where, count, edges));
            if (edges == fast_edge)
                check(fast_fell == edge_time,
                      $sformatf("%s: COUNT %0d, FAST falls at edge %0d", where, count, edges));
        end
        check(outp > 0.0 && outn > 0.0, {where, ": outputs released once awake"});
    endtask

    // PD falls 0.3 us after a rising clock edge, clear of the edges.
    task automatic release_pd();
        @(posedge clk);
        #300 pd = 1'b0;
    endtask

    task automatic sleep(input real length);
        @(posedge clk);
        #300 pd = 1'b1;
        #1;
        check_asleep("PD raised");
        #(length);
        check_asleep("asleep");
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        bit released;

        #(3 * PERIOD);
        check_asleep("start");

        // wake time at each count
        foreach (counts[i]) begin
            count = 6'(counts[i]);
            release_pd();
            expect_wake($sformatf("wake %0d", i));
            #(5 * PERIOD);
            check(ready === 1'b1, "READY stays high while awake");
            sleep(5 * PERIOD);
        end

        // PD raised in the middle of the count, then a full wake
        count = 6'd48;
        release_pd();
        wait_reset_release(released);
        repeat (20) @(posedge clk);
        #300 pd = 1'b1;
        #1;
        check_asleep("PD raised mid-count");
        repeat (60) begin
            @(posedge clk);
            #10;
            check(ready === 1'b0 && dut.pre === 1'b1 && fast === 1'b1,
                  "READY low, PRE and FAST high while PD is high mid-count");
        end
        release_pd();
        expect_wake("wake after the mid-count PD");

        // PD pulse after FAST fell and before PRE falls, then a full wake
        count = 6'd24;
        sleep(5 * PERIOD);
        release_pd();
        wait_reset_release(released);
        repeat (25) @(posedge clk);
        #300;
        check(fast === 1'b0 && dut.pre === 1'b1, "FAST low and PRE high at edge 25 of a count of 24");
        pd = 1'b1;
        #1;
        check_asleep("PD pulse while PRE alone holds");
        #399 pd = 1'b0;
        expect_wake("wake after a PD pulse while PRE alone holds");

        // PD pulse shorter than a clock period while awake
        #(10 * PERIOD);
        @(posedge clk);
        #200 pd = 1'b1;
        #1;
        check(ready === 1'b0 && dut.pre === 1'b1 && fast === 1'b1,
              "READY low, PRE and FAST high at once on a short PD pulse");
        check(outp == 0.0 && outn == 0.0, "outputs clamped on a short PD pulse");
        #399 pd = 1'b0;
        expect_wake("wake after a short PD pulse");

        // clock stopped in sleep, restarted, then a wake
        sleep(2 * PERIOD);
        clock_on = 1'b0;
        #(30 * PERIOD);
        check_asleep("asleep with the clock stopped");
        clock_on = 1'b1;
        #(3 * PERIOD);
        release_pd();
        expect_wake("wake after the clock restarted");

        // PD released while the clock is stopped: nothing counts until it runs
        sleep(2 * PERIOD);
        @(negedge clk);
        clock_on = 1'b0;
        #(2 * PERIOD) pd = 1'b0;
        #(30 * PERIOD);
        check(dut.rst_n === 1'b1, "reset free with the clock stopped");
        check(ready === 1'b0 && dut.pre === 1'b1 && fast === 1'b1,
              "READY low, PRE and FAST high until the clock runs");
        fork
            expect_wake("wake with the clock restarted after PD fell");
            begin
                #(PERIOD / 4.0);
                clock_on = 1'b1;
            end
        join

        $display("failures = %0d", failures);
        $finish;
    end

    // whole-run time-out
    initial begin
        #(5.0e6);
        failures++;
        $display("FAIL: time-out");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
