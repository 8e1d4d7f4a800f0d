module logic_sequencer #(
    parameter int TAPS                  = 40,
    parameter bit CODE_RAISES_FREQUENCY = 1'b0,
    parameter int HOLD_CYCLES           = 24,
    parameter int LEVEL_CYCLES          = 16,
    parameter int TRIM_CYCLES           = 4,
    parameter int TRIM_START            = 3,
    parameter int CHECK_LOG             = 1,
    parameter int RETRIES               = 2,
    parameter int LOCK_CYCLES           = 64,
    parameter int RAIL_CYCLES           = 16
) (
    input  logic            ref_clk,
    input  logic            rst_n,

    // registers
    input  logic            enable,
    input  logic            search,
    input  logic [4:0]      preset,
    input  logic            force_code,
    input  logic [4:0]      forced_code,
    input  logic            force_pump,
    input  logic [5:0]      forced_pump,
    input  logic            control_written,
    input  logic [5:0]      guard,
    input  logic [15:0]     kdco_nom,
    input  logic [1:0]      kvco_log,
    input  logic [4:0]      n_int,
    input  logic [23:0]     n_frac,
    input  logic            setpoint_written,
    input  logic [1:0]      written_index,
    output logic [4:0]      ratio_int,
    output logic [23:0]     ratio_frac,
    input  logic [5:0]      table_pump,
    input  logic [11:0]     kvco_nominal,
    input  logic signed [11:0] kvco_low,
    input  logic signed [11:0] kvco_mid,
    input  logic signed [11:0] kvco_high,
    output logic [4:0]      kvco_code,
    output logic [1:0]      lookup_level,
    input  logic signed [11:0] lookup_kvco,
    output logic [1:0]      active,
    output logic [4:0]      table_code,
    output logic            kvco_we,
    output logic [4:0]      kvco_write_code,
    output logic signed [11:0] kvco_write_low,
    output logic signed [11:0] kvco_write_mid,
    output logic signed [11:0] kvco_write_high,
    output logic            table_ready,
    output logic [1:0]      retries,
    output logic            busy,

    // analog side
    input  logic [1:0]      setpoint,
    input  logic [7:0]      cnt_q,
    input  logic [TAPS-1:0] tdc_t,
    input  logic            win,
    input  logic            vc_hi,
    input  logic            vc_lo,
    input  logic            amp_hi,
    output logic [4:0]      code,
    output logic [3:0]      tail,
    output logic [5:0]      icp,
    output logic [3:0]      hl,
    output logic            hold,
    output logic            pfd_rst,
    output logic            div_rst,
    output logic            cp_en,
    output logic            cnt_en,
    output logic            smp,
    output logic [1:0]      smp_late,
    output logic            lock,
    output logic            cal_fail,

    // last window
    output logic [7:0]      last_count,
    output logic [7:0]      last_frac,
    output logic [7:0]      last_period,
    output logic            last_keep,
    output logic [TAPS-1:0] last_word
);

    localparam int CHECK_SEGMENTS = 1 << CHECK_LOG;

    // ladder codes of the Kvco table's points, vdd * (0.3 + code * 0.412 / 15)
    localparam logic [3:0] LADDER_MID = 4'd7;

    function automatic logic [3:0] ladder_point(input logic [1:0] index);
        case (index)
            2'd0:    return 4'd0;
            2'd1:    return 4'd4;
            2'd2:    return 4'd11;
            default: return 4'd15;
        endcase
    endfunction

    // lock levels in sixteenths of a ladder step, mid-supply at 116.5, 0.25 and 0.75 of vdd
    localparam int LEVEL_MID2  = 233;
    localparam int LEVEL_FLOOR = -29;
    localparam int LEVEL_CEIL  = 262;

    typedef enum logic [4:0] {
        IDLE, HOLD, TRIM, FILL_LEVEL, FILL_WINDOW, FILL_DIVIDE, MEASURE, ACQUIRE, SEARCH,
        CHECK, EVALUATE, CHOOSE, PUMP, RELEASE_LEVEL, TRACK, FAIL
    } state_t;

    state_t state;

    logic [5:0] timer, held;

    // synchronisers
    logic [1:0] amp_sync;
    logic [1:0] setpoint_meta, setpoint_sync;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            amp_sync      <= '0;
            setpoint_meta <= '0;
            setpoint_sync <= '0;
        end else begin
            amp_sync      <= {amp_sync[0], amp_hi};
            setpoint_meta <= setpoint;
            setpoint_sync <= setpoint_meta;
        end

    // target in 1/256 divided periods per eight reference cycles, 4 N
    logic signed [23:0] target;
    logic [12:0]        ratio;

    assign target = $signed({4'd0, ratio_int, 10'd0}) + $signed(24'(ratio_frac[23:14]));
    assign ratio  = {ratio_int, ratio_frac[23:16]};

    // windows
    logic               window_start, window_busy, window_done, window_failed;
    logic [2:0]         window_log;
    logic               window_smp, window_cnt_en;
    logic [1:0]         window_late;
    logic signed [23:0] window_measured;
    logic [7:0]         window_count, window_frac, window_period;
    logic               window_keep;

    // acq's decoder serves the windows too, since the two never run at once
    logic [7:0]  word_frac, word_period;
    logic [9:0]  word_period_quarters;
    logic       word_keep;

    logic_window window (
        .ref_clk, .rst_n, .start(window_start), .segment_log(window_log), .cnt_q, .frac(word_frac),
        .period(word_period), .period_quarters(word_period_quarters), .keep(word_keep), .guard,
        .smp(window_smp), .late(window_late), .cnt_en(window_cnt_en), .busy(window_busy),
        .done(window_done), .failed(window_failed), .measured(window_measured),
        .last_count(window_count), .last_frac(window_frac), .last_period(window_period), .last_keep(window_keep)
    );

    // computed acquisition
    logic       acq_start, acq_smp, acq_cnt_en, acq_busy, acq_done, acq_fail;
    logic [4:0] acq_code, acq_c0;
    logic [1:0] acq_late;
    logic signed [26:0] acq_offset;
    logic [4:0]         acq_span;
    logic [7:0]         acq_count, acq_frac, acq_period;
    logic               acq_keep;

    // the computed acquisition reads the table in counts of eight cycles per quarter of vdd,
    // 64-cycle counts per ladder step times 291 / 256
    logic        lookup_read;
    logic [4:0]  lookup_code;
    logic [9:0]  acq_kvco;
    logic [21:0] scaled_kvco;

    assign scaled_kvco = 22'(lookup_kvco) * 22'd291;
    assign acq_kvco    = (lookup_kvco <= 0) ? 10'd0 : (scaled_kvco[21:8] > 14'd1023) ? 10'd1023 : scaled_kvco[17:8];

    // The table has one row port. acq reads it only while the sequencer waits in ACQUIRE, and the
    // sequencer reads its own code's row only in EVALUATE and PUMP.
    assign kvco_code = (state == ACQUIRE) ? lookup_code : table_code;

    acq #(.TAPS(TAPS), .CODE_RAISES_FREQUENCY(CODE_RAISES_FREQUENCY)) acquisition (
        .ref_clk, .rst_n, .start(acq_start), .n_int(ratio_int), .n_frac(ratio_frac), .c0(acq_c0), .cnt_q, .tdc_t, .guard,
        .code(acq_code), .smp(acq_smp), .late(acq_late), .cnt_en(acq_cnt_en), .busy(acq_busy),
        .done(acq_done), .cal_fail(acq_fail), .kept_offset(acq_offset), .kept_span(acq_span),
        .last_count(acq_count), .last_frac(acq_frac), .last_period(acq_period), .last_keep(acq_keep),
        .word_frac, .word_period, .word_period_quarters, .word_keep, .kvco(acq_kvco), .kvco_code(lookup_code),
        .kvco_level(lookup_level), .kvco_read(lookup_read)
    );

    // band search
    logic       search_start, search_request, search_busy, search_done, search_fail;
    logic [4:0] search_code;

    logic_search #(.CODE_RAISES_FREQUENCY(CODE_RAISES_FREQUENCY)) searcher (
        .ref_clk, .rst_n, .start(search_start), .target, .window_done, .window_failed,
        .measured(window_measured), .code(search_code), .request(search_request), .busy(search_busy),
        .done(search_done), .failed(search_fail)
    );

    // divider
    logic               divide_start, divide_ready, divide_overflow;
    logic signed [39:0] numerator;
    logic signed [29:0] denominator;
    logic signed [12:0] quotient;

    logic_divide #(.NW(40), .DW(30), .QW(12)) divider (
        .clk(ref_clk), .rst_n, .start(divide_start), .numerator, .denominator, .ready(divide_ready),
        .overflow(divide_overflow), .quotient
    );

    // lock and rail timer
    logic armed, rail;

    logic_lock #(.LOCK_CYCLES(LOCK_CYCLES), .RAIL_CYCLES(RAIL_CYCLES)) lock_detect (
        .ref_clk, .rst_n, .armed, .win, .vc_hi, .vc_lo, .lock, .rail
    );

    // Kvco table fill
    logic [1:0]         point;
    logic signed [23:0] point_counts [4];
    logic [1:0]         segment_pair;

    // lock level of a measured code, piecewise along the table
    logic [4:0]         chosen, other, c0;
    logic               other_exists, evaluating_other;
    logic signed [23:0] chosen_counts, other_counts;
    logic signed [12:0] chosen_level, other_level, level;
    logic               chosen_valid, other_valid;
    logic [1:0]         evaluate_step;
    logic signed [27:0] offset;

    // The computed acquisition gives its kept code's offset from the target times a code span
    // instead of a window's counts, so the level's divisors carry the same span.
    logic       computed;
    logic [4:0] span;

    assign offset = computed ? 28'(acq_offset) * 28'sd16
                  : 28'(target) * 28'(8 * CHECK_SEGMENTS) - 28'(evaluating_other ? other_counts : chosen_counts) * 28'sd8;

    // offsets at the ends of the table's middle segment, 176 and 64 in level units
    logic signed [5:0]  span_signed;
    logic signed [27:0] segment_reach, high_reach, low_reach;

    assign span_signed   = $signed({1'b0, span});
    assign segment_reach = 28'(kvco_mid) * 28'(CHECK_SEGMENTS) * 28'(span_signed);
    assign high_reach    = segment_reach * 28'sd4;
    assign low_reach     = segment_reach * 28'sd3;

    // Kvco of the table's segment that the offset falls in
    logic               above_segment, below_segment;
    logic signed [11:0] segment_kvco;

    assign above_segment = offset > high_reach && kvco_high > 0;
    assign below_segment = !above_segment && offset < -low_reach && kvco_low > 0;
    assign segment_kvco  = above_segment ? kvco_high : below_segment ? kvco_low : kvco_mid;

    logic near_target, above_mid;
    logic other_active, other_ready, other_failed;

    // the target lies above the code's frequency when the lock level, 112 + 16 offset / (segments Kvco),
    // is above mid-supply at 116.5
    assign near_target = ((offset < 0) ? -offset : offset) < 28'(2 * CHECK_SEGMENTS) * 28'(kdco_nom);
    assign above_mid   = offset * 28'sd32 > 28'(kvco_mid) * 28'(9 * CHECK_SEGMENTS);

    // distance from mid-supply, doubled
    function automatic int distance(input logic signed [12:0] value);
        int twice;
        twice = 2 * int'(value) - LEVEL_MID2;
        return twice < 0 ? -twice : twice;
    endfunction

    function automatic bit in_range(input logic signed [12:0] value);
        return int'(value) >= LEVEL_FLOOR && int'(value) <= LEVEL_CEIL;
    endfunction

    logic signed [11:0] pump_kvco;
    logic [3:0]         release_level;

    assign pump_kvco     = (chosen_level < 13'sd76) ? kvco_low : (chosen_level > 13'sd164) ? kvco_high : kvco_mid;
    assign release_level = (chosen_level < 13'sd0) ? 4'd0 : (chosen_level > 13'sd240) ? 4'd15
                         : 4'((chosen_level + 13'sd8) >>> 4);

    // locked code, the next relock's first code
    logic       ever_locked;
    logic [4:0] locked_code;
    logic       pending, rewritten;

    assign pending = setpoint_sync != active || rewritten;

    // a write to the active set-point is kept until the next hold picks it up
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            rewritten <= 1'b0;
        else if (state == HOLD)
            rewritten <= 1'b0;
        else if (setpoint_written && written_index == active)
            rewritten <= 1'b1;

    always_comb begin
        case (state)
            ACQUIRE: code = acq_code;
            SEARCH:  code = search_code;
            default: code = chosen;
        endcase
        if (state == FILL_LEVEL || state == FILL_WINDOW || state == FILL_DIVIDE || (state == TRIM && !table_ready))
            code = table_code;
        if (other_active)
            code = other;
    end

    assign smp      = acq_busy ? acq_smp : window_smp;
    assign smp_late = acq_busy ? acq_late : window_late;
    assign cnt_en   = acq_cnt_en | window_cnt_en;
    assign acq_c0   = c0;
    assign busy     = state != IDLE && state != TRACK && state != FAIL;

    // the last window is acq's from its start until another window runs
    logic acq_last;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            acq_last <= 1'b0;
        else if (acq_start)
            acq_last <= 1'b1;
        else if (window_start)
            acq_last <= 1'b0;

    assign last_count  = acq_last ? acq_count : window_count;
    assign last_frac   = acq_last ? acq_frac : window_frac;
    assign last_period = acq_last ? acq_period : window_period;
    assign last_keep   = acq_last ? acq_keep : window_keep;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state            <= IDLE;
            timer            <= '0;
            held             <= '0;
            ratio_int        <= 5'd25;
            ratio_frac       <= 24'd10066330;
            active           <= '0;
            table_code       <= '0;
            kvco_we          <= 1'b0;
            kvco_write_code  <= '0;
            kvco_write_low   <= '0;
            kvco_write_mid   <= '0;
            kvco_write_high  <= '0;
            table_ready      <= 1'b0;
            retries          <= '0;
            tail             <= 4'(TRIM_START);
            icp              <= '0;
            hl               <= LADDER_MID;
            hold             <= 1'b1;
            div_rst          <= 1'b1;
            cp_en            <= 1'b0;
            cal_fail         <= 1'b0;
            window_start     <= 1'b0;
            window_log  <= '0;
            acq_start        <= 1'b0;
            search_start     <= 1'b0;
            divide_start     <= 1'b0;
            numerator        <= '0;
            denominator      <= '0;
            armed            <= 1'b0;
            point            <= '0;
            for (int i = 0; i < 4; i++)
                point_counts[i] <= '0;
            segment_pair     <= '0;
            chosen           <= '0;
            other            <= '0;
            other_exists     <= 1'b0;
            evaluating_other <= 1'b0;
            chosen_counts    <= '0;
            other_counts     <= '0;
            chosen_level     <= '0;
            other_level      <= '0;
            chosen_valid     <= 1'b0;
            other_valid      <= 1'b0;
            evaluate_step    <= '0;
            level            <= '0;
            c0               <= 5'd16;
            ever_locked      <= 1'b0;
            locked_code      <= '0;
            last_word        <= '0;
            other_active     <= 1'b0;
            other_ready      <= 1'b0;
            other_failed     <= 1'b0;
            computed         <= 1'b0;
            span             <= 5'd1;
        end else begin
            // the neighbour's window runs while the first code's lock level is divided out
            if (other_active && window_done) begin
                other_active <= 1'b0;
                other_ready  <= !window_failed;
                other_failed <= window_failed;
                other_counts <= window_measured;
            end

            if (window_done || (state == ACQUIRE && acq_done && !acq_start))
                last_word <= tdc_t;

            window_start <= 1'b0;
            acq_start    <= 1'b0;
            search_start <= 1'b0;
            divide_start <= 1'b0;
            kvco_we      <= 1'b0;
            timer        <= timer + 1'b1;

            if (search_request)
                window_start <= 1'b1;

            case (state)
                IDLE: begin
                    hold    <= 1'b1;
                    div_rst <= 1'b1;
                    armed   <= 1'b0;
                    cp_en   <= 1'b0;
                    if (enable) begin
                        cp_en    <= 1'b1;
                        retries  <= '0;
                        c0       <= ever_locked ? locked_code : preset;
                        cal_fail <= 1'b0;
                        timer    <= '0;
                        active   <= setpoint_sync;
                        state    <= HOLD;
                    end
                end

                // the set-point word reaches the divider's modulator only here, with the loop open
                HOLD: begin
                    ratio_int  <= n_int;
                    ratio_frac <= n_frac;
                    chosen     <= c0;
                    hold    <= 1'b1;
                    div_rst <= 1'b1;
                    armed   <= 1'b0;
                    hl      <= LADDER_MID;
                    held    <= '0;
                    timer   <= '0;
                    tail    <= 4'(TRIM_START);
                    state   <= TRIM;
                end

                // the swing trim runs while the capacitors follow the hold level; it steps up from a
                // low code, because full tail at ff puts about 2 V gate to drain on the pair
                TRIM: begin
                    if (held != 6'(HOLD_CYCLES - 1))
                        held <= held + 1'b1;
                    if (timer == 6'(TRIM_CYCLES - 1)) begin
                        timer <= '0;
                        if (!amp_sync[1] && tail != 4'd15) begin
                            tail <= tail + 1'b1;
                        end else if (held != 6'(HOLD_CYCLES - 1) && table_ready) begin
                            timer <= timer;
                        end else if (!table_ready) begin
                            point <= '0;
                            hl    <= ladder_point(2'd0);
                            state <= FILL_LEVEL;
                        end else begin
                            state <= MEASURE;
                        end
                    end
                end

                FILL_LEVEL: begin
                    if (timer == 6'(LEVEL_CYCLES - 1)) begin
                        window_log <= 3'd3 + 3'(kvco_log);
                        window_start    <= 1'b1;
                        state           <= FILL_WINDOW;
                    end
                end

                FILL_WINDOW: begin
                    if (window_done) begin
                        point_counts[point] <= window_measured;
                        timer               <= '0;
                        if (window_failed) begin
                            cal_fail <= 1'b1;
                            state    <= FAIL;
                        end else if (point == 2'd3) begin
                            segment_pair <= '0;
                            state        <= FILL_DIVIDE;
                            divide_start <= 1'b1;
                            numerator    <= 40'(point_counts[1] - point_counts[0]);
                            denominator  <= 30'(4) << kvco_log;
                        end else begin
                            point <= point + 1'b1;
                            hl    <= ladder_point(point + 1'b1);
                            state <= FILL_LEVEL;
                        end
                    end
                end

                FILL_DIVIDE: begin
                    if (divide_ready && !divide_start) begin
                        case (segment_pair)
                            2'd0:    kvco_write_low  <= saturate(quotient, divide_overflow);
                            2'd1:    kvco_write_mid  <= saturate(quotient, divide_overflow);
                            default: kvco_write_high <= saturate(quotient, divide_overflow);
                        endcase
                        if (segment_pair == 2'd2) begin
                            kvco_we         <= 1'b1;
                            kvco_write_code <= table_code;
                            timer   <= '0;
                            hl      <= LADDER_MID;
                            if (table_code == 5'd31) begin
                                table_ready <= 1'b1;
                                state       <= HOLD;
                            end else begin
                                table_code <= table_code + 1'b1;
                                tail       <= 4'(TRIM_START);
                                state      <= TRIM;
                            end
                        end else begin
                            segment_pair <= segment_pair + 1'b1;
                            divide_start <= 1'b1;
                            numerator    <= 40'(segment_pair == 2'd0 ? point_counts[2] - point_counts[1]
                                                                      : point_counts[3] - point_counts[2]);
                            denominator  <= 30'(segment_pair == 2'd0 ? 7 : 4) << kvco_log;
                        end
                    end
                end

                MEASURE: begin
                    computed         <= 1'b0;
                    span             <= 5'd1;
                    other_exists     <= 1'b0;
                    evaluating_other <= 1'b0;
                    other_ready      <= 1'b0;
                    other_failed     <= 1'b0;
                    if (force_code) begin
                        chosen          <= forced_code;
                        window_log <= 3'(CHECK_LOG);
                        window_start    <= 1'b1;
                        state           <= CHECK;
                    end else if (search) begin
                        window_log <= 3'd0;
                        search_start    <= 1'b1;
                        state           <= SEARCH;
                    end else begin
                        acq_start <= 1'b1;
                        state     <= ACQUIRE;
                    end
                end

                ACQUIRE: begin
                    if (acq_done && !acq_start) begin
                        if (acq_fail) begin
                            cal_fail <= 1'b1;
                            state    <= FAIL;
                        end else begin
                            // acq's own check window and band choice stand, so no window repeats them
                            chosen        <= acq_code;
                            computed      <= 1'b1;
                            span          <= acq_span;
                            table_code    <= acq_code;
                            evaluate_step <= '0;
                            state         <= EVALUATE;
                        end
                    end
                end

                SEARCH: begin
                    if (search_done) begin
                        if (search_fail) begin
                            cal_fail <= 1'b1;
                            state    <= FAIL;
                        end else begin
                            chosen          <= search_code;
                            window_log <= 3'(CHECK_LOG);
                            window_start    <= 1'b1;
                            state           <= CHECK;
                        end
                    end
                end

                CHECK: begin
                    if (evaluating_other) begin
                        if (other_failed) begin
                            cal_fail <= 1'b1;
                            state    <= FAIL;
                        end else if (other_ready) begin
                            evaluate_step <= '0;
                            state         <= EVALUATE;
                        end
                    end else if (window_done) begin
                        if (window_failed) begin
                            cal_fail <= 1'b1;
                            state    <= FAIL;
                        end else begin
                            chosen_counts <= window_measured;
                            table_code    <= chosen;
                            evaluate_step <= '0;
                            state         <= EVALUATE;
                        end
                    end
                end

                EVALUATE: begin
                    case (evaluate_step)
                        2'd0: begin
                            // The neighbour on the target's side is measured where there is one, unless the
                            // target lies within a quarter of KDCO_NOM of this code. The neighbour can't lie
                            // nearer then, as long as every band step is at least half of KDCO_NOM.
                            if (!evaluating_other && !computed && !force_code && next_exists(chosen, above_mid) && !near_target) begin
                                other        <= next_code(chosen, above_mid);
                                other_exists <= 1'b1;
                                other_active <= 1'b1;
                                window_log   <= 3'(CHECK_LOG);
                                window_start <= 1'b1;
                            end
                            // the segment of the table is picked by the offset, so one divide gives the level
                            level         <= 13'sd112;
                            numerator     <= 40'(offset) <<< 4;
                            denominator   <= 30'(segment_kvco) * 30'(CHECK_SEGMENTS) * 30'(span_signed);
                            if (above_segment) begin
                                level     <= 13'sd176;
                                numerator <= 40'(offset - high_reach) <<< 4;
                            end else if (below_segment) begin
                                level     <= 13'sd64;
                                numerator <= 40'(offset + low_reach) <<< 4;
                            end
                            divide_start  <= 1'b1;
                            evaluate_step <= 2'd1;
                        end
                        2'd1: begin
                            if (divide_ready && !divide_start) begin
                                level         <= (kvco_mid <= 0 || divide_overflow) ? 13'sd4095 : level + quotient;
                                evaluate_step <= 2'd3;
                            end
                        end
                        default: begin
                            if (evaluating_other) begin
                                other_level <= level;
                                other_valid <= in_range(level);
                                state       <= CHOOSE;
                            end else begin
                                chosen_level <= level;
                                chosen_valid <= in_range(level);
                                if (other_exists) begin
                                    evaluating_other <= 1'b1;
                                    table_code       <= other;
                                    state            <= CHECK;
                                end else begin
                                    state <= CHOOSE;
                                end
                            end
                        end
                    endcase
                end

                CHOOSE: begin
                    table_code    <= chosen;
                    evaluate_step <= '0;
                    if (other_exists && other_valid && (!chosen_valid || distance(other_level) < distance(chosen_level))) begin
                        chosen        <= other;
                        chosen_level  <= other_level;
                        chosen_valid  <= 1'b1;
                        chosen_counts <= other_counts;
                        table_code    <= other;
                        state         <= PUMP;
                    end else if (chosen_valid) begin
                        state <= PUMP;
                    end else begin
                        cal_fail <= 1'b1;
                        state    <= FAIL;
                    end
                end

                // pump code PUMP_TABLE[c] (N / 25.6) Kvco_nominal(c) / Kvco(c, level), divided out while the
                // hold level moves to the predicted lock level
                PUMP: begin
                    if (evaluate_step == 2'd0) begin
                        hl            <= release_level;
                        timer         <= '0;
                        numerator     <= 40'(table_pump) * 40'(kvco_nominal) * 40'(ratio) * 40'd10;
                        denominator   <= 30'(pump_kvco) <<< 16;
                        divide_start  <= 1'b1;
                        evaluate_step <= 2'd1;
                        if (pump_kvco <= 0) begin
                            cal_fail <= 1'b1;
                            state    <= FAIL;
                        end
                    end else if (divide_ready && !divide_start) begin
                        if (force_pump)
                            icp <= forced_pump;
                        else if (divide_overflow || quotient > 13'sd63)
                            icp <= 6'd63;
                        else if (quotient < 13'sd1)
                            icp <= 6'd1;
                        else
                            icp <= quotient[5:0];
                        if (pending) begin
                            timer   <= '0;
                            active  <= setpoint_sync;
                            retries <= '0;
                            c0      <= chosen;
                            state   <= HOLD;
                        end else begin
                            state <= RELEASE_LEVEL;
                        end
                    end
                end

                RELEASE_LEVEL: begin
                    if (timer >= 6'(LEVEL_CYCLES - 1)) begin
                        hold    <= 1'b0;
                        div_rst <= 1'b0;
                        armed   <= 1'b1;
                        state   <= TRACK;
                    end
                end

                TRACK: begin
                    if (lock) begin
                        ever_locked <= 1'b1;
                        locked_code <= chosen;
                        retries     <= '0;
                    end

                    if (!enable) begin
                        state <= IDLE;
                    end else if (pending || control_written) begin
                        active  <= setpoint_sync;
                        retries <= '0;
                        c0      <= lock ? chosen : (ever_locked ? locked_code : chosen);
                        timer   <= '0;
                        state   <= HOLD;
                    end else if (rail) begin
                        timer <= '0;
                        c0    <= chosen;
                        if (retries == 2'(RETRIES)) begin
                            cal_fail <= 1'b1;
                            state    <= FAIL;
                        end else begin
                            retries <= retries + 1'b1;
                            state   <= HOLD;
                        end
                    end
                end

                // hold stays on, with the ladder at mid-supply, until the set-point or CTRL changes
                FAIL: begin
                    hold    <= 1'b1;
                    div_rst <= 1'b1;
                    armed   <= 1'b0;
                    hl      <= LADDER_MID;
                    if (!enable) begin
                        state <= IDLE;
                    end else if (pending || control_written) begin
                        active   <= setpoint_sync;
                        retries  <= '0;
                        cal_fail <= 1'b0;
                        timer    <= '0;
                        state    <= HOLD;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    function automatic logic signed [11:0] saturate(input logic signed [12:0] value, input logic overflow);
        if (overflow || value > 13'sd2047)
            return value < 0 ? -12'sd2047 : 12'sd2047;
        if (value < -13'sd2047)
            return -12'sd2047;
        return 12'(value);
    endfunction

    function automatic bit next_exists(input logic [4:0] from, input bit higher_frequency);
        bit upward;
        upward = higher_frequency == CODE_RAISES_FREQUENCY;
        return upward ? from != 5'd31 : from != 5'd0;
    endfunction

    function automatic logic [4:0] next_code(input logic [4:0] from, input bit higher_frequency);
        bit upward;
        upward = higher_frequency == CODE_RAISES_FREQUENCY;
        return upward ? from + 1'b1 : from - 1'b1;
    endfunction

    // the pfd leaves reset a reference cycle and a half after the divider restarts, after the divider's
    // first edge (about 32 oscillator cycles, 1.25 reference cycles) and ahead of its second
    logic restart_wait;

    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            restart_wait <= 1'b1;
            pfd_rst      <= 1'b1;
        end else begin
            restart_wait <= hold || div_rst;
            pfd_rst      <= hold || div_rst || restart_wait;
        end

endmodule
