module mash111 (
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    input  logic        fb,
    input  logic        fb_rst_n,
    input  logic [4:0]  n_int,
    input  logic [23:0] n_frac,
    output logic [3:0]  p,
    output logic        refused
);

    localparam logic [4:0] RESET_INT = 5'd25;

    // ratio selection on the reference clock
    logic        legal;
    logic [4:0]  use_int;
    logic [23:0] use_frac;
    logic        use_integer;

    // n_int 28 with a fraction would let the +4 ask for modulus 32, which wraps to 16
    assign legal = (n_frac != '0) ? (n_int >= 5'd19 && n_int <= 5'd27) : (n_int >= 5'd16);

    // The fb domain reads these words without a synchroniser. They change only in hold, while
    // div_rst stops fb, so no fb edge can catch a word in transit.
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            use_int     <= RESET_INT;
            use_frac    <= '0;
            use_integer <= 1'b1;
            refused     <= 1'b0;
        end else begin
            refused <= !legal;
            if (legal) begin
                use_int     <= n_int;
                use_frac    <= n_frac;
                use_integer <= n_frac == '0;
            end
        end

    // three accumulators, one stage an fb cycle
    // Each stage adds the registered output of the stage before, so the second and third stages run one
    // and two cycles behind the first. The integer flag and n_int travel with the stages, so a ratio
    // change leaves p exactly as the unpipelined modulator's p two cycles later.
    logic [23:0] acc1, acc2, acc3;
    logic [23:0] sum1, sum2, sum3;
    logic        c1, c2, c3;
    logic        integer1, integer2;
    logic [4:0]  int1, int2;

    assign {c1, sum1} = {1'b0, acc1} + {1'b0, use_frac};
    assign {c2, sum2} = {1'b0, acc2} + {1'b0, acc1};
    assign {c3, sum3} = {1'b0, acc3} + {1'b0, acc2};

    // error cancellation, y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3, with c1 two cycles and c2 one cycle late
    logic       c1_1, c1_2, c2_1, c2_2, c3_1, c3_2;
    logic [6:0] next_p;

    // a zero fraction clears the accumulators, because their residue would still
    // swing the modulus by up to -3..+4 and n_int 16 or 31 would wrap
    assign next_p = integer2 ? {2'b00, int2} - 7'd16
                  : {2'b00, int2} - 7'd16 + {6'd0, c1_2} + {6'd0, c2_1} - {6'd0, c2_2}
                    + {6'd0, c3} - {5'd0, c3_1, 1'b0} + {6'd0, c3_2};

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            acc1     <= '0;
            acc2     <= '0;
            acc3     <= '0;
            integer1 <= 1'b1;
            integer2 <= 1'b1;
            int1     <= RESET_INT;
            int2     <= RESET_INT;
            c1_1     <= 1'b0;
            c1_2     <= 1'b0;
            c2_1     <= 1'b0;
            c2_2     <= 1'b0;
            c3_1     <= 1'b0;
            c3_2     <= 1'b0;
            p        <= 4'(RESET_INT - 5'd16);
        end else begin
            integer1 <= use_integer;
            int1     <= use_int;
            integer2 <= integer1;
            int2     <= int1;
            p        <= next_p[3:0];

            // first stage
            acc1 <= use_integer ? '0 : sum1;
            c1_1 <= !use_integer && c1;
            c1_2 <= c1_1;

            // second stage
            acc2 <= integer1 ? '0 : sum2;
            c2_1 <= !integer1 && c2;
            c2_2 <= !integer2 && c2_1;

            // third stage
            acc3 <= integer2 ? '0 : sum3;
            c3_1 <= !integer2 && c3;
            c3_2 <= !integer2 && c3_1;
        end
    end

endmodule
