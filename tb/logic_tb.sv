`timescale 1ns/1ps

module logic_tb;

    parameter int  TAPS = 64;
    parameter real TAP_NS = 0.009;
    parameter int  GUARD = 4;
    parameter int  KVCO_LOG = 2;

    localparam real REF_NS = 6.4;
    localparam real VDD = 1.2;

    localparam logic [4:0] CTRL = 5'd4, GUARD_REG = 5'd6, INDEX = 5'd7, PUMP_TABLE = 5'd8, KVCO = 5'd9,
                           STATUS = 5'd10;

    logic            ref_clk = 1'b0;
    logic            rst_n = 1'b0;
    logic            fb = 1'b0;
    logic [4:0]      cfg_addr = '0;
    logic [31:0]     cfg_wdata = '0;
    logic            cfg_we = 1'b0;
    logic [31:0]     cfg_rdata;
    logic [1:0]      setpoint = 2'd0;
    logic [7:0]      cnt_q;
    logic [TAPS-1:0] tdc_t;
    logic            win, vc_hi, vc_lo, amp_hi;
    logic [3:0]      p;
    logic            div_rst, pfd_rst;
    logic [4:0]      code;
    logic [3:0]      tail;
    logic [5:0]      icp;
    logic [3:0]      hl;
    logic            hold, cp_en, cnt_en, smp;
    logic [1:0]      smp_late, postdiv_sel;
    logic            postdiv_en, lock, cal_fail;

    int passed = 0;
    int failed = 0;

    tanfrac_logic #(.TAPS(TAPS)) dut (.*);

    analog_standin #(.TAPS(TAPS), .TAP_NS(TAP_NS)) analog (
        .ref_clk, .code, .hl, .hold, .tail, .smp, .smp_late, .div_rst, .pfd_rst, .cnt_q, .tdc_t, .win,
        .vc_hi, .vc_lo, .amp_hi
    );

    always #(REF_NS / 2) ref_clk = ~ref_clk;
    always #3.1 fb = ~fb;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    // pfd reset released half a cycle after the divider restart
    realtime restart_at, pfd_at, release_at;
    always @(negedge hold) release_at = $realtime;

    // rail timer
    realtime rail_at, hold_at;
    always @(posedge vc_hi or posedge vc_lo) rail_at = $realtime;
    always @(posedge hold) hold_at = $realtime;
    always @(negedge div_rst) restart_at = $realtime;
    always @(negedge pfd_rst) pfd_at = $realtime;

    // the modulator's word changes only in hold
    int open_loop_changes = 0;
    always @(dut.ratio_int or dut.ratio_frac)
        if (rst_n && !hold)
            open_loop_changes++;

    // acq's check window is the only one of a computed relock, so the sequencer starts none of its own
    int computed_windows = 0;
    always @(posedge ref_clk)
        if (dut.sequencer.window_start && dut.sequencer.table_ready && !dut.sequencer.search
            && !dut.sequencer.force_code)
            computed_windows++;

    // register port
    task automatic write(input logic [4:0] address, input logic [31:0] data);
        @(negedge ref_clk);
        cfg_addr = address;
        cfg_wdata = data;
        cfg_we = 1'b1;
        @(negedge ref_clk);
        cfg_we = 1'b0;
    endtask

    task automatic read(input logic [4:0] address, output logic [31:0] data);
        @(negedge ref_clk);
        cfg_addr = address;
        #1 data = cfg_rdata;
    endtask

    function automatic logic [31:0] setpoint_word(input real n, input int postdiv);
        int whole;
        longint fraction;
        whole = int'($floor(n));
        fraction = longint'($floor((n - whole) * real'(1 << 24) + 0.5));
        return {1'b0, 2'(postdiv), 5'(whole), 24'(fraction)};
    endfunction

    function automatic logic [31:0] control_word(input bit enable, input bit search, input int preset,
                                                 input bit force_code = 0, input int forced = 0);
        return 32'(enable) | (32'(search) << 1) | (32'(preset) << 2) | (32'(force_code) << 7) | (32'(forced) << 8);
    endfunction

    // lock levels of the stand-in
    function automatic int best_code(input real target_ghz);
        int  best = -1;
        real distance, best_distance = 1.0e9;
        for (int c = 0; c < 32; c++) begin
            distance = analog.lock_level(c) - 0.5 * VDD;
            if (distance < 0) distance = -distance;
            if (distance < best_distance) begin
                best_distance = distance;
                best = c;
            end
        end
        return best;
    endfunction

    // wait for the end of a calibration, the release or cal_fail
    task automatic settle(output bit released, output int cycles);
        cycles = 0;
        released = 1'b0;
        @(negedge ref_clk);
        while (!hold && cycles < 200) begin
            @(negedge ref_clk);
            cycles++;
        end
        while (hold && !cal_fail && cycles < 200000) begin
            @(negedge ref_clk);
            cycles++;
        end
        released = !hold && !cal_fail;
    endtask

    task automatic await_lock(output bit locked);
        int cycles = 0;
        while (!lock && !cal_fail && cycles < 2000) begin
            @(negedge ref_clk);
            cycles++;
        end
        locked = lock;
    endtask

    // pump code from the tables at the sequencer's predicted level
    function automatic int expected_pump();
        int  level, kvco, entry;
        real ratio;
        level = dut.sequencer.chosen_level;
        kvco = level < 76 ? dut.registers.kvco_table[code][0] : level > 164 ? dut.registers.kvco_table[code][2]
             : dut.registers.kvco_table[code][1];
        entry = dut.registers.pumps[code];
        ratio = real'({dut.n_int, dut.n_frac[23:16]}) / 256.0;
        return int'($floor(real'(entry % 64) * ratio / 25.6 * real'(entry / 64) / real'(kvco) + 0.5));
    endfunction

    // one relock to ratio n on a set-point, judged against the stand-in
    task automatic relock(input string name, input real n, input int slot, input bit expect_fail = 0,
                          input real budget_us = 2.7);
        bit      released, locked;
        int      cycles, best;
        real     level, target_ghz;
        realtime changed_at;
        repeat (4) @(negedge ref_clk);
        while (dut.busy)
            @(negedge ref_clk);
        target_ghz = n * 0.15625;
        analog.target_ghz = target_ghz;
        write(5'(slot), setpoint_word(n, 0));
        @(negedge ref_clk);
        setpoint = 2'(slot);
        changed_at = $realtime;

        // the pin reaches the sequencer through its two-flop synchroniser
        repeat (2) @(negedge ref_clk);
        settle(released, cycles);
        if (expect_fail) begin
            check(cal_fail && hold && !lock, $sformatf("%s: cal_fail with hold expected", name));
            repeat (400) @(negedge ref_clk);
            check(cal_fail && hold && !lock && div_rst && pfd_rst, $sformatf("%s: hold kept after cal_fail", name));
            $display("%s: N %.4f, cal_fail %0b hold %0b after %0d cycles, code %0d level %0d", name, n, cal_fail, hold,
                     cycles, code, dut.sequencer.chosen_level);
            return;
        end
        check(released, $sformatf("%s: released", name));
        if (!released) begin
            $display("%s: N %.4f, not released, cal_fail %0b, code %0d", name, n, cal_fail, code);
            return;
        end
        level = analog.lock_level(code);
        best = best_code(target_ghz);
        check(icp == expected_pump(), $sformatf("%s: pump code %0d, tables give %0d", name, icp, expected_pump()));
        if (released && budget_us > 0.0)
            $display("release %s = %.3f us, budget %.1f us", name, (release_at - changed_at) / 1000.0, budget_us);
        await_lock(locked);
        $display("%s: N %.4f, code %0d (best %0d), lock level %.3f VDD, hl %0d, icp %0d%s",
                 name, n, code, best, level / VDD, hl, icp, locked ? ", locked" : "");
        check(locked, $sformatf("%s: lock", name));
        check(level >= 0.25 * VDD && level <= 0.75 * VDD, $sformatf("%s: lock level %.3f VDD", name, level / VDD));
        check(code == best || analog.lock_level(best) - 0.5 * VDD > -0.02 * VDD && analog.lock_level(best) - 0.5 * VDD < 0.02 * VDD
              && (level - 0.5 * VDD) * (level - 0.5 * VDD) < 0.01 * VDD * VDD,
              $sformatf("%s: code %0d, nearest mid-supply %0d", name, code, best));
    endtask

    initial begin
        logic [31:0] data;
        int          worst_entry;
        real         worst_error, expected, error;
        int          points [4] = '{0, 4, 11, 15};

        // registers
        repeat (3) @(negedge ref_clk);
        rst_n = 1'b1;
        read(5'd0, data);
        check(data == setpoint_word(25.6, 0), $sformatf("SP0 reset %h", data));
        for (int index = 1; index < 4; index++) begin
            read(5'(index), data);
            check(data[30:29] == 2'(index), $sformatf("SP%0d post divider %b", index, data[30:29]));
        end
        read(CTRL, data);
        check(data == 32'(16 << 2), $sformatf("CTRL reset %h", data));
        write(5'd2, setpoint_word(28.25, 1));
        read(5'd2, data);
        check(data == setpoint_word(25.6, 2), "n_int 28 with a fraction refused");
        read(STATUS, data);
        check(data[2], "refused flag");
        write(5'd2, setpoint_word(18.5, 1));
        read(5'd2, data);
        check(data == setpoint_word(25.6, 2), "n_int 18 with a fraction refused");
        write(5'd2, setpoint_word(15.0, 1));
        read(5'd2, data);
        check(data == setpoint_word(25.6, 2), "n_int 15 refused");
        foreach (points[i]) begin
            real legal [4] = '{19.75, 27.5, 16.0, 31.0};
            write(5'd2, setpoint_word(legal[i], 1));
            read(5'd2, data);
            check(data == setpoint_word(legal[i], 1), $sformatf("N %.2f accepted", legal[i]));
        end
        read(STATUS, data);
        check(!data[2], "refused flag cleared");
        write(INDEX, 32'd3);
        write(PUMP_TABLE, (32'd200 << 16) | 32'd33);
        read(PUMP_TABLE, data);
        check(data == ((32'd200 << 16) | 32'd33), $sformatf("PUMP_TABLE write %h", data));
        write(KVCO, 32'h7ff);
        read(KVCO, data);
        check(data == 32'd0, "KVCO read-only");
        read(STATUS, data);
        check(data[0] == 1'b0 && data[1] == 1'b0, "STATUS after reset");

        // power-up, reference at 4.0 GHz
        analog.target_ghz = 4.0;
        write(GUARD_REG, 32'(GUARD) | (32'(KVCO_LOG) << 8));
        write(CTRL, control_word(1, 0, 16));
        begin
            int cycles = 0;
            do begin
                read(KVCO, data);
                cycles++;
            end while (!data[31] && !cal_fail && cycles < 100000);
            $display("Kvco table filled after %0d cycles (%.1f us)", cycles, cycles * REF_NS / 1000.0);
            check(data[31], "Kvco table filled");
        end
        check(tail == 4'd9, $sformatf("swing trim ends at %0d, the first code over the swing", tail));
        worst_error = 0.0;
        for (int c = 0; c < 32; c++)
            for (int level = 0; level < 3; level++) begin
                int from, to;
                from = points[level];
                to = points[level + 1];
                write(INDEX, 32'(c) | (32'(level) << 5));
                read(KVCO, data);
                // 64-cycle counts of the divided clock per ladder step, in 1/256
                expected = analog.kvco_slope(c, from, to) * 0.412 / 15.0 * VDD * 1.0e9 / 2.0 * 64.0 * REF_NS * 1.0e-9 * 256.0;
                error = ($itor($signed(data[11:0])) - expected) / expected;
                if (error < 0) error = -error;
                if (error > worst_error) begin
                    worst_error = error;
                    worst_entry = c * 3 + level;
                end
            end
        $display("Kvco table worst error %.2f %% (entry %0d)", 100.0 * worst_error, worst_entry);
        check(worst_error < 0.05, "Kvco table within 5 %");

        // first relock after the table, then the sequences
        relock("first", 25.6, 0, 0, 0.0);
        check(pfd_at - restart_at > 1.4 * REF_NS && pfd_at - restart_at < 1.6 * REF_NS,
              $sformatf("pfd reset released %.2f ns after the divider restart", pfd_at - restart_at));
        check(postdiv_en && cp_en, "post divider and pump enabled in lock");
        relock("4.1 GHz", 26.24, 1);
        relock("same frequency", 26.24, 2);
        relock("3.9 GHz", 24.96, 3);
        relock("integer ratio", 25.0, 0);
        relock("half-integer window", 25.125, 1);
        relock("top band", 27.8, 2);
        relock("bottom band", 23.5, 3);
        relock("beyond the top band", 29.0, 0, 1);
        relock("back in range", 25.6, 1);

        // a write to the active set-point relocks through hold
        begin
            bit released, locked;
            int cycles;
            analog.target_ghz = 25.9 * 0.15625;
            write(5'(setpoint), setpoint_word(25.9, 0));
            settle(released, cycles);
            await_lock(locked);
            $display("rewrite of the active set-point: code %0d (best %0d), lock %0b", code, best_code(25.9 * 0.15625),
                     locked);
            check(released && locked && code == best_code(25.9 * 0.15625), "relock after a write to the active set-point");
        end

        // band search
        write(CTRL, control_word(1, 1, 16));
        relock("search 4.1 GHz", 26.24, 2, 0, 4.7);
        begin
            // three quarters of a step past a band's mid-supply frequency, both ways
            real low, high;
            low = analog.frequency(12, 0.5 * VDD);
            high = analog.frequency(11, 0.5 * VDD);
            relock("search above band 12", (low + 0.75 * (high - low)) / 0.15625, 3, 0, 4.7);
            relock("search below band 11", (high - 0.75 * (high - low)) / 0.15625, 0, 0, 4.7);
        end
        relock("search beyond the bottom band", 22.0, 1, 1);
        write(CTRL, control_word(1, 0, 16));
        relock("computed after search", 25.6, 2);

        // loss of lock without a rail
        analog.window_lost = 1'b1;
        repeat (8) @(negedge ref_clk);
        check(!lock && !hold && !dut.busy, "lock falls with win and the loop stays released");
        analog.window_lost = 1'b0;
        begin
            bit locked;
            await_lock(locked);
            check(locked, "lock returns with win");
        end

        // rail retry, drift after lock
        begin
            bit released, locked;
            int cycles, first_code;
            logic [31:0] status;
            first_code = code;
            analog.drift_ghz = -0.045;
            settle(released, cycles);
            await_lock(locked);
            read(STATUS, status);
            $display("rail retry: code %0d to %0d, lock %0b, hold %.1f cycles after the rail", first_code, code, locked,
                     (hold_at - rail_at) / REF_NS);
            check((hold_at - rail_at) / REF_NS > 16.0 && (hold_at - rail_at) / REF_NS < 20.5,
                  $sformatf("hold %.1f cycles after the rail", (hold_at - rail_at) / REF_NS));
            check(released && locked && code != first_code, "rail retry relocks on a new code");
            analog.drift_ghz = 0.0;
            settle(released, cycles);
            await_lock(locked);
            check(locked, "relock after the drift returns");

            // a loop that rails after every release
            analog.force_rail = 1'b1;
            cycles = 0;
            while (!cal_fail && cycles < 50000) begin
                @(negedge ref_clk);
                cycles++;
            end
            read(STATUS, status);
            $display("rail on every release: cal_fail %0b after %0d cycles, retries %0d", cal_fail, cycles, status[26:25]);
            check(cal_fail && hold && status[26:25] == 2'd2, "two retries, then cal_fail with hold");
            analog.force_rail = 1'b0;
            write(CTRL, control_word(1, 0, 16));
            settle(released, cycles);
            await_lock(locked);
            check(!cal_fail && locked, "CTRL write restarts after cal_fail");
        end

        // forced code
        write(CTRL, control_word(1, 0, 16, 1, 14));
        begin
            bit released;
            int cycles;
            settle(released, cycles);
            check(code == 5'd14, $sformatf("forced code %0d", code));
        end

        check(computed_windows == 0, $sformatf("%0d sequencer windows in computed relocks", computed_windows));
        check(open_loop_changes == 0, $sformatf("modulator word changed %0d times with the loop closed", open_loop_changes));

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
