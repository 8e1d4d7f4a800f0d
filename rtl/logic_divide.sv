module logic_divide #(
    parameter int NW = 40,
    parameter int DW = 28,
    parameter int QW = 12
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 start,
    input  logic signed [NW-1:0] numerator,
    input  logic signed [DW-1:0] denominator,
    output logic                 ready,
    output logic                 overflow,
    output logic signed [QW:0]   quotient
);

    localparam int AW = NW + 2;
    localparam int SW = AW + QW;

    logic [SW-1:0]          remainder;
    logic [DW:0]            divisor;
    logic [QW-1:0]          bits;
    logic                   negative, running;
    logic [$clog2(QW+1):0]  count;

    logic [NW-1:0]    numerator_size;
    logic [DW-1:0]    denominator_size;
    logic [AW:0]      difference;

    assign numerator_size   = numerator[NW-1] ? NW'(-numerator) : NW'(numerator);
    assign denominator_size = denominator[DW-1] ? DW'(-denominator) : DW'(denominator);

    // The remainder shifts up a bit a step against the fixed divisor, so the subtraction that both
    // compares and reduces spans the remainder's upper part alone.
    assign difference = {1'b0, remainder[SW-1:QW]} - (AW + 1)'(divisor);

    // |n| / |d| rounded is (2|n| + |d|) / 2|d|, truncated
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            divisor   <= '0;
            bits      <= '0;
            negative  <= 1'b0;
            running   <= 1'b0;
            count     <= '0;
            ready     <= 1'b0;
            overflow  <= 1'b0;
        end else if (start) begin
            remainder <= SW'({1'b0, numerator_size, 1'b0} + AW'(denominator_size));
            divisor   <= {denominator_size, 1'b0};
            bits      <= '0;
            negative  <= numerator[NW-1] ^ denominator[DW-1];
            running   <= 1'b1;
            count     <= '0;
            ready     <= 1'b0;
            overflow  <= (denominator_size == '0);
        end else if (running) begin
            // a quotient of QW bits or more raises overflow, which callers read as out of range
            remainder <= remainder << 1;
            if (!difference[AW]) begin
                if (count == 0)
                    overflow <= 1'b1;
                else begin
                    remainder <= {difference[AW-2:0], remainder[QW-1:0], 1'b0};
                    bits      <= {bits[QW-2:0], 1'b1};
                end
            end else if (count != 0) begin
                bits <= {bits[QW-2:0], 1'b0};
            end
            count <= count + 1'b1;
            if (count == ($clog2(QW+1)+1)'(QW)) begin
                running <= 1'b0;
                ready   <= 1'b1;
            end
        end
    end

    assign quotient = negative ? -$signed({1'b0, bits}) : $signed({1'b0, bits});

endmodule
