module mash111 (
    input  logic        fb,
    input  logic        rst_n,
    input  logic [4:0]  n_int,
    input  logic [23:0] n_frac,
    output logic [3:0]  p,
    output logic        refused
);

    localparam logic [4:0] RESET_INT = 5'd25;

    logic [4:0]  held_int;
    logic [23:0] held_frac;
    logic        legal;
    logic [4:0]  use_int;
    logic [23:0] use_frac;

    // n_int 28 with a fraction would let the +4 ask for modulus 32, which wraps to 16
    always_comb begin
        if (n_frac != '0)
            legal = (n_int >= 5'd19) && (n_int <= 5'd27);
        else
            legal = (n_int >= 5'd16);
        use_int  = legal ? n_int  : held_int;
        use_frac = legal ? n_frac : held_frac;
    end

    // three accumulators
    logic [23:0] acc1, acc2, acc3;
    logic [23:0] sum1, sum2, sum3;
    logic        c1, c2, c3;

    assign {c1, sum1} = {1'b0, acc1} + {1'b0, use_frac};
    assign {c2, sum2} = {1'b0, acc2} + {1'b0, sum1};
    assign {c3, sum3} = {1'b0, acc3} + {1'b0, sum2};

    // error cancellation, y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3
    logic       c2_1, c3_1, c3_2;

    logic       integer_mode;
    logic [6:0] next_p;

    // a zero fraction clears the accumulators, because their residue would still
    // swing the modulus by up to -3..+4 and n_int 16 or 31 would wrap
    assign integer_mode = (use_frac == '0);

    assign next_p = integer_mode ? {2'b00, use_int} - 7'd16
                  : {2'b00, use_int} - 7'd16 + {6'd0, c1} + {6'd0, c2} - {6'd0, c2_1}
                    + {6'd0, c3} - {5'd0, c3_1, 1'b0} + {6'd0, c3_2};

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            held_int  <= RESET_INT;
            held_frac <= '0;
            acc1      <= '0;
            acc2      <= '0;
            acc3      <= '0;
            c2_1      <= 1'b0;
            c3_1      <= 1'b0;
            c3_2      <= 1'b0;
            p         <= 4'(RESET_INT - 5'd16);
            refused   <= 1'b0;
        end else begin
            held_int  <= use_int;
            held_frac <= use_frac;
            p         <= next_p[3:0];
            refused   <= !legal;
            if (integer_mode) begin
                acc1 <= '0;
                acc2 <= '0;
                acc3 <= '0;
                c2_1 <= 1'b0;
                c3_1 <= 1'b0;
                c3_2 <= 1'b0;
            end else begin
                acc1 <= sum1;
                acc2 <= sum2;
                acc3 <= sum3;
                c2_1 <= c2;
                c3_1 <= c3;
                c3_2 <= c3_1;
            end
        end
    end

endmodule
