`timescale 1ns/1ps

module acq_replay;

    parameter int TAPS = 64;

    logic            ref_clk = 1'b0;
    logic            rst_n = 1'b1;
    logic            start = 1'b0;
    logic [4:0]      n_int;
    logic [23:0]     n_frac;
    logic [4:0]      c0;
    logic [7:0]      cnt_q = '0;
    logic [TAPS-1:0] tdc_t = '0;
    logic [5:0]      guard;
    logic [4:0]      code;
    logic            smp;
    logic [1:0]      late;
    logic            cnt_en, busy, done, cal_fail;

    acq #(.TAPS(TAPS)) dut (.*);

    always #3.2 ref_clk = ~ref_clk;

    string path;
    int    file;
    int    samples = 0;
    int    cycles = 0;

    // reference cycles since start, so that the window runner can keep the oscillator's phase
    always @(posedge ref_clk)
        if (start)
            cycles++;

    initial begin
        int value;
        if (!$value$plusargs("samples=%s", path)) $fatal(1, "no +samples file");
        if (!$value$plusargs("n_int=%d", value)) $fatal(1, "no +n_int");
        n_int = 5'(value);
        if (!$value$plusargs("n_frac=%d", value)) $fatal(1, "no +n_frac");
        n_frac = 24'(value);
        if (!$value$plusargs("c0=%d", value)) $fatal(1, "no +c0");
        c0 = 5'(value);
        if (!$value$plusargs("guard=%d", value)) $fatal(1, "no +guard");
        guard = 6'(value);
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);

        #0.5 rst_n = 1'b0;
        repeat (2) @(negedge ref_clk);
        rst_n = 1'b1;
        @(negedge ref_clk);
        start = 1'b1;
        repeat (20000) @(negedge ref_clk);
        $fatal(1, "no request and no done after 20000 reference cycles");
    end

    // one line a sample edge: the count in decimal and the word in hex, tap 0 in the lowest bit
    always @(posedge smp) begin
        int       count, fields;
        logic [TAPS-1:0] word;
        fields = $fscanf(file, "%d %h\n", count, word);
        if (fields != 2) begin
            if (samples % 2 != 0) $fatal(1, "samples end inside a window");
            $display("request code=%0d late=%0d cycle=%0d", code, late, cycles);
            $finish;
        end
        if (count < 0 || count > 255 || $isunknown(word)) $fatal(1, "garbled sample %0d", samples);
        samples++;
        #1;
        cnt_q = 8'(count);
        tdc_t = word;
    end

    always @(posedge done) begin
        $display("done code=%0d cal_fail=%0b samples=%0d", code, cal_fail, samples);
        $finish;
    end

endmodule
