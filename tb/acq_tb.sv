`timescale 1ns/1ps

module acq_tb;

    // The transistor line runs with TAPS 40, TAP_NS 0.056 and GUARD 1. At ss its taps are 74 ps and the
    // sample delays 195 and 380 ps, while the logic keeps its own delay constants (OWN_DELAYS).
    parameter int  TAPS = 64;
    parameter real TAP_NS = 0.009;
    parameter int  GUARD = 4;
    parameter real QUARTER_NS = 0.125;
    parameter real HALF_NS = 0.250;
    parameter bit  OWN_DELAYS = 1'b0;

    localparam real REF_NS = 6.4;
    localparam real LOW_GHZ = 3.70;
    localparam real HIGH_GHZ = 4.30;

    logic            ref_clk = 1'b0;
    logic            rst_n = 1'b1;
    logic            start = 1'b0;
    logic [4:0]      n_int = 5'd25;
    logic [23:0]     n_frac = '0;
    logic [4:0]      c0 = 5'd16;
    logic [7:0]      cnt_q = '0;
    logic [TAPS-1:0] tdc_t = '0;
    logic [5:0]      guard = 6'(GUARD);
    logic [4:0]      code;
    logic            smp;
    logic [1:0]      late;
    logic            cnt_en, busy, done, cal_fail;
    logic [9:0]      kvco;
    logic [4:0]      kvco_code;
    logic [1:0]      kvco_level;
    logic            kvco_read;
    logic signed [26:0] kept_offset;
    logic [4:0]      kept_span;
    logic [7:0]      last_count, last_frac, last_period;
    logic            last_keep;
    logic [7:0]      word_frac, word_period;
    logic [9:0]      word_period_quarters;
    logic            word_keep;

    int passed = 0;
    int failed = 0;
    int exact = 0;
    int cases = 0;
    bit verbose = 1'b1;

    // sample delays in sixteenths of a tap, as the model below applies them, or the logic's own
    localparam int QUARTER = OWN_DELAYS ? 37 : $rtoi(16.0 * QUARTER_NS / TAP_NS + 0.5);
    localparam int HALF = OWN_DELAYS ? 74 : $rtoi(16.0 * HALF_NS / TAP_NS + 0.5);

    acq #(.TAPS(TAPS), .QUARTER_SIXTEENTHS(QUARTER), .HALF_SIXTEENTHS(HALF)) dut (.*);

    always #(REF_NS / 2) ref_clk = ~ref_clk;

    // oscillator bank, f = 1 / sqrt(a + b (31 - u)) from 3.70 to 4.30 GHz
    bit  rising = 1'b0;
    real offset_ghz = 0.0;

    function automatic real bank_ghz(input int value);
        real a, b;
        int  u;
        a = 1.0 / (HIGH_GHZ * HIGH_GHZ);
        b = (1.0 / (LOW_GHZ * LOW_GHZ) - a) / 31.0;
        u = rising ? value : 31 - value;
        return 1.0 / $sqrt(a + b * (31 - u)) + offset_ghz;
    endfunction

    // Kvco table in counts per quarter of VDD, 123 is 75 MHz/V at 1.2 V; one code can be set apart
    int gain_all = 123;
    int gain_odd_code = -1;
    int gain_odd = 123;
    int table_reads;

    function automatic int gain_of(input int value);
        return value == gain_odd_code ? gain_odd : gain_all;
    endfunction

    always @(kvco_code, gain_all, gain_odd, gain_odd_code)
        kvco = 10'(gain_of(kvco_code));

    always @(posedge ref_clk)
        if (kvco_read) table_reads++;

    // lock level from the hold level in quarters of VDD, frequency per count is 2 / (51.2 ns * 256)
    function automatic real lock_offset(input int value, input real target_ghz);
        return (target_ghz - bank_ghz(value)) * 6553.6 / gain_of(value);
    endfunction

    // dck phase in cycles, continuous across code changes
    real phase_at_change = 0.0;
    real time_at_change = 0.0;
    real dck_ns = 0.5;

    function automatic real phase_at(input real when);
        return phase_at_change + (when - time_at_change) / dck_ns;
    endfunction

    always @(code) begin
        phase_at_change = phase_at($realtime);
        time_at_change = $realtime;
        dck_ns = 2.0 / bank_ghz(code);
    end

    // counter and TDC, ideal; align puts the next sample just ahead of a dck edge
    bit align = 1'b0;

    function automatic real wrapped(input real x);
        return x - $floor(x);
    endfunction

    always @(posedge smp) begin
        real sample, phase;
        sample = $realtime + (late == 2'd0 ? 0.0 : late == 2'd1 ? QUARTER_NS : HALF_NS);
        phase = phase_at(sample);
        if (align) begin
            phase_at_change += $ceil(phase) - 0.002 - phase;
            phase = phase_at(sample);
            align = 1'b0;
        end
        #1;
        cnt_q = 8'(longint'($floor(phase)) + 1);
        for (int i = 0; i < TAPS; i++)
            tdc_t[i] = wrapped(phase - i * TAP_NS / dck_ns) < 0.5;
    end

    // window log, x marks a discarded window
    int       samples;
    int       discards;
    int       window_codes[$];
    int       window_steps[$];
    int       window_lengths[$];
    bit [1:0] window_lates[$];
    bit       window_kept[$];
    int       all_windows = 0;
    int       all_discards = 0;

    // a pilot sample before the check window belongs to no window
    int pilots = 0;

    always @(posedge smp) begin
        if (dut.piloting) begin
            pilots++;
        end else begin
            if (samples % 2 == 0) begin
                window_codes.push_back(code);
                window_steps.push_back(int'(dut.step));
                window_lengths.push_back(int'(dut.window_cycles));
                window_lates.push_back(late);
            end
            samples++;
        end
    end

    // repeats placed after a discard, and how many of them land on the wrap again
    int  repeat_windows = 0;
    int  repeat_discards = 0;
    bit  after_discard = 1'b0;

    always @(posedge ref_clk)
        if (dut.state.name() == "EVALUATE" && dut.choice_row == 0 && !dut.advance_held) begin
            all_windows++;
            all_discards += !dut.clean;
            repeat_windows += after_discard;
            repeat_discards += after_discard && !dut.clean;
            after_discard = !dut.clean;
        end

    always @(posedge ref_clk)
        if (dut.state.name() == "EVALUATE" && dut.choice_row == 0 && !dut.advance_held)
            window_kept.push_back(dut.clean);

    // One clean window a code, or a discard followed by exactly two clean windows. A sixteen-cycle
    // repeat of an eight-cycle window counts as the two.
    function automatic bit averaged_after_discard();
        int first = 0;
        int kept;
        while (first < window_kept.size()) begin
            int last = first;
            while (last + 1 < window_kept.size() && window_codes[last + 1] == window_codes[first]
                   && window_steps[last + 1] == window_steps[first])
                last++;
            kept = 0;
            for (int i = first; i <= last; i++)
                if (window_kept[i])
                    kept += (window_steps[i] != 2 && window_lengths[i] == 16) ? 2 : 1;
            if (window_kept[first] ? last != first : (kept != 2 || !window_kept[last]) && !cal_fail)
                return 1'b0;
            first = last + 1;
        end
        return 1'b1;
    endfunction

    function automatic string windows();
        string text = "";
        foreach (window_codes[i]) begin
            if (i > 0)
                text = {text, " "};
            text = {text, $sformatf("%0d/%0d", window_codes[i], window_lates[i])};
            if (window_steps[i] != 2 && window_lengths[i] == 16)
                text = {text, "L"};
            if (i < window_kept.size() && !window_kept[i])
                text = {text, "x"};
        end
        return text;
    endfunction

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    function automatic bit known();
        return !$isunknown(code) && !$isunknown(smp) && !$isunknown(late) && !$isunknown(cnt_en)
            && !$isunknown(busy) && !$isunknown(done) && !$isunknown(cal_fail);
    endfunction

    function automatic int nearest_code(input real target_ghz);
        int  best = 0;
        real error, best_error = 1.0e9;
        for (int c = 0; c < 32; c++) begin
            error = bank_ghz(c) - target_ghz;
            if (error < 0) error = -error;
            if (error < best_error) begin
                best_error = error;
                best = c;
            end
        end
        return best;
    endfunction

    // one acquisition from reset; returns the final code and whether it failed
    task automatic acquire(input real n, input int start_code, input real start_phase,
                           output int final_code, output bit failed_flag, output bit clean);
        int cycles = 0;
        clean = 1'b1;
        @(negedge ref_clk);
        rst_n = 1'b0;
        n_int = 5'(int'($floor(n)));
        n_frac = 24'(longint'((n - $floor(n)) * real'(1 << 24) + 0.5));
        c0 = 5'(start_code);
        phase_at_change = start_phase;
        time_at_change = $realtime;
        dck_ns = 2.0 / bank_ghz(start_code);
        samples = 0;
        window_codes.delete();
        window_steps.delete();
        window_lengths.delete();
        window_lates.delete();
        table_reads = 0;
        window_kept.delete();
        @(negedge ref_clk);
        rst_n = 1'b1;
        clean &= known();
        @(negedge ref_clk);
        start = 1'b1;
        @(negedge ref_clk);
        start = 1'b0;
        while (!done && cycles < 4000) begin
            @(negedge ref_clk);
            clean &= known();
            cycles++;
        end
        final_code = code;
        failed_flag = cal_fail;
        clean &= done && !busy && !cnt_en;
    endtask

    // no neighbour's lock level nearer the hold level by more than the check window's reading error,
    // taken as 3 MHz
    function automatic bit kept_nearer(input int kept, input real target_ghz);
        real own, other;
        own = lock_offset(kept, target_ghz);
        own = own < 0 ? -own : own;
        for (int side = -1; side <= 1; side += 2)
            if (kept + side >= 0 && kept + side <= 31) begin
                other = lock_offset(kept + side, target_ghz);
                other = other < 0 ? -other : other;
                if (other + 3e-3 * 6553.6 / gain_of(kept + side) < own)
                    return 1'b0;
            end
        return 1'b1;
    endfunction

    function automatic int second_code(input int start_code);
        foreach (window_codes[i])
            if (window_codes[i] != start_code) return window_codes[i];
        return -99;
    endfunction

    // a normal case: right band, second code eight away and inside the range
    task automatic band_case(input string name, input real n, input int start_code, input real start_phase);
        int  final_code, ideal;
        bit  failed_flag, clean;
        real target_ghz, residual;
        acquire(n, start_code, start_phase, final_code, failed_flag, clean);
        target_ghz = n * 0.15625;
        ideal = nearest_code(target_ghz);
        residual = (bank_ghz(final_code) - target_ghz) * 1000.0;
        check(clean, $sformatf("%s: unknown output or no done", name));
        check(!failed_flag, $sformatf("%s: cal_fail", name));
        check(window_codes.size() > 0 && window_codes[0] == start_code, $sformatf("%s: first window not at c0", name));
        check(second_code(start_code) - start_code == 8 || start_code - second_code(start_code) == 8,
              $sformatf("%s: second code %0d from %0d", name, second_code(start_code), start_code));
        check(window_kept.size() == window_codes.size() && averaged_after_discard(),
              $sformatf("%s: windows %s not one clean or two clean after a discard", name, windows()));
        check(final_code - ideal <= 1 && ideal - final_code <= 1 && residual < 30.0 && residual > -30.0,
              $sformatf("%s: code %0d, nearest %0d, residual %.1f MHz", name, final_code, ideal, residual));
        check(window_steps.size() > 0 && window_steps[window_steps.size() - 1] == 2,
              $sformatf("%s: no check window", name));
        check(kept_nearer(final_code, target_ghz),
              $sformatf("%s: code %0d keeps lock level %.2f, a neighbour is nearer", name, final_code,
                        lock_offset(final_code, target_ghz)));
        if (verbose || failed_flag)
            $display("%s: windows %s, code %0d (nearest %0d), residual %.1f MHz", name, windows(),
                     final_code, ideal, residual);
        exact += (final_code == ideal);
        cases++;
    endtask

    initial begin
        int  final_code;
        bit  failed_flag, clean;
        real target_ghz;

        // reset
        #0.2 rst_n = 1'b0;
        #1;
        check(known(), "unknown output in reset");

        // 3.9 and 4.1 GHz from code 16, falling bank
        band_case("3.9 GHz from 16", 24.96, 16, 0.3);
        band_case("4.1 GHz from 16", 26.24, 16, 0.7);

        // rising bank, so the nominal direction of the second code is wrong
        rising = 1'b1;
        band_case("3.9 GHz from 16, rising bank", 24.96, 16, 0.3);
        band_case("4.1 GHz from 16, rising bank", 26.24, 16, 0.7);
        rising = 1'b0;

        // same-frequency relock, c0 already right
        target_ghz = 25.6 * 0.15625;
        band_case("relock at the same frequency", 25.6, nearest_code(target_ghz), 0.1);
        check(second_code(nearest_code(target_ghz)) >= 0, "relock: no window away from the first code");

        // every starting code, both directions, both bank senses
        verbose = 1'b0;
        for (int sense = 0; sense < 2; sense++) begin
            rising = sense[0];
            for (int c = 0; c < 32; c++) begin
                band_case($sformatf("3.9 GHz from %0d, %s bank", c, rising ? "rising" : "falling"), 24.96, c, 0.05 * c);
                band_case($sformatf("4.1 GHz from %0d, %s bank", c, rising ? "rising" : "falling"), 26.24, c, 0.5 + 0.03 * c);
            end
        end
        rising = 1'b0;
        verbose = 1'b1;

        // N 25.625 holds 102.5 dck periods a window, started on the wrap; the repeat runs sixteen cycles
        offset_ghz = 25.625 * 0.15625 - bank_ghz(16);
        align = 1'b1;
        band_case("half-integer window on the wrap", 26.24, 16, 0.0);
        check(window_codes.size() >= 2 && window_codes[1] == 16 && window_lengths[1] == 16 && window_kept.size() >= 2
              && !window_kept[0] && window_kept[1],
              "half-integer window: the first window's repeat is not one kept sixteen-cycle window");
        // first window on the wrap over a spread of frequencies at code 16
        verbose = 1'b0;
        for (int k = 0; k < 40; k++) begin
            offset_ghz = 0.0;
            offset_ghz = 3.90 + 0.005 * k - bank_ghz(16);
            align = 1'b1;
            band_case($sformatf("wrap at %.3f GHz", 3.90 + 0.005 * k), 26.24, 16, 0.0);
        end
        verbose = 1'b1;
        offset_ghz = 0.0;

        // one code with a quarter of the gain: 4.1 GHz 40 % of a step from it, so the neighbour keeps the
        // nearer lock level although its band is farther in frequency
        begin
            int near_code, far_code;
            real step_ghz;
            near_code = nearest_code(4.1);
            far_code = bank_ghz(near_code) < 4.1 ? near_code - 1 : near_code + 1;
            step_ghz = bank_ghz(far_code) - bank_ghz(near_code);
            offset_ghz = 4.1 - (bank_ghz(near_code) + 0.4 * step_ghz);
            gain_odd_code = near_code;
            gain_odd = 30;
            band_case("low gain on the nearest band", 26.24, 16, 0.35);
            check(code == far_code, $sformatf("low gain: code %0d kept, %0d expected", code, far_code));
            check(table_reads == 4, $sformatf("low gain: %0d table reads, 4 expected", table_reads));
            gain_odd = 123;
            gain_odd_code = -1;
            offset_ghz = 0.0;
        end

        // a gain so low that the lock level lies beyond a quarter of VDD from the hold level
        gain_all = 20;
        offset_ghz = 4.1 - (bank_ghz(nearest_code(4.1)) + bank_ghz(nearest_code(4.1) + 1)) / 2;
        acquire(26.24, 16, 0.45, final_code, failed_flag, clean);
        check(clean && failed_flag, $sformatf("lock level out of range: no cal_fail (code %0d)", final_code));
        $display("lock level out of range from 16: windows %s, cal_fail %0b", windows(), failed_flag);
        gain_all = 123;
        offset_ghz = 0.0;

        // targets out of reach
        acquire(29.0, 16, 0.4, final_code, failed_flag, clean);
        check(clean && failed_flag, $sformatf("4.53 GHz: no cal_fail (code %0d)", final_code));
        $display("4.53 GHz from 16: windows %s, cal_fail %0b", windows(), failed_flag);
        acquire(22.0, 16, 0.4, final_code, failed_flag, clean);
        check(clean && failed_flag, $sformatf("3.44 GHz: no cal_fail (code %0d)", final_code));
        $display("3.44 GHz from 16: windows %s, cal_fail %0b", windows(), failed_flag);

        $display("%0d of %0d band cases on the nearest code", exact, cases);
        $display("%0d windows, %0d discarded, %0d of %0d repeats after a discard discarded again", all_windows,
                 all_discards, repeat_discards, repeat_windows);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
