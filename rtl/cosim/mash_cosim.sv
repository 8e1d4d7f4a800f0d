`timescale 1ns/1ps

// vlnggen and ivlng reorder separate ports, so every signal travels in one vector each way
module mash_cosim (
    input  logic [30:0] in_bits,
    output logic [4:0]  out_bits
);

    // the ratio is held through the run, so fb also clocks the modulator's ratio registers
    mash111 mash (
        .ref_clk  (in_bits[30]),
        .ref_rst_n(in_bits[29]),
        .fb       (in_bits[30]),
        .fb_rst_n (in_bits[29]),
        .n_int    (in_bits[28:24]),
        .n_frac   (in_bits[23:0]),
        .p        (out_bits[4:1]),
        .refused  (out_bits[0])
    );

endmodule
