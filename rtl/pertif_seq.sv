// ----------------------------------------------------------------------------
// pertif_seq.sv   Wake-up sequencer for boost, precharge and ready
// ----------------------------------------------------------------------------

module pertif_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [5:0] count,
    output logic       pre,
    output logic       fast,
    output logic       ready
);

    logic       pd_meta;
    logic       pd_sync;
    logic [5:0] cycles;

    // pd synchroniser, reset asleep
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_meta <= 1'b1;
            pd_sync <= 1'b1;
        end else begin
            pd_meta <= pd;
            pd_sync <= pd_meta;
        end
    end

    // precharge count and ready
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycles <= '0;
            pre    <= 1'b1;
            ready  <= 1'b0;
        end else if (pd_sync) begin
            cycles <= '0;
            pre    <= 1'b1;
            ready  <= 1'b0;
        end else if (pre) begin
            if (cycles == count)
                pre <= 1'b0;
            else
                cycles <= cycles + 6'd1;
        end else begin
            ready <= 1'b1;
        end
    end

    // Boost: FAST falls three edges before PRE, or at the first counting edge
    // where COUNT is below 3.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            fast <= 1'b1;
        else if (pd_sync)
            fast <= 1'b1;
        else if ({1'b0, cycles} + 7'd3 >= {1'b0, count})
            fast <= 1'b0;
    end

endmodule
