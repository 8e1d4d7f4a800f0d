`timescale 1ps/1fs

// ngspice loads libvvp once a run, so the modulator and the behavioural
// divider of the settling run share one d_cosim instance
module settle_cosim (
    input  logic [31:0] in_bits,
    output logic [5:0]  out_bits
);

    logic       fb;
    logic [3:0] p;
    logic       refused;

    mmd_behav divider (
        .osc(in_bits[31]),
        .p  (p),
        .rst(in_bits[30]),
        .fb (fb)
    );

    // the ratio is held through the run, so fb also clocks the modulator's ratio registers
    mash111 mash (
        .ref_clk  (fb),
        .ref_rst_n(in_bits[29]),
        .fb       (fb),
        .fb_rst_n (in_bits[29]),
        .n_int    (in_bits[28:24]),
        .n_frac   (in_bits[23:0]),
        .p        (p),
        .refused  (refused)
    );

    assign out_bits = {fb, p, refused};

endmodule
