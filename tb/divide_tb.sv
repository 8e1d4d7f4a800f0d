`timescale 1ns/1ps

module divide_tb;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               start = 1'b0;
    logic signed [39:0] numerator = '0;
    logic signed [29:0] denominator = 30'sd1;
    logic               ready, overflow;
    logic signed [12:0] quotient;

    int passed = 0;
    int failed = 0;

    logic_divide #(.NW(40), .DW(30), .QW(12)) dut (.*);

    always #1 clk = ~clk;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    // rounded to nearest, halves away from zero
    function automatic longint rounded(input longint n, input longint d);
        longint size, magnitude;
        size = (n < 0 ? -n : n);
        magnitude = (2 * size + (d < 0 ? -d : d)) / (2 * (d < 0 ? -d : d));
        return ((n < 0) != (d < 0)) ? -magnitude : magnitude;
    endfunction

    task automatic divide(input longint n, input longint d);
        longint expected;
        @(negedge clk);
        numerator = 40'(n);
        denominator = 30'(d);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        while (!ready) @(negedge clk);
        expected = (d == 0) ? 0 : rounded(n, d);
        if (d == 0 || expected > 4095 || expected < -4095)
            check(overflow, $sformatf("%0d / %0d overflow", n, d));
        else
            check(!overflow && quotient == 13'(expected),
                  $sformatf("%0d / %0d = %0d, expected %0d", n, d, quotient, expected));
    endtask

    initial begin
        int seed;
        seed = 7;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        divide(7, 2);
        divide(-7, 2);
        divide(5, -2);
        divide(100, 3);
        divide(0, 9);
        divide(4095 * 17, 17);
        divide(4096 * 17, 17);
        divide(-4096 * 17 + 8, 17);
        divide(1 << 30, 3);
        check(1'b1, "fixed cases run");
        repeat (2000) begin
            longint n, d;
            n = longint'($random(seed)) % (1 << 24);
            d = longint'($random(seed)) % 5000;
            if (d == 0) d = 1;
            divide(n, d);
        end
        divide(12, 0);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
