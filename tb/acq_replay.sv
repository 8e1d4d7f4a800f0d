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
    logic [9:0]      kvco;
    logic [4:0]      kvco_code;
    logic [1:0]      kvco_level;
    logic            kvco_read;
    logic signed [26:0] kept_offset;
    logic [4:0]      kept_span;
    logic [7:0]      last_count, last_frac, last_period;
    logic            last_keep;
    logic [7:0]      word_frac, word_period;
    logic [9:0]      word_period_quarters;
    logic            word_keep;

    acq #(.TAPS(TAPS)) dut (.*);

    always #3.2 ref_clk = ~ref_clk;

    string path, table_path;
    int    file;
    int    samples = 0;
    bit    open_window = 1'b0;
    int    cycles = 0;

    // reference cycles since start, so that the window runner can keep the oscillator's phase
    always @(posedge ref_clk)
        if (start)
            cycles++;

    // Kvco entries that the bench has measured so far, one line each: code, level and entry
    int  gains[32][3];
    bit  known_gain[32][3];

    assign kvco = known_gain[kvco_code][kvco_level] ? 10'(gains[kvco_code][kvco_level]) : 'x;

    initial begin
        int value, table_file, entry_code, entry_level, entry;
        if (!$value$plusargs("samples=%s", path)) $fatal(1, "no +samples file");
        if (!$value$plusargs("kvco=%s", table_path)) $fatal(1, "no +kvco file");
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
        table_file = $fopen(table_path, "r");
        if (table_file == 0) $fatal(1, "cannot open %s", table_path);
        while ($fscanf(table_file, "%d %d %d\n", entry_code, entry_level, entry) == 3) begin
            if (entry_code < 0 || entry_code > 31 || entry_level < 0 || entry_level > 2 || entry < 0 || entry > 1023)
                $fatal(1, "kvco entry out of range: %0d %0d %0d", entry_code, entry_level, entry);
            gains[entry_code][entry_level] = entry;
            known_gain[entry_code][entry_level] = 1'b1;
        end
        if (!$feof(table_file)) $fatal(1, "garbled kvco file");

        #0.5 rst_n = 1'b0;
        repeat (2) @(negedge ref_clk);
        rst_n = 1'b1;
        @(negedge ref_clk);
        start = 1'b1;
        repeat (20000) @(negedge ref_clk);
        $fatal(1, "no request and no done after 20000 reference cycles");
    end

    // an entry not measured yet ends the replay with a request for it
    always @(negedge ref_clk)
        if (kvco_read && !known_gain[kvco_code][kvco_level]) begin
            $display("request kvco code=%0d level=%0d", kvco_code, kvco_level);
            $finish;
        end

    // One line a sample edge: the count in decimal and the word in hex, tap 0 in the lowest bit. A pilot
    // sample stands alone, as a window of zero cycles.
    always @(posedge smp) begin
        int       count, fields;
        bit       pilot;
        logic [TAPS-1:0] word;
        pilot = dut.piloting;
        fields = $fscanf(file, "%d %h\n", count, word);
        if (fields != 2) begin
            if (open_window) $fatal(1, "samples end open_window a window");
            $display("request code=%0d late=%0d cycle=%0d cycles=%0d", code, late, cycles, pilot ? 0 : dut.window_cycles);
            $finish;
        end
        if (count < 0 || count > 255 || $isunknown(word)) $fatal(1, "garbled sample %0d", samples);
        if (!pilot)
            open_window = !open_window;
        samples++;
        #1;
        cnt_q = 8'(count);
        tdc_t = word;
    end

    // the band choice's figures, in counts of 1/256 dck period per eight-cycle window
    always @(posedge done) begin
        if (dut.step == 2'd2 && !cal_fail)
            $display("choice centre=%0d neighbour=%0d exists=%0b centre_distance=%0d neighbour_distance=%0d reference=%0d centre_gain=%0d neighbour_gain=%0d",
                     dut.center_code, dut.next_code_kept, dut.next_exists, dut.center_distance, dut.next_distance,
                     dut.reference_codes, dut.center_gain, dut.next_gain);
        $display("done code=%0d cal_fail=%0b samples=%0d", code, cal_fail, samples);
        $finish;
    end

endmodule
