`timescale 1ps/1fs

// each edge of the half-rate oscillator is one oscillator cycle
module mmd_behav_tb;

    logic       osc = 1'b0;
    logic       rst = 1'b1;
    logic [3:0] p = 4'd9;
    logic       fb;

    mmd_behav divider (.osc(osc), .p(p), .rst(rst), .fb(fb));

    always #125 osc = ~osc;

    integer edges = 0;
    integer last = 0;
    integer cycle = 0;
    integer passed = 0;
    integer failed = 0;
    logic [3:0] held [0:255];
    logic [3:0] sequence_p [0:7];

    initial begin
        sequence_p[0] = 4'd11;
        sequence_p[1] = 4'd5;
        sequence_p[2] = 4'd14;
        sequence_p[3] = 4'd9;
        sequence_p[4] = 4'd12;
        sequence_p[5] = 4'd6;
        sequence_p[6] = 4'd15;
        sequence_p[7] = 4'd10;
        #1000 rst = 1'b0;
        #150000;
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    always @(posedge osc or negedge osc)
        if (!rst)
            edges = edges + 1;

    // the modulus held during one cycle sets the length of the next
    always @(posedge fb) begin
        if (cycle >= 2) begin
            if (edges - last == 16 + held[cycle - 2])
                passed = passed + 1;
            else begin
                failed = failed + 1;
                $display("cycle %0d: %0d edges, expected %0d", cycle - 1, edges - last, 16 + held[cycle - 2]);
            end
        end
        last = edges;
        #100 p = sequence_p[cycle % 8];
        held[cycle] = p;
        cycle = cycle + 1;
    end

endmodule
