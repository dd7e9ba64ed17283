// ----------------------------------------------------------------------------
// pertif_model_tb.sv   Current pulse response of the model
// ----------------------------------------------------------------------------
// +code=N +wave=PATH, and +pertif_params=PATH for the model
`timescale 1ns/1ps

module pertif_model_tb;

    localparam real PULSE_WIDTH  = 2.0e-6;
    localparam real PULSE_HEIGHT = 50.0e-9;
    localparam real RECORD       = 200.0e-6;
    localparam int  DECIMATION   = 5;
    localparam real PI           = 3.14159265358979;

    real        in    = 0.0;
    logic [3:0] trim  = 4'd0;
    logic [5:0] count = 6'd0;
    logic       clk   = 1'b0;
    logic       pd    = 1'b1;
    logic       fast;
    logic       ready;
    real        outp;
    real        outn;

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

    always #500 clk = ~clk;

    initial begin
        int     code;
        string  path;
        integer fd;
        real    step;
        real    t;
        int     samples;

        if (!$value$plusargs("code=%d", code) || code < 0 || code > 15)
            $fatal(1, "pertif_model_tb: no +code=0..15");
        if (!$value$plusargs("wave=%s", path))
            $fatal(1, "pertif_model_tb: no +wave=PATH");
        trim = code[3:0];

        // wake, then let the common mode settle
        #2000 pd = 1'b0;
        fork
            wait (ready === 1'b1);
            #100000 $fatal(1, "pertif_model_tb: READY did not rise");
        join_any
        disable fork;
        #200000;

        // Input and output move half a model step away from the model's own
        // updates, so that neither is read on the step that writes it.
        step = dut.time_step;
        #(step * 0.5e9);
        fd = $fopen(path, "w");
        if (fd == 0)
            $fatal(1, "pertif_model_tb: cannot write %s", path);
        samples = int'(RECORD / step);
        for (int k = 0; k <= samples; k++) begin
            t = k * step;
            if (t > 1.0e-6 && t < 1.0e-6 + PULSE_WIDTH)
                in = PULSE_HEIGHT * (1.0 - $cos(2.0 * PI * (t - 1.0e-6) / PULSE_WIDTH)) / 2.0;
            else
                in = 0.0;
            if (k % DECIMATION == 0)
                $fdisplay(fd, "%.9e %.9e %.9e", t, in, outp - outn);
            #(step * 1.0e9);
        end
        $fclose(fd);
        $finish;
    end

endmodule
