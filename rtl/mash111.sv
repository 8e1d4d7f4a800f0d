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

    // three accumulators, each in two 12-bit halves
    // Each stage adds the registered output of the stage before, and each high half adds one cycle after
    // its low half with the low half's registered carry, so one 12-bit add lies between fb edges. Stage s
    // runs s - 1 cycles behind the first, and its high half one more. The integer flag, n_int and the
    // fraction's high half travel with the data, so a ratio change leaves p exactly as the unpipelined
    // modulator's p three cycles later.
    localparam int HALF = 12;

    logic [HALF-1:0] low1, low2, low3, high1, high2, high3;
    logic [HALF-1:0] low_sum1, low_sum2, low_sum3, high_sum1, high_sum2, high_sum3;
    logic            low_carry1, low_carry2, low_carry3;
    logic            held_carry1, held_carry2, held_carry3;
    logic            c1, c2, c3;
    logic [HALF-1:0] frac_high1;
    logic            integer1, integer2, integer3;
    logic [4:0]      int1, int2, int3;

    assign {low_carry1, low_sum1} = {1'b0, low1} + {1'b0, use_frac[HALF-1:0]};
    assign {low_carry2, low_sum2} = {1'b0, low2} + {1'b0, low1};
    assign {low_carry3, low_sum3} = {1'b0, low3} + {1'b0, low2};
    assign {c1, high_sum1} = {1'b0, high1} + {1'b0, frac_high1} + {{HALF{1'b0}}, held_carry1};
    assign {c2, high_sum2} = {1'b0, high2} + {1'b0, high1} + {{HALF{1'b0}}, held_carry2};
    assign {c3, high_sum3} = {1'b0, high3} + {1'b0, high2} + {{HALF{1'b0}}, held_carry3};

    // error cancellation, y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3, with c1 two cycles and c2 one cycle late
    logic       c1_1, c1_2, c2_1, c2_2, c3_1, c3_2;
    logic [6:0] next_p;

    // a zero fraction clears the accumulators, because their residue would still
    // swing the modulus by up to -3..+4 and n_int 16 or 31 would wrap
    assign next_p = integer3 ? {2'b00, int3} - 7'd16
                  : {2'b00, int3} - 7'd16 + {6'd0, c1_2} + {6'd0, c2_1} - {6'd0, c2_2}
                    + {6'd0, c3} - {5'd0, c3_1, 1'b0} + {6'd0, c3_2};

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            low1        <= '0;
            low2        <= '0;
            low3        <= '0;
            high1       <= '0;
            high2       <= '0;
            high3       <= '0;
            held_carry1 <= 1'b0;
            held_carry2 <= 1'b0;
            held_carry3 <= 1'b0;
            frac_high1  <= '0;
            integer1    <= 1'b1;
            integer2    <= 1'b1;
            integer3    <= 1'b1;
            int1        <= RESET_INT;
            int2        <= RESET_INT;
            int3        <= RESET_INT;
            c1_1        <= 1'b0;
            c1_2        <= 1'b0;
            c2_1        <= 1'b0;
            c2_2        <= 1'b0;
            c3_1        <= 1'b0;
            c3_2        <= 1'b0;
            p           <= 4'(RESET_INT - 5'd16);
        end else begin
            integer1   <= use_integer;
            integer2   <= integer1;
            integer3   <= integer2;
            int1       <= use_int;
            int2       <= int1;
            int3       <= int2;
            frac_high1 <= use_frac[23:HALF];
            p          <= next_p[3:0];

            // first stage
            low1        <= use_integer ? '0 : low_sum1;
            held_carry1 <= low_carry1;
            high1       <= integer1 ? '0 : high_sum1;
            c1_1        <= !integer1 && c1;
            c1_2        <= c1_1;

            // second stage
            low2        <= integer1 ? '0 : low_sum2;
            held_carry2 <= low_carry2;
            high2       <= integer2 ? '0 : high_sum2;
            c2_1        <= !integer2 && c2;
            c2_2        <= !integer3 && c2_1;

            // third stage
            low3        <= integer2 ? '0 : low_sum3;
            held_carry3 <= low_carry3;
            high3       <= integer3 ? '0 : high_sum3;
            c3_1        <= !integer3 && c3;
            c3_2        <= !integer3 && c3_1;
        end
    end

endmodule
