`timescale 1ns/1ps

module window_tb;

    // the transistor line at ss: 40 taps of 74 ps, sample delays of 195 and 380 ps, while the logic keeps
    // its own delay constants
    parameter int  TAPS = 40;
    parameter real TAP_NS = 0.0743;
    parameter int  GUARD = 1;
    parameter real QUARTER_NS = 0.195;
    parameter real HALF_NS = 0.380;

    localparam real REF_NS = 6.4;

    logic            ref_clk = 1'b0;
    logic            rst_n = 1'b0;
    logic            start = 1'b0;
    logic [2:0]      segment_log = '0;
    logic [7:0]      cnt_q = '0;
    logic [TAPS-1:0] tdc_t = '0;
    logic [5:0]      guard = 6'(GUARD);
    logic            smp, cnt_en, busy, done, failed, last_keep;
    logic [1:0]      late;
    logic signed [23:0] measured;
    logic [7:0]      last_count, last_frac, last_period;

    logic [7:0]  frac, period;
    logic [9:0]  period_quarters;
    logic        keep;

    int passed = 0;
    int failed_checks = 0;

    tdc_decode #(.TAPS(TAPS)) decode (.word(tdc_t), .guard, .frac, .period, .period_quarters, .keep);

    logic_window dut (.*);

    always #(REF_NS / 2) ref_clk = ~ref_clk;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed_checks++;
            $display("FAIL %s", what);
        end
    endtask

    // divided clock of an ideal oscillator and line; align puts the next sample just ahead of a dck edge
    real dck_ns = 0.5;
    real phase_at_start = 0.0;
    real start_time = 0.0;
    bit  align = 1'b0;

    function automatic real wrapped(input real x);
        return x - $floor(x);
    endfunction

    always @(posedge smp) begin
        real sample, phase;
        sample = $realtime + (late == 2'd0 ? 0.0 : late == 2'd1 ? QUARTER_NS : HALF_NS);
        phase = phase_at_start + (sample - start_time) / dck_ns;
        if (align) begin
            phase_at_start += $ceil(phase) - 0.002 - phase;
            phase = phase_at_start + (sample - start_time) / dck_ns;
            align = 1'b0;
        end
        #1;
        cnt_q = 8'(longint'($floor(phase)) + 1);
        for (int i = 0; i < TAPS; i++)
            tdc_t[i] = wrapped(phase - i * TAP_NS / dck_ns) < 0.5;
    end

    int tries;

    always @(posedge ref_clk)
        if (dut.state == 2 && dut.timer == 2 && !dut.restart && dut.segment == dut.segments && !(dut.start_keep && keep))
            tries++;

    // One window of 2^log segments at the tank frequency, its first sample on the wrap. It must end
    // within three discards, and its count must lie within the two words' reading of the true one.
    task automatic window(input int log, input real tank_ghz);
        real expected, error, bound, advance;
        int  cycles;
        @(negedge ref_clk);
        dck_ns = 2.0 / tank_ghz;
        phase_at_start = 0.3;
        start_time = $realtime;
        align = 1'b1;
        segment_log = 3'(log);
        tries = 0;
        start = 1'b1;
        @(negedge ref_clk);
        start = 1'b0;
        cycles = 0;
        while (!done && cycles < 20000) begin
            @(negedge ref_clk);
            cycles++;
        end
        expected = 256.0 * 8.0 * REF_NS * (1 << log) / dck_ns;
        advance = wrapped(expected / 256.0);
        error = real'(measured) - expected;
        bound = 256.0 * TAP_NS / dck_ns + 2.0;
        check(done && !failed && tries <= 3,
              $sformatf("%0d segments at %.4f GHz, advance %.3f: done %0b, failed %0b, %0d discards", 1 << log,
                        tank_ghz, advance, done, failed, tries));
        check(error <= bound && error >= -bound,
              $sformatf("%0d segments at %.4f GHz: count %0d against %.1f", 1 << log, tank_ghz, measured, expected));
    endtask

    initial begin
        repeat (2) @(negedge ref_clk);
        rst_n = 1'b1;

        // Sweeps of the window's advance over a period, as the Kvco table's 256-cycle windows and the
        // search's eight-cycle windows meet it, on periods of 6.4 and 7.6 taps.
        for (int k = 0; k < 32; k++) begin
            window(5, 3.55 + 0.0000381 * k);
            window(5, 4.19 + 0.0000381 * k);
            window(0, 3.55 + 0.00122 * k);
            window(0, 4.19 + 0.00122 * k);
        end

        $display("%0d passed, %0d failed", passed, failed_checks);
        $finish;
    end

endmodule
