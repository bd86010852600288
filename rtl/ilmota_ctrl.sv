// ilmota power and reset controller
//
// The controller powers the OTA down at once when en falls or rst_n is low,
// and powers it up on a clock edge once the synchronised en is high. From its
// own reset, from every power-up and from every rate change it holds the OTA's
// rst high and counts a wake time for the applied rate, then raises ready and
// passes the user's sample_rst through to rst. Any pd assertion, however short,
// sets a flop that holds ready low until the next count starts, and ready also
// falls at once whenever the rate input differs from the applied rate.

`timescale 1ns / 1ps

module ilmota_ctrl #(
    parameter int WAKE_FULL = 40,
    parameter int WAKE_QUARTER = 54
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic rate,
    input  logic sample_rst,
    output logic pd,
    output logic quarter,
    output logic rst,
    output logic ready
);

    localparam int WAKE_MAX = WAKE_FULL > WAKE_QUARTER ? WAKE_FULL : WAKE_QUARTER;
    localparam int COUNT_BITS = $clog2(WAKE_MAX + 1);

    logic off;
    logic [1:0] en_sync;
    logic [1:0] rate_sync;
    logic powered;
    logic stale;
    logic ready_count;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] count_end;

    // off is an asynchronous clear and set below. Its release cannot upset
    // powered or stale, because both hold their value until en has passed the
    // synchroniser.
    assign off = ~(rst_n & en);

    // synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync <= 2'b00;
            rate_sync <= 2'b00;
        end else begin
            en_sync <= {en_sync[0], en};
            rate_sync <= {rate_sync[0], rate};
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

    // wake count for the applied rate
    assign count_end = quarter ? COUNT_BITS'(WAKE_QUARTER - 1) : COUNT_BITS'(WAKE_FULL - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            quarter <= 1'b0;
            count <= '0;
            ready_count <= 1'b0;
        end else if (stale || rate_sync[1] != quarter) begin
            quarter <= rate_sync[1];
            count <= '0;
            ready_count <= 1'b0;
        end else if (!ready_count) begin
            if (count == count_end) ready_count <= 1'b1;
            else count <= count + 1'b1;
        end
    end

    // outputs
    assign pd = off | ~powered;
    assign ready = ready_count & ~stale & ~pd & (rate == quarter);
    assign rst = ~ready | sample_rst;

endmodule
