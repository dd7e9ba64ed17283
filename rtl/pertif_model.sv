// ----------------------------------------------------------------------------
// pertif_model.sv   Real-number model of the PERTIF front end
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module pertif_model (
    input  real        in,
    input  logic [3:0] trim,
    input  logic [5:0] count,
    input  logic       clk,
    input  logic       pd,
    output logic       fast,
    output logic       ready,
    output real        outp,
    output real        outn
);

    // ------------------------------------------------------------------------
    // Parameters, read from the file named by +pertif_params=PATH
    // ------------------------------------------------------------------------
    real time_step;
    real reset_delay;
    real ambient;
    real photodiode_c;
    real photodiode_r;
    real buffer_gain;
    real buffer_input;
    real buffer_level;
    real buffer_cin;
    real buffer_gin;

    real level   [0:15];
    real gm1     [0:15];
    real g_gamma [0:15];
    real gds1    [0:15];
    real g_q     [0:15];
    real c1      [0:15];
    real cb      [0:15];
    real c_pq    [0:15];
    real c_qp    [0:15];

    bit  loaded = 1'b0;

    function automatic bit finite(input real value);
        return value == value && value < 1.0e300 && value > -1.0e300;
    endfunction

    string scalar_names [0:9] = '{"time_step", "reset_delay", "ambient", "photodiode_c",
                                   "photodiode_r", "buffer_gain", "buffer_input", "buffer_level",
                                   "buffer_cin", "buffer_gin"};
    string code_names   [0:8] = '{"level", "gm1", "g_gamma", "gds1", "g_q", "c1", "cb",
                                   "c_pq", "c_qp"};
    real   scalar_values [0:9];
    real   code_values   [0:8][0:15];
    bit    scalar_seen   [0:9];
    bit    code_seen     [0:8];

    function automatic int scalar_index(input string name);
        for (int i = 0; i < 10; i++)
            if (scalar_names[i] == name)
                return i;
        return -1;
    endfunction

    function automatic int code_index(input string name);
        for (int i = 0; i < 9; i++)
            if (code_names[i] == name)
                return i;
        return -1;
    endfunction

    task automatic read_parameters();
        string  path;
        string  name;
        string  rest;
        integer fd;
        integer n;
        int     index;
        real    value;

        if (!$value$plusargs("pertif_params=%s", path))
            $fatal(1, "pertif_model: no +pertif_params=PATH");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "pertif_model: cannot open parameter file %s", path);
        for (int i = 0; i < 10; i++)
            scalar_seen[i] = 1'b0;
        for (int i = 0; i < 9; i++)
            code_seen[i] = 1'b0;

        forever begin
            n = $fscanf(fd, " %s", name);
            if (n != 1)
                break;
            if (name.substr(0, 0) == "#") begin
                n = $fgets(rest, fd);
                continue;
            end

            index = scalar_index(name);
            if (index >= 0) begin
                if (scalar_seen[index])
                    $fatal(1, "pertif_model: %s: %s given twice", path, name);
                n = $fscanf(fd, " %f", value);
                if (n != 1 || !finite(value))
                    $fatal(1, "pertif_model: %s: %s has no number", path, name);
                scalar_values[index] = value;
                scalar_seen[index]   = 1'b1;
                continue;
            end

            index = code_index(name);
            if (index >= 0) begin
                if (code_seen[index])
                    $fatal(1, "pertif_model: %s: %s given twice", path, name);
                for (int code = 0; code < 16; code++) begin
                    n = $fscanf(fd, " %f", value);
                    if (n != 1 || !finite(value))
                        $fatal(1, "pertif_model: %s: %s has no number for code %0d", path, name, code);
                    code_values[index][code] = value;
                end
                code_seen[index] = 1'b1;
                continue;
            end

            $fatal(1, "pertif_model: %s: unknown parameter '%s'", path, name);
        end
        $fclose(fd);

        for (int i = 0; i < 10; i++)
            if (!scalar_seen[i])
                $fatal(1, "pertif_model: %s: no parameter %s", path, scalar_names[i]);
        for (int i = 0; i < 9; i++)
            if (!code_seen[i])
                $fatal(1, "pertif_model: %s: no parameter %s", path, code_names[i]);

        // same order as scalar_names and code_names
        time_step    = scalar_values[0];
        reset_delay  = scalar_values[1];
        ambient      = scalar_values[2];
        photodiode_c = scalar_values[3];
        photodiode_r = scalar_values[4];
        buffer_gain  = scalar_values[5];
        buffer_input = scalar_values[6];
        buffer_level = scalar_values[7];
        buffer_cin   = scalar_values[8];
        buffer_gin   = scalar_values[9];
        for (int code = 0; code < 16; code++) begin
            level[code]   = code_values[0][code];
            gm1[code]     = code_values[1][code];
            g_gamma[code] = code_values[2][code];
            gds1[code]    = code_values[3][code];
            g_q[code]     = code_values[4][code];
            c1[code]      = code_values[5][code];
            cb[code]      = code_values[6][code];
            c_pq[code]    = code_values[7][code];
            c_qp[code]    = code_values[8][code];
        end

        if (time_step <= 0.0 || time_step > 1.0e-6)
            $fatal(1, "pertif_model: %s: time_step %g is not 0 to 1 us", path, time_step);
        if (reset_delay < 0.0 || photodiode_c < 0.0 || photodiode_r <= 0.0)
            $fatal(1, "pertif_model: %s: negative delay, capacitance or resistance", path);
        loaded = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Sequencer and power gate
    // ------------------------------------------------------------------------
    // The reset is asserted as soon as PD rises and released reset_delay
    // after PD falls, as in pertif_pgate.  A release still pending when PD
    // rises again is dropped, so that a short pulse costs a whole wake.
    logic   rst_n = 1'b0;
    logic   pre_seq;
    logic   fast_seq;
    logic   ready_seq;
    logic   pre;
    integer wake = 0;

    pertif_seq sequencer (
        .clk   (clk),
        .rst_n (rst_n),
        .pd    (pd),
        .count (count),
        .pre   (pre_seq),
        .fast  (fast_seq),
        .ready (ready_seq)
    );

    task automatic release_reset(input integer id);
        wait (loaded);
        #(reset_delay * 1.0e9);
        if (id == wake && pd === 1'b0)
            rst_n = 1'b1;
    endtask

    always @(pd) begin
        wake  = wake + 1;
        rst_n = 1'b0;
        if (pd === 1'b0)
            fork
                release_reset(wake);
            join_none
    end

    assign pre   = pd !== 1'b0 || pre_seq !== 1'b0;
    assign fast  = pd !== 1'b0 || fast_seq !== 1'b0;
    assign ready = pd === 1'b0 && ready_seq === 1'b1;

    // ------------------------------------------------------------------------
    // Biquad: P and Q about their operating point
    // ------------------------------------------------------------------------
    // Node equations of the core with the photodiode and the buffer inputs,
    // integrated by the trapezoidal rule at time_step.  The rule is A-stable
    // and keeps peak and bandwidth, and only warps frequency by (w h)^2 / 12,
    // 0.03 % at 100 kHz and 20 ns.
    //   P:  cpp dvp/dt - c_pq dvq/dt + gpp vp + gpq vq = in - ambient
    //   Q: -c_qp dvp/dt + cqq dvq/dt + gqp vp + gqq vq = 0
    real vp = 0.0;
    real vq = 0.0;
    real current_last = 0.0;

    function automatic int trim_code();
        if ($isunknown(trim))
            $fatal(1, "pertif_model: TRIM is unknown while awake");
        return int'(trim);
    endfunction

    task automatic step();
        int  code;
        real h;
        real current;
        real cpp, cpq, cqp, cqq;
        real gpp, gpq, gqp, gqq;
        real a11, a12, a21, a22, det;
        real r1, r2;
        real ctotal, gtotal, v;

        h       = time_step;
        current = in - ambient;

        if (pd !== 1'b0) begin
            code = $isunknown(trim) ? 0 : int'(trim);
            vp   = -level[code];
            vq   = -level[code];
        end else begin
            code = trim_code();
            cpp  = c1[code] + photodiode_c + buffer_cin;
            cqq  = cb[code] + buffer_cin;
            cpq  = -c_pq[code];
            cqp  = -c_qp[code];
            gpp  = g_gamma[code] + gds1[code] + 1.0 / photodiode_r + buffer_gin;
            gpq  = gm1[code] - g_gamma[code];
            gqp  = -g_gamma[code];
            gqq  = g_gamma[code] + g_q[code] + buffer_gin;

            if (pre) begin
                // P and Q shorted: one node, its charge kept
                ctotal = cpp + cpq + cqp + cqq;
                gtotal = gpp + gpq + gqp + gqq;
                v  = ((cpp + cqp) * vp + (cpq + cqq) * vq) / ctotal;
                v  = ((ctotal / h - gtotal / 2.0) * v + (current + current_last) / 2.0)
                     / (ctotal / h + gtotal / 2.0);
                vp = v;
                vq = v;
            end else begin
                a11 = cpp / h + gpp / 2.0;
                a12 = cpq / h + gpq / 2.0;
                a21 = cqp / h + gqp / 2.0;
                a22 = cqq / h + gqq / 2.0;
                r1  = (cpp / h - gpp / 2.0) * vp + (cpq / h - gpq / 2.0) * vq
                      + (current + current_last) / 2.0;
                r2  = (cqp / h - gqp / 2.0) * vp + (cqq / h - gqq / 2.0) * vq;
                det = a11 * a22 - a12 * a21;
                vp  = (a22 * r1 - a12 * r2) / det;
                vq  = (a11 * r2 - a21 * r1) / det;
            end
        end
        current_last = current;
    endtask

    // ------------------------------------------------------------------------
    // Output buffers
    // ------------------------------------------------------------------------
    // The followers are linear about their operating point and cannot pull
    // below VSSA.  Asleep they are off and their loads sit at VSSA.
    function automatic real follower(input real node);
        real value;
        value = buffer_level + buffer_gain * (node - buffer_input);
        return value > 0.0 ? value : 0.0;
    endfunction

    task automatic drive_outputs();
        int code;
        if (pd !== 1'b0 || $isunknown(trim)) begin
            outp = 0.0;
            outn = 0.0;
        end else begin
            code = int'(trim);
            outp = follower(level[code] + vp);
            outn = follower(level[code] + vq);
        end
    endtask

    // ------------------------------------------------------------------------
    // Time loop
    // ------------------------------------------------------------------------
    initial begin
        outp = 0.0;
        outn = 0.0;
        read_parameters();
        forever begin
            #(time_step * 1.0e9);
            step();
            drive_outputs();
        end
    end

    always @(pd)
        if (loaded)
            drive_outputs();

endmodule
