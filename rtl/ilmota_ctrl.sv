// ilmota power and reset controller
//
// The controller powers the OTA down at once when en falls or rst_n is low,
// and powers it up on a clock edge once the synchronised en is high. From its
// own reset, from every power-up and from every rate change it holds the OTA's
// rst high and counts a wake time for the applied rate, then raises ready and
// passes the user's sample_rst through to rst. Any pd assertion, however short,
// sets a flop that holds ready low until the next count starts, and ready also
// falls at once whenever the rate or mode input differs from the applied one.
// The mode request (sc_req) is handled like the rate, with its own wake counts.
// In SC mode the refresh phases p1 and p2 run in a four-cycle pattern with a
// cycle between them, and every power-up or change into SC mode starts with
// eight cycles of preset, during which p2 stays low.

`timescale 1ns / 1ps

module ilmota_ctrl #(
    parameter int WAKE_FULL = 40,
    parameter int WAKE_QUARTER = 54,
    parameter int WAKE_FULL_SC = 125,
    parameter int WAKE_QUARTER_SC = 119
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic rate,
    input  logic sample_rst,
    input  logic sc_req,
    output logic pd,
    output logic quarter,
    output logic rst,
    output logic ready,
    output logic sc,
    output logic p1,
    output logic p2,
    output logic pre
);

    localparam int WAKE_CT = WAKE_FULL > WAKE_QUARTER ? WAKE_FULL : WAKE_QUARTER;
    localparam int WAKE_SC = WAKE_FULL_SC > WAKE_QUARTER_SC ? WAKE_FULL_SC : WAKE_QUARTER_SC;
    localparam int WAKE_MAX = WAKE_CT > WAKE_SC ? WAKE_CT : WAKE_SC;
    localparam int PRESET_CYCLES = 8;
    localparam int COUNT_BITS = $clog2(WAKE_MAX + 1);

    logic off;
    logic [1:0] en_sync;
    logic [1:0] rate_sync;
    logic [1:0] sc_sync;
    logic powered;
    logic stale;
    logic ready_count;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] count_end;
    logic refresh;
    logic [2:0] cycle;
    logic preset_done;

    // off is an asynchronous clear and set below. Its release cannot upset
    // powered, stale or the phase flops, because they hold their value until en
    // has passed the synchroniser.
    assign off = ~(rst_n & en);

    // synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync <= 2'b00;
            rate_sync <= 2'b00;
            sc_sync <= 2'b00;
        end else begin
            en_sync <= {en_sync[0], en};
            rate_sync <= {rate_sync[0], rate};
            sc_sync <= {sc_sync[0], sc_req};
        end
    end

    // power-up on the clock, power-down at once
    always_ff @(posedge clk or posedge off) begin
        if (off) powered <= 1'b0;
        else powered <= en_sync[1];
    end

    // pd seen since the last count started
    always_ff @(posedge clk or posedge off) begin
        if (off) stale <= 1'b1;
        else if (en_sync[1]) stale <= 1'b0;
    end

    // wake count for the applied rate and mode
    always_comb begin
        case ({sc, quarter})
            2'b00: count_end = COUNT_BITS'(WAKE_FULL - 1);
            2'b01: count_end = COUNT_BITS'(WAKE_QUARTER - 1);
            2'b10: count_end = COUNT_BITS'(WAKE_FULL_SC - 1);
            default: count_end = COUNT_BITS'(WAKE_QUARTER_SC - 1);
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            quarter <= 1'b0;
            sc <= 1'b0;
            count <= '0;
            ready_count <= 1'b0;
        end else if (stale || rate_sync[1] != quarter || sc_sync[1] != sc) begin
            quarter <= rate_sync[1];
            sc <= sc_sync[1];
            count <= '0;
            ready_count <= 1'b0;
        end else if (!ready_count) begin
            if (count == count_end) ready_count <= 1'b1;
            else count <= count + 1'b1;
        end
    end

    // Refresh phases. The phase flops look at en_sync and sc_sync, the values that
    // powered and sc take at the same edge, so the phases start and park together
    // with pd and sc rather than a cycle later.
    assign refresh = en_sync[1] & sc_sync[1];

    always_ff @(posedge clk or posedge off) begin
        if (off) begin
            cycle <= '0;
            preset_done <= 1'b0;
            p1 <= 1'b0;
            p2 <= 1'b0;
            pre <= 1'b0;
        end else if (!refresh) begin
            cycle <= '0;
            preset_done <= 1'b0;
            p1 <= 1'b0;
            p2 <= 1'b0;
            pre <= 1'b0;
        end else begin
            cycle <= cycle + 1'b1;
            p1 <= cycle[1:0] == 2'd0;
            p2 <= cycle[1:0] == 2'd2 && preset_done;
            pre <= !preset_done;
            if (cycle == 3'(PRESET_CYCLES - 1)) preset_done <= 1'b1;
        end
    end

    // outputs
    assign pd = off | ~powered;
    assign ready = ready_count & ~stale & ~pd & (rate == quarter) & (sc_req == sc);
    assign rst = ~ready | sample_rst;

endmodule
