module logic_search #(
    parameter bit CODE_RAISES_FREQUENCY = 1'b0
) (
    input  logic               ref_clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic signed [23:0] target,
    input  logic               window_done,
    input  logic               window_failed,
    input  logic signed [23:0] measured,
    output logic [4:0]         code,
    output logic               request,
    output logic               busy,
    output logic               done,
    output logic               failed
);

    logic [4:0] result, bit_mask;
    logic       waiting;
    logic       keep_bit;

    // a bit stays set while its code lies above the target, so the search ends on the last code there
    // and the sequencer weighs it against its neighbour across the target
    assign keep_bit = CODE_RAISES_FREQUENCY ? (measured < target) : (measured > target);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            result   <= '0;
            bit_mask <= '0;
            waiting  <= 1'b0;
            code     <= '0;
            request  <= 1'b0;
            busy     <= 1'b0;
            done     <= 1'b0;
            failed   <= 1'b0;
        end else begin
            request <= 1'b0;
            done    <= 1'b0;

            if (start) begin
                result   <= '0;
                bit_mask <= 5'b10000;
                code     <= 5'b10000;
                request  <= 1'b1;
                waiting  <= 1'b1;
                busy     <= 1'b1;
                failed   <= 1'b0;
            end else if (waiting && window_done) begin
                if (window_failed) begin
                    waiting <= 1'b0;
                    busy    <= 1'b0;
                    done    <= 1'b1;
                    failed  <= 1'b1;
                end else if (bit_mask == 5'b00001) begin
                    waiting <= 1'b0;
                    busy    <= 1'b0;
                    done    <= 1'b1;
                    code    <= keep_bit ? code : result;
                    result  <= keep_bit ? code : result;
                end else begin
                    result   <= keep_bit ? code : result;
                    bit_mask <= bit_mask >> 1;
                    code     <= (keep_bit ? code : result) | (bit_mask >> 1);
                    request  <= 1'b1;
                end
            end
        end
    end

endmodule
