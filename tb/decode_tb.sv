`timescale 1ns/1ps

module decode_tb;

    logic [39:0] word;
    logic [5:0]  guard = 6'd1;
    logic [7:0]  frac, period;
    logic [9:0]  period_quarters;
    logic        keep;

    int passed = 0;
    int failed = 0;

    tdc_decode #(.TAPS(40)) dut (.*);

    // D/k in quarters is truncated and the whole taps are rounded, half up
    task automatic expect_period(input logic [39:0] value, input int whole, input int quarters, input string what);
        word = value;
        #1;
        if (period == 8'(whole) && period_quarters == 10'(quarters)) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: period %0d and %0d quarters, expected %0d and %0d", what, period, period_quarters,
                     whole, quarters);
        end
    endtask

    initial begin
        // words of the acq bench at ss, five periods each
        expect_period(40'hc7871e1c7c, 7, 28, "36 taps over five periods");
        expect_period(40'h3c7871f1c7, 7, 28, "35 taps over five periods");
        expect_period(40'hc71f1c7c71, 7, 27, "34 taps over five periods");

        // 27 taps over two periods, and a lone pulse of 10 taps, whose period is twice the pulse
        expect_period(40'hfc07e03f80, 14, 54, "27 taps over two periods");
        expect_period(40'h00000ffc00, 20, 80, "a lone pulse");

        // no edge
        expect_period(40'h0000000000, 0, 0, "no edge");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
