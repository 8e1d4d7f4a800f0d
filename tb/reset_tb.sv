`timescale 1ns/1ps

module reset_tb;

    logic        ref_clk = 1'b0;
    logic        fb = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [4:0]  n_int = 5'd25;
    logic [23:0] n_frac = 24'd10066330;
    logic [4:0]  c0 = 5'd16;
    logic [7:0]  cnt_q = 8'd0;
    logic [63:0] tdc_t = {8{8'hf0}};
    logic [5:0]  guard = 6'd4;

    logic [3:0] p;
    logic       refused;
    logic [4:0] code;
    logic       smp;
    logic [1:0] late;
    logic       cnt_en, busy, done, cal_fail;

    int passed = 0;
    int failed = 0;

    mash111 mash (.fb, .rst_n, .n_int, .n_frac, .p, .refused);
    acq acquisition (.ref_clk, .rst_n, .start, .n_int, .n_frac, .c0, .cnt_q, .tdc_t, .guard,
                     .code, .smp, .late, .cnt_en, .busy, .done, .cal_fail);

    always #3.2 ref_clk = ~ref_clk;
    always #3.1 fb = ~fb;

    // each output on its own, because $isunknown of a concatenation misreads in Icarus 13
    function automatic bit known();
        return !$isunknown(p) && !$isunknown(refused) && !$isunknown(code) && !$isunknown(smp)
            && !$isunknown(late) && !$isunknown(cnt_en) && !$isunknown(busy) && !$isunknown(done)
            && !$isunknown(cal_fail);
    endfunction

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    initial begin
        int unknown_cycles;

        unknown_cycles = 0;
        #0.5 rst_n = 1'b0;
        #0.5 check(known(), "unknown output at reset");
        repeat (4) @(posedge ref_clk);
        #0.5 check(known(), "unknown output in reset with clocks running");

        @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (200) begin
            @(negedge ref_clk);
            if (!known()) unknown_cycles++;
        end
        check(unknown_cycles == 0, $sformatf("unknown output on %0d cycles after reset", unknown_cycles));

        @(negedge ref_clk);
        start = 1'b1;
        unknown_cycles = 0;
        repeat (400) begin
            @(negedge ref_clk);
            if (!known()) unknown_cycles++;
        end
        check(unknown_cycles == 0, $sformatf("unknown output on %0d cycles of acquisition", unknown_cycles));

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
