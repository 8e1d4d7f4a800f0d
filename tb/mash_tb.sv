`timescale 1ns/1ps

module mash_tb;

    localparam int CYCLES = 1 << 16;

    // fb edges from the ratio's change to its first modulus
    localparam int LATENCY = 3;

    logic        ref_clk = 1'b0;
    logic        fb = 1'b0;
    logic        running = 1'b1;
    logic        rst_n = 1'b1;
    logic [4:0]  n_int = 5'd25;
    logic [23:0] n_frac = 24'd0;
    logic [3:0]  p;
    logic        refused;

    int passed = 0;
    int failed = 0;

    int moduli [CYCLES];

    mash111 dut (.ref_clk, .ref_rst_n(rst_n), .fb, .fb_rst_n(rst_n), .n_int, .n_frac, .p, .refused);

    always #3.2 ref_clk = ~ref_clk;

    // fb at 21 cycles of 3.9 GHz, stopped for a ratio change as div_rst stops it in hold
    initial forever begin
        #2.7;
        if (running || fb) fb = ~fb;
    end

    // $isunknown of a concatenation reads 1 in Icarus 13 even for known bits, so test each output
    function automatic bit known();
        return !$isunknown(p) && !$isunknown(refused);
    endfunction

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    // the ratio changed with fb stopped, then CYCLES divider cycles from its first modulus with their mean and extremes
    task automatic measure(input int ni, input int nf, output real mean, output int lowest,
                           output int highest, output bit flagged, output bit unknown);
        longint total = 0;
        @(negedge fb);
        running = 1'b0;
        n_int = 5'(ni);
        n_frac = 24'(nf);
        repeat (3) @(posedge ref_clk);
        running = 1'b1;
        repeat (LATENCY) @(posedge fb);
        lowest = 99;
        highest = -1;
        flagged = 1'b1;
        unknown = 1'b0;
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(posedge fb);
            #0.5;
            if (!known()) unknown = 1'b1;
            moduli[cycle] = 16 + int'(p);
            total += moduli[cycle];
            if (moduli[cycle] < lowest) lowest = moduli[cycle];
            if (moduli[cycle] > highest) highest = moduli[cycle];
            flagged &= refused;
        end
        mean = real'(total) / CYCLES;
    endtask

    // The error's third running sum through a third-order comb of L cycles leaves (1 - z^-L)^3 of the
    // last accumulator's error over L^3, so third-order shaping falls as L^-6, 60 dB a decade of L, with
    // 20/12 of a step squared over L^6. A second-order modulator would fall 50 dB a decade.
    function automatic real comb_power(input int ni, input int nf, input int length);
        longint first = 0, second = 0, third = 0;
        longint sums [CYCLES];
        real total = 0.0;
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            first += (longint'(moduli[cycle]) - ni) * (longint'(1) << 24) - nf;
            second += first;
            third += second;
            sums[cycle] = third;
        end
        for (int cycle = 3 * length; cycle < CYCLES; cycle++)
            total += real'(sums[cycle] - 3 * sums[cycle - length] + 3 * sums[cycle - 2 * length]
                           - sums[cycle - 3 * length]) ** 2;
        return total / (CYCLES - 3 * length) / (real'(length) ** 6) / (2.0 ** 48);
    endfunction

    task automatic shaping_case(input int ni, input int nf);
        real mean, short_power, long_power, slope, expected;
        int lowest, highest;
        bit flagged, unknown;
        measure(ni, nf, mean, lowest, highest, flagged, unknown);
        short_power = comb_power(ni, nf, 8);
        long_power = comb_power(ni, nf, 80);
        slope = 10.0 * $log10(short_power / long_power);
        expected = 20.0 / 12.0 / (8.0 ** 6);
        $display("N %0d + %0d/2^24: shaping %.2f dB a decade, comb power at 8 cycles %.3f of third order's, moduli %0d..%0d",
                 ni, nf, slope, short_power / expected, lowest, highest);
        check(slope > 57.0 && slope < 63.0, $sformatf("N %0d + %0d/2^24: shaping %.2f dB a decade", ni, nf, slope));
        check(short_power > 0.7 * expected && short_power < 1.4 * expected,
              $sformatf("N %0d + %0d/2^24: comb power %.3g against %.3g", ni, nf, short_power, expected));
        check(lowest >= 21 && highest <= 30,
              $sformatf("N %0d + %0d/2^24: moduli %0d..%0d outside 21..30", ni, nf, lowest, highest));
    endtask

    // a ratio change while fb runs, so the moduli across it come from both ratios and the pipeline between
    task automatic change_case(input int from_int, input int from_frac, input int to_int, input int to_frac);
        int lowest = 99, highest = -1, modulus;
        real mean;
        longint total = 0;
        bit flagged, unknown;
        measure(from_int, from_frac, mean, lowest, highest, flagged, unknown);
        lowest = 99;
        highest = -1;
        repeat (2000) begin
            @(posedge fb);
            #0.5;
            modulus = 16 + int'(p);
            if (modulus < lowest) lowest = modulus;
            if (modulus > highest) highest = modulus;
        end
        n_int = 5'(to_int);
        n_frac = 24'(to_frac);
        for (int cycle = 0; cycle < 4000; cycle++) begin
            @(posedge fb);
            #0.5;
            modulus = 16 + int'(p);
            if (cycle >= 2000) total += modulus;
            if (modulus < lowest) lowest = modulus;
            if (modulus > highest) highest = modulus;
        end
        mean = real'(total) / 2000.0;
        $display("N %0d + %0d/2^24 to %0d + %0d/2^24 with fb running: moduli %0d..%0d, mean after %.4f",
                 from_int, from_frac, to_int, to_frac, lowest, highest, mean);
        check(lowest >= 21 && highest <= 30, $sformatf("ratio change: moduli %0d..%0d outside 21..30", lowest, highest));
        check(mean - to_int - real'(to_frac) / 2.0 ** 24 < 2e-3 && to_int + real'(to_frac) / 2.0 ** 24 - mean < 2e-3,
              $sformatf("ratio change: mean %.4f after the change", mean));
    endtask

    task automatic legal_case(input int ni, input int nf, input int low_bound, input int high_bound);
        real mean, target;
        int lowest, highest;
        bit flagged, unknown;
        target = ni + real'(nf) / real'(1 << 24);
        measure(ni, nf, mean, lowest, highest, flagged, unknown);
        $display("N %0d + %0d/2^24 = %.6f: mean %.6f, moduli %0d..%0d", ni, nf, target, mean, lowest, highest);
        check(!unknown, $sformatf("N %.6f: unknown output", target));
        check(mean - target < 1e-4 && target - mean < 1e-4, $sformatf("N %.6f: mean %.6f", target, mean));
        check(lowest >= low_bound && highest <= high_bound,
              $sformatf("N %.6f: moduli %0d..%0d outside %0d..%0d", target, lowest, highest, low_bound, high_bound));
        check(refused === 1'b0, $sformatf("N %.6f: refused", target));
    endtask

    // a refused word must hold the last legal one, so the mean stays at that one
    task automatic refused_case(input int ni, input int nf, input real held);
        real mean;
        int lowest, highest;
        bit flagged, unknown;
        measure(ni, nf, mean, lowest, highest, flagged, unknown);
        $display("n_int %0d n_frac %0d refused: flag %0b, mean %.6f (held %.6f)", ni, nf, flagged, mean, held);
        check(!unknown, $sformatf("refused %0d/%0d: unknown output", ni, nf));
        check(flagged, $sformatf("refused %0d/%0d: flag not raised", ni, nf));
        check(mean - held < 1e-4 && held - mean < 1e-4, $sformatf("refused %0d/%0d: mean %.6f", ni, nf, mean));
    endtask

    function automatic int frac_of(input real fraction);
        return int'(fraction * real'(1 << 24));
    endfunction

    initial begin
        // reset
        #0.2 rst_n = 1'b0;
        #1;
        check(known(), "unknown output in reset");
        repeat (3) @(posedge fb);
        check(known(), "unknown output in reset with fb running");
        @(negedge fb);
        rst_n = 1'b1;
        @(posedge fb);
        #0.5;
        check(known(), "unknown output after reset");

        // shaping and moduli at the ends and middle of the set-point range
        shaping_case(24, frac_of(0.96));
        shaping_case(25, frac_of(0.6));
        shaping_case(26, frac_of(0.24));
        change_case(24, frac_of(0.96), 26, frac_of(0.24));
        change_case(26, frac_of(0.24), 24, frac_of(0.96));

        // set-point range
        legal_case(24, frac_of(0.96), 21, 30);
        legal_case(26, frac_of(0.24), 21, 30);
        legal_case(25, frac_of(0.6), 21, 30);
        legal_case(25, 0, 25, 25);
        legal_case(25, 1 << 23, 21, 30);
        legal_case(25, 1, 21, 30);
        legal_case(26, (1 << 24) - 1, 21, 30);

        // ends of the legal range
        legal_case(19, (1 << 24) - 1, 16, 23);
        legal_case(27, (1 << 24) - 1, 24, 31);
        legal_case(16, 0, 16, 16);
        legal_case(31, 0, 31, 31);

        // refused words
        legal_case(25, frac_of(0.6), 21, 30);
        refused_case(28, 1, 25.6);
        refused_case(18, frac_of(0.5), 25.6);
        refused_case(31, frac_of(0.5), 25.6);
        refused_case(15, 0, 25.6);
        refused_case(0, 0, 25.6);
        legal_case(28, 0, 28, 28);
        refused_case(28, frac_of(0.96), 28.0);

        // reset again mid-run
        @(negedge fb);
        rst_n = 1'b0;
        #1;
        check(known() && refused == 1'b0, "unknown or refused output in second reset");
        @(negedge fb);
        rst_n = 1'b1;

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
