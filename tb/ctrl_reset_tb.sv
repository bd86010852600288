// Reset test of ilmota_ctrl: every output must be known from reset on
`timescale 1ns / 1ps

module ctrl_reset_tb;
    logic clk = 1'b0;
    logic rst_n, en, rate, sample_rst, sc_req;
    logic pd, quarter, rst, ready, sc, p1, p2, pre;
    int unknowns = 0;
    int samples = 0;
    bit checking = 1'b0;
    bit ready_seen = 1'b0;

    ilmota_ctrl dut (.*);

    always #10 clk = ~clk;

    // unknown outputs, sampled every nanosecond once reset is asserted
    logic [7:0] outputs;
    assign outputs = {pd, quarter, rst, ready, sc, p1, p2, pre};

    always #1 if (checking) begin
        samples += 1;
        for (int i = 0; i < 8; i++) if ($isunknown(outputs[i])) unknowns += 1;
        if (ready === 1'b1) ready_seen = 1'b1;
    end

    initial begin
        // state and inputs start unknown
        rst_n = 1'bx;
        en = 1'bx;
        rate = 1'bx;
        sample_rst = 1'bx;
        sc_req = 1'bx;
        #3 rst_n = 1'b0;
        #2 checking = 1'b1;

        #45 en = 1'b1;
        rate = 1'b0;
        sample_rst = 1'b0;
        sc_req = 1'b0;
        #50 rst_n = 1'b1;

        // full-rate wake, a few samples, a rate change, a short en pulse and SC mode
        #700;
        repeat (4) begin
            #40 sample_rst = 1'b1;
            #40 sample_rst = 1'b0;
        end
        rate = 1'b1;
        #1500;
        #7 en = 1'b0;
        #5 en = 1'b1;
        #1800;
        sc_req = 1'b1;
        #1800;
        #7 en = 1'b0;
        #5 en = 1'b1;
        #1800;

        if (ready_seen) $display("%0d samples of eight outputs, ready rose", samples);
        else $display("%0d samples of eight outputs, ready never rose", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end
endmodule
