`timescale 1ns/1ps

module analog_standin #(
    parameter int  TAPS     = 64,
    parameter real TAP_NS   = 0.009,
    parameter real LOW_GHZ  = 3.64,
    parameter real HIGH_GHZ = 4.38,
    parameter real KVCO_GHZ = 0.100,
    parameter int  TAIL_SWING = 8
) (
    input  logic            ref_clk,
    input  logic [4:0]      code,
    input  logic [3:0]      hl,
    input  logic            hold,
    input  logic [3:0]      tail,
    input  logic            smp,
    input  logic [1:0]      smp_late,
    input  logic            div_rst,
    input  logic            pfd_rst,
    output logic [7:0]      cnt_q,
    output logic [TAPS-1:0] tdc_t,
    output logic            win,
    output logic            vc_hi,
    output logic            vc_lo,
    output logic            amp_hi
);

    localparam real VDD = 1.2;
    localparam real TAU_NS = 300.0;

    real target_ghz = 4.0;
    real drift_ghz = 0.0;
    bit  force_rail = 1'b0;
    bit  window_lost = 1'b0;
    real vctrl = 0.6;

    function automatic real ladder(input int level);
        return VDD * (0.3 + level * 0.412 / 15.0);
    endfunction

    // bank from HIGH_GHZ at code 0 to LOW_GHZ at code 31, 1 / sqrt(C)
    function automatic real bank_ghz(input int value);
        real a, b;
        a = 1.0 / (HIGH_GHZ * HIGH_GHZ);
        b = (1.0 / (LOW_GHZ * LOW_GHZ) - a) / 31.0;
        return 1.0 / $sqrt(a + b * value);
    endfunction

    // gain scales as f cubed and rises 15 % from 0.3 to 0.7 of vdd
    function automatic real gain(input int value, input real v);
        real scale;
        scale = (bank_ghz(value) / 4.0) ** 3;
        return KVCO_GHZ * scale * (1.0 + 0.15 * (v - 0.5 * VDD) / (0.2 * VDD));
    endfunction

    function automatic real frequency(input int value, input real v);
        real scale, x;
        scale = KVCO_GHZ * (bank_ghz(value) / 4.0) ** 3;
        x = v - 0.5 * VDD;
        return bank_ghz(value) + scale * (x + 0.15 * x * x / (2.0 * 0.2 * VDD)) + drift_ghz;
    endfunction

    function automatic real lock_level(input int value);
        real low, high, middle;
        low = -0.5;
        high = 1.7;
        repeat (60) begin
            middle = 0.5 * (low + high);
            if (frequency(value, middle) < target_ghz)
                low = middle;
            else
                high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    function automatic real kvco_slope(input int value, input int from, input int to);
        return (frequency(value, ladder(to)) - frequency(value, ladder(from))) / (ladder(to) - ladder(from));
    endfunction

    // vctrl on the ladder in hold, settling on the lock level or running to a rail after release
    real goal;
    bit  released = 1'b0;

    always @(posedge ref_clk) begin
        if (hold) begin
            vctrl = ladder(hl);
            released = 1'b0;
        end else begin
            goal = force_rail ? 1.15 : lock_level(code);
            if (goal > 0.85 * VDD) goal = VDD;
            if (goal < 0.15 * VDD) goal = 0.0;
            vctrl = vctrl + (goal - vctrl) * (1.0 - $exp(-6.4 / TAU_NS));
            released = 1'b1;
        end
        vc_hi = vctrl > 0.8 * VDD;
        vc_lo = vctrl < 0.2 * VDD;
        win = released && !pfd_rst && !force_rail && !window_lost && (vctrl - goal < 0.005) && (goal - vctrl < 0.005)
            && goal < 0.8 * VDD && goal > 0.2 * VDD;
    end

    initial begin
        vc_hi = 1'b0;
        vc_lo = 1'b0;
        win = 1'b0;
        cnt_q = '0;
        tdc_t = '0;
    end

    assign amp_hi = int'(tail) > TAIL_SWING;

    // dck phase in cycles, continuous across changes of code and level
    real phase_at_change = 0.0;
    real time_at_change = 0.0;
    real dck_ns = 0.5;

    function automatic real phase_at(input real when);
        return phase_at_change + (when - time_at_change) / dck_ns;
    endfunction

    always @(code or hl or hold or drift_ghz or vctrl) begin
        phase_at_change = phase_at($realtime);
        time_at_change = $realtime;
        dck_ns = 2.0 / frequency(code, vctrl);
    end

    function automatic real wrapped(input real x);
        return x - $floor(x);
    endfunction

    always @(posedge smp) begin
        real sample, phase;
        sample = $realtime + (smp_late == 2'd0 ? 0.0 : smp_late == 2'd1 ? 0.125 : 0.250);
        phase = phase_at(sample);
        #1;
        cnt_q = 8'(longint'($floor(phase)) + 1);
        for (int i = 0; i < TAPS; i++)
            tdc_t[i] = wrapped(phase - i * TAP_NS / dck_ns) < 0.5;
    end

endmodule
