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

    // top level
    logic [4:0]  cfg_addr = '0;
    logic [31:0] cfg_wdata = '0;
    logic        cfg_we = 1'b0;
    logic [31:0] cfg_rdata;
    logic [1:0]  setpoint = 2'd0;
    logic        win = 1'b0, vc_hi = 1'b0, vc_lo = 1'b0, amp_hi = 1'b1;
    logic [3:0]  top_p;
    logic        div_rst, pfd_rst;
    logic [4:0]  top_code;
    logic [3:0]  tail;
    logic [5:0]  icp;
    logic [3:0]  hl;
    logic        hold, cp_en, top_cnt_en, top_smp;
    logic [1:0]  smp_late, postdiv_sel;
    logic        postdiv_en, lock, top_cal_fail;

    tanfrac_logic #(.TAPS(64)) top (
        .ref_clk, .rst_n, .fb, .cfg_addr, .cfg_wdata, .cfg_we, .cfg_rdata, .setpoint, .cnt_q, .tdc_t, .win,
        .vc_hi, .vc_lo, .amp_hi, .p(top_p), .div_rst, .pfd_rst, .code(top_code), .tail, .icp, .hl, .hold,
        .cp_en, .cnt_en(top_cnt_en), .smp(top_smp), .smp_late, .postdiv_sel, .postdiv_en, .lock,
        .cal_fail(top_cal_fail)
    );

    // unknown outputs of the top, one count for each output and cycle
    function automatic int top_unknowns();
        return int'($isunknown(cfg_rdata)) + int'($isunknown(top_p)) + int'($isunknown(div_rst))
             + int'($isunknown(pfd_rst)) + int'($isunknown(top_code)) + int'($isunknown(tail))
             + int'($isunknown(icp)) + int'($isunknown(hl)) + int'($isunknown(hold)) + int'($isunknown(cp_en))
             + int'($isunknown(top_cnt_en)) + int'($isunknown(top_smp)) + int'($isunknown(smp_late))
             + int'($isunknown(postdiv_sel)) + int'($isunknown(postdiv_en)) + int'($isunknown(lock))
             + int'($isunknown(top_cal_fail));
    endfunction

    int reset_unknowns = 0;

    int passed = 0;
    int failed = 0;

    mash111 mash (.ref_clk, .ref_rst_n(rst_n), .fb, .fb_rst_n(rst_n), .n_int, .n_frac, .p, .refused);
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
        reset_unknowns += top_unknowns();
        repeat (4) @(posedge ref_clk);
        #0.5 check(known(), "unknown output in reset with clocks running");
        reset_unknowns += top_unknowns();

        @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (200) begin
            @(negedge ref_clk);
            if (!known()) unknown_cycles++;
            reset_unknowns += top_unknowns();
        end
        check(unknown_cycles == 0, $sformatf("unknown output on %0d cycles after reset", unknown_cycles));

        // every register read, then the sequencer started
        for (int address = 0; address < 32; address++) begin
            @(negedge ref_clk);
            cfg_addr = 5'(address);
            #1 reset_unknowns += top_unknowns();
        end
        cfg_addr = 5'd4;
        cfg_wdata = 32'h41;
        cfg_we = 1'b1;
        @(negedge ref_clk);
        cfg_we = 1'b0;
        cfg_addr = 5'd10;

        @(negedge ref_clk);
        start = 1'b1;
        unknown_cycles = 0;
        repeat (2000) begin
            @(negedge ref_clk);
            if (!known()) unknown_cycles++;
            reset_unknowns += top_unknowns();
        end
        check(unknown_cycles == 0, $sformatf("unknown output on %0d cycles of acquisition", unknown_cycles));

        $display("reset_unknowns = %0d", reset_unknowns);
        check(reset_unknowns == 0, "unknown output of the top after reset");
        check(cp_en && hold && top_cnt_en !== 1'bx, "top sequencer running in hold");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
