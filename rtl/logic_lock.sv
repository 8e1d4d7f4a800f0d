module logic_lock #(
    parameter int LOCK_CYCLES = 64,
    parameter int LOSS_CYCLES = 4,
    parameter int RAIL_CYCLES = 16
) (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic armed,
    input  logic win,
    input  logic vc_hi,
    input  logic vc_lo,
    output logic lock,
    output logic rail
);

    // synchronisers
    logic [1:0] win_sync, high_sync, low_sync;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            win_sync  <= '0;
            high_sync <= '0;
            low_sync  <= '0;
        end else begin
            win_sync  <= {win_sync[0], win};
            high_sync <= {high_sync[0], vc_hi};
            low_sync  <= {low_sync[0], vc_lo};
        end
    end

    // lock after LOCK_CYCLES in the window, loss after LOSS_CYCLES out of it
    logic [$clog2(LOCK_CYCLES+1)-1:0] in_window;
    logic [$clog2(LOSS_CYCLES+1)-1:0] out_window;
    logic [$clog2(RAIL_CYCLES+1)-1:0] railed;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            in_window  <= '0;
            out_window <= '0;
            railed  <= '0;
            lock    <= 1'b0;
            rail    <= 1'b0;
        end else if (!armed) begin
            in_window  <= '0;
            out_window <= '0;
            railed  <= '0;
            lock    <= 1'b0;
            rail    <= 1'b0;
        end else begin
            if (win_sync[1]) begin
                out_window <= '0;
                if (in_window == LOCK_CYCLES - 1)
                    lock <= 1'b1;
                else
                    in_window <= in_window + 1'b1;
            end else begin
                in_window <= '0;
                if (out_window == LOSS_CYCLES - 1)
                    lock <= 1'b0;
                else
                    out_window <= out_window + 1'b1;
            end

            // rail timer
            if (high_sync[1] || low_sync[1]) begin
                if (railed == RAIL_CYCLES - 1)
                    rail <= 1'b1;
                else
                    railed <= railed + 1'b1;
            end else begin
                railed <= '0;
            end
        end
    end

endmodule
