`timescale 1ns/1ps

module mash_tb;

    localparam int CYCLES = 1 << 16;

    logic        fb = 1'b0;
    logic        rst_n = 1'b1;
    logic [4:0]  n_int = 5'd25;
    logic [23:0] n_frac = 24'd0;
    logic [3:0]  p;
    logic        refused;

    int passed = 0;
    int failed = 0;

    mash111 dut (.fb, .rst_n, .n_int, .n_frac, .p, .refused);

    always #3.2 fb = ~fb;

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

    // run CYCLES divider cycles and return the mean modulus and its extremes
    task automatic measure(input int ni, input int nf, output real mean, output int lowest,
                           output int highest, output bit flagged, output bit unknown);
        longint total = 0;
        int modulus;
        @(negedge fb);
        n_int = 5'(ni);
        n_frac = 24'(nf);
        lowest = 99;
        highest = -1;
        flagged = 1'b1;
        unknown = 1'b0;
        repeat (CYCLES) begin
            @(posedge fb);
            #0.5;
            if (!known()) unknown = 1'b1;
            modulus = 16 + int'(p);
            total += modulus;
            if (modulus < lowest) lowest = modulus;
            if (modulus > highest) highest = modulus;
            flagged &= refused;
        end
        mean = real'(total) / CYCLES;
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
