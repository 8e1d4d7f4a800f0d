`timescale 1ps/1fs

// Behavioural multi-modulus divider for the settling run. It raises fb every
// 16 + p oscillator cycles. Like the transistor divider, it samples p in the
// middle of a cycle and applies it to the next one, so a modulus leaves the
// modulator one fb cycle before the divider uses it. The behavioural
// oscillator runs at half rate, so each of its edges is one oscillator cycle,
// which halves the events that the analog solver must hit.
//
// The divider's delay is the d_cosim output delay, never a Verilog delay:
// Icarus cannot step back when ngspice rejects a timepoint, and a delayed
// assignment would run it ahead of the analog time.
module mmd_behav #(
    parameter integer SAMPLE = 8,
    parameter integer HIGH = 8
) (
    input  wire       osc,
    input  wire [3:0] p,
    input  wire       rst,
    output reg        fb
);

    integer count;
    integer modulus;
    integer next_modulus;

    initial begin
        fb = 1'b0;
        count = 0;
        modulus = 16;
        next_modulus = 16;
    end

    // the first fb edge follows the first oscillator edge after rst falls
    always @(posedge osc or negedge osc or posedge rst) begin
        if (rst) begin
            count = 0;
            modulus = 16 + p;
            fb <= 1'b0;
        end else begin
            if (count == 0)
                fb <= 1'b1;
            if (count == HIGH)
                fb <= 1'b0;
            if (count == SAMPLE)
                next_modulus = 16 + p;
            count = count + 1;
            if (count >= modulus) begin
                count = 0;
                modulus = next_modulus;
            end
        end
    end

endmodule
