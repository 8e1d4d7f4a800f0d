module acq #(
    parameter int TAPS                  = 64,
    parameter bit CODE_RAISES_FREQUENCY = 1'b0,
    parameter int SETTLE_CYCLES         = 4,
    parameter int DISCARD_LIMIT         = 6,
    parameter int CHECK_CYCLES          = 16,
    parameter int QUARTER_SIXTEENTHS    = 37,
    parameter int HALF_SIXTEENTHS       = 74,
    parameter int KW                    = 10,
    parameter int KVCO_NOMINAL          = 123
) (
    input  logic            ref_clk,
    input  logic            rst_n,
    input  logic            start,
    input  logic [4:0]      n_int,
    input  logic [23:0]     n_frac,
    input  logic [4:0]      c0,
    input  logic [7:0]      cnt_q,
    input  logic [TAPS-1:0] tdc_t,
    input  logic [5:0]      guard,
    output logic [4:0]      code,
    output logic            smp,
    output logic [1:0]      late,
    output logic            cnt_en,
    output logic            busy,
    output logic            done,
    output logic            cal_fail,

    // the kept code's frequency below the target, times the code span of the step it was predicted by
    output logic signed [26:0] kept_offset,
    output logic [4:0]      kept_span,

    // end sample of the last window
    output logic [7:0]      last_count,
    output logic [7:0]      last_frac,
    output logic [7:0]      last_period,
    output logic            last_keep,

    // the word now on the line, decoded, for the sequencer's windows
    output logic [7:0]      word_frac,
    output logic [7:0]      word_period,
    output logic [9:0]      word_period_quarters,
    output logic            word_keep,

    // Kvco table read, one entry a cycle. An instance without the table reads the nominal gain.
    input  logic [KW-1:0]   kvco = KW'(KVCO_NOMINAL),
    output logic [4:0]      kvco_code,
    output logic [1:0]      kvco_level,
    output logic            kvco_read
);

    // windows of eight reference cycles and a longer check window, words read two cycles after each sample edge
    localparam int WINDOW_CYCLES = 8;
    localparam int READ_DELAY    = 2;
    localparam int CODE_STEP     = 8;
    localparam int CHOICE_ROWS   = 3;

    // frequencies are dck periods per eight-cycle window in 1/256 units, 4 N at the target
    localparam int FW = 18;

    // Kvco table levels 0.35, 0.5 and 0.65 of VDD, entries in counts per quarter of VDD
    localparam logic [1:0] LEVEL_LOW  = 2'd0;
    localparam logic [1:0] LEVEL_MID  = 2'd1;
    localparam logic [1:0] LEVEL_HIGH = 2'd2;

    typedef enum logic [2:0] {IDLE, SETTLE, PILOT, WINDOW, EVALUATE, DIVIDE, CHOOSE, FINISH} state_t;
    typedef enum logic [1:0] {AT_FIRST, AT_SECOND, AT_CHECK} step_t;

    state_t state;
    step_t  step;

    logic [6:0] timer;
    logic [3:0] discards;

    // After a discard the code's frequency is the mean of the next two clean windows. Where the
    // eight-cycle advance lies within a third of a period of the half, the two run back to back as one
    // sixteen-cycle window (doubled), whose middle sample drops out of the mean.
    logic                 averaging, half_done, doubled;
    logic signed [FW-1:0] first_half;

    logic signed [FW-1:0] target;
    logic [4:0]           first_code, second_code;
    logic signed [FW-1:0] first_count, second_count;

    logic       checking, long_window;
    logic [6:0] window_cycles, evaluate_at;
    logic [1:0] span;

    assign checking      = step == AT_CHECK;
    assign long_window   = checking || doubled;
    assign window_cycles = checking ? 7'(CHECK_CYCLES) : doubled ? 7'(2 * WINDOW_CYCLES) : 7'(WINDOW_CYCLES);
    assign evaluate_at   = window_cycles + 7'(READ_DELAY + 3 + CHOICE_ROWS);
    assign span          = checking ? 2'(CHECK_CYCLES / WINDOW_CYCLES) : doubled ? 2'd2 : 2'd1;

    // decoder of the captured word
    logic [7:0] frac, period;
    logic       keep;

    logic [9:0] period_quarters;

    tdc_decode #(.TAPS(TAPS)) decode (.word(tdc_t), .guard, .frac, .period, .period_quarters, .keep);

    assign word_frac   = frac;
    assign word_period = period;
    assign word_period_quarters = period_quarters;
    assign word_keep   = keep;

    logic [7:0] start_q, start_frac, end_q, end_frac, end_period;
    logic [9:0] end_quarters;
    logic       start_keep, end_keep;

    assign last_count  = end_q;
    assign last_frac   = end_frac;
    assign last_period = end_period;
    assign last_keep   = end_keep;

    logic signed [FW-1:0] measured;
    logic [7:0]           whole_periods;

    logic signed [FW:0]   pair_sum;
    logic signed [FW-1:0] window_total, window_count;
    logic                 clean, repeat_window;

    assign whole_periods = end_q - start_q;
    assign measured      = $signed({2'b00, whole_periods, 8'h00})
                         + $signed(FW'(start_frac)) - $signed(FW'(end_frac));
    assign pair_sum      = $signed({first_half[FW-1], first_half}) + $signed({measured[FW-1], measured});
    assign window_total  = half_done ? FW'(pair_sum >>> 1) : measured;
    assign window_count  = long_window ? FW'((window_total + 1) >>> 1) : window_total;
    assign clean         = start_keep && end_keep;

    // A word near the wrap still gives the phase, only its count is in doubt. frac is zero only for a
    // word that shows no phase (fewer than two edges, or a rising edge a whole period back).
    logic start_read, end_read;

    assign start_read = start_frac != '0;
    assign end_read   = end_frac != '0;
    assign repeat_window = !clean || (averaging && !half_done && !doubled);

    // Repeat choice. Phases are taps since the last rising edge, in sixteenths of a tap, so that the
    // sample delays enter as the fixed times they are. At ff a quarter-period step would be a tap off.
    // The period comes from the end word in quarters of a tap, and the late end of the clear arc lies on its
    // whole taps, because the decoder keeps a rising edge up to the floor of D/k less the guard.
    // The repeat's phase is predicted from the last word of the window that gives a phase, kept or
    // not, and the phase that an eight-cycle wait adds. That advance comes first from the window's
    // whole measured period count, good to about a tap, and is refined at each later window at the
    // code from the phase moved since the first such word there, so its error shrinks with the
    // windows between them. Each candidate gap and position is scored by the clearance of both its
    // ends from the guard, less half a tap (a quarter once refined) for each window predicted ahead,
    // and the best is taken, the shorter gap on a tie. A repeat of the same length after a discarded
    // repeat moves to another position, because the same gap and position can land on the wrap again
    // however the prediction errs. Near a half-integer advance the eight-cycle arc that clears both
    // ends is narrower than a tap or two at ss, so the repeat runs sixteen cycles, whose advance is
    // then near a whole period. The advance is held a cycle first, then one gap is scored a cycle,
    // its three positions side by side, and the repeat's wait is shortened by the cycles this takes.
    localparam int PW = 14;

    logic [PW-1:0]        period_sixteenths;
    logic [PW-1:0]        wait_advance, reference_phase;
    logic [2:0]           reference_windows;
    logic [2:0]           best_windows, first_windows;
    logic [1:0]           best_late;
    logic signed [PW+1:0] best_score;
    logic [5:0]           gap;

    // best of the rows scored so far
    logic [1:0]           choice_row;
    logic [2:0]           kept_windows;
    logic [1:0]           kept_late;
    logic signed [PW+1:0] kept_score;

    // the row of candidates scored this cycle
    logic [PW+3:0]        score_base, score_span;
    logic [PW-1:0]        score_full;
    logic signed [PW+1:0] start_penalty, end_penalty, row_score;
    logic                 skip_first, row_taken;
    logic [1:0]           row_late;

    function automatic logic [PW-1:0] sample_delay(input logic [1:0] position);
        return (position == 2'd1) ? PW'(QUARTER_SIXTEENTHS) : (position == 2'd2) ? PW'(HALF_SIXTEENTHS) : '0;
    endfunction

    function automatic logic [PW-1:0] phase_of(input logic [7:0] frac_value, input logic [PW-1:0] full);
        return PW'((32'(full) * (32'd256 - 32'(frac_value))) >> 8);
    endfunction

    // x modulo the period for 0 <= x < 16 periods, eight, four, two and one period off in turn
    function automatic logic [PW+3:0] wrapped(input logic [PW+3:0] x, input logic [PW-1:0] full);
        logic [PW+3:0] value;
        value = x;
        for (int k = 3; k >= 0; k--)
            if (value >= (PW + 4)'(full) << k)
                value = value - ((PW + 4)'(full) << k);
        return value;
    endfunction

    function automatic logic signed [PW+1:0] clearance(input logic [PW+3:0] phase, input logic [PW-1:0] full,
                                                       input logic [5:0] guard_taps);
        logic signed [PW+1:0] early, late_side;
        early     = $signed((PW + 2)'(phase)) - $signed((PW + 2)'(16 * int'(guard_taps) + 8));
        late_side = $signed((PW + 2)'(full & ~PW'(15))) - $signed((PW + 2)'(16 * int'(guard_taps) + 8)) - $signed((PW + 2)'(phase));
        return (early < late_side) ? early : late_side;
    endfunction

    assign period_sixteenths = PW'({end_quarters, 2'b00});
    assign wait_advance      = PW'((32'(period_sixteenths) * 32'(long_window ? measured[8:1] : measured[7:0])) >> 8);
    assign reference_phase   = phase_of(end_read ? end_frac : start_frac, period_sixteenths);
    assign reference_windows = end_read ? 3'(span) : 3'd0;
    assign first_windows     = long_window ? 3'd3 : 3'd2;

    // advance refined across the windows at one code, times in eight-cycle steps from its first window
    localparam int AW = 20;

    logic [5:0]    window_time, anchor_time, sample_time, first_time;
    logic [PW-1:0] anchor_phase, known_advance, sample_phase;
    logic          anchor_valid, sample_valid, refined;
    logic [7:0]    anchor_source;
    logic [PW-1:0] refined_advance, advance;

    // advance and its refinement held for the repeat's rows, and the repeat's length
    logic          advance_held, held_refined, held_double;
    logic [PW-1:0] held_advance;
    logic [PW+1:0] thrice;
    logic [1:0]    repeat_span;

    assign thrice      = 3 * (PW + 2)'(advance);
    assign repeat_span = checking ? span : held_double ? 2'd2 : 2'd1;

    function automatic logic [PW-1:0] undelayed(input logic [PW-1:0] phase, input logic [1:0] position,
                                                input logic [PW-1:0] full);
        return PW'(wrapped((PW + 4)'(phase) + (PW + 4)'(full) - (PW + 4)'(sample_delay(position)), full));
    endfunction

    // long division on the divisor's own width
    function automatic logic [AW-1:0] divided(input logic [AW-1:0] dividend, input logic [7:0] divisor);
        logic [8:0]    rest;
        logic [AW-1:0] result;
        rest = '0;
        for (int i = AW - 1; i >= 0; i--) begin
            rest = (rest << 1) | 9'(dividend[i]);
            result[i] = rest >= {1'b0, divisor};
            if (result[i])
                rest = rest - {1'b0, divisor};
        end
        return result;
    endfunction

    assign sample_valid  = start_read || end_read;

    // the latest word with a phase refines the advance once the code has an anchor, and the first one sets it
    assign anchor_source = anchor_valid ? (end_read ? end_frac : start_frac) : (start_read ? start_frac : end_frac);
    assign sample_phase  = undelayed(phase_of(anchor_source, period_sixteenths), late, period_sixteenths);
    assign sample_time   = end_read ? window_time + 6'(span) : window_time;
    assign first_time    = start_read ? window_time : window_time + 6'(span);

    // Until the advance has been refined once, the whole turns are found from the mean of two windows'
    // counts, because one window's count can be a tap off and the first refinement spans up to five
    // windows. The mean can lie up to a quarter period above one period, which the refined advance's
    // own wrap takes off.
    logic                 known_refined;
    logic signed [PW+1:0] count_step;
    logic [PW:0]          estimate;

    always_comb begin
        count_step = $signed((PW + 2)'(wait_advance)) - $signed((PW + 2)'(known_advance));
        if (count_step > $signed((PW + 2)'(period_sixteenths >> 1)))
            count_step = count_step - $signed((PW + 2)'(period_sixteenths));
        else if (count_step < -$signed((PW + 2)'(period_sixteenths >> 1)))
            count_step = count_step + $signed((PW + 2)'(period_sixteenths));
        count_step = $signed((PW + 2)'(known_advance) + (PW + 2)'(period_sixteenths)) + (count_step >>> 1);
        if (count_step >= $signed((PW + 2)'(period_sixteenths)))
            count_step = count_step - $signed((PW + 2)'(period_sixteenths));
        estimate   = known_refined ? (PW + 1)'(known_advance) : (PW + 1)'(count_step);
    end

    always_comb begin
        logic [5:0]    elapsed;
        logic [AW-1:0] moved, expected, ahead, unwrapped;
        elapsed   = sample_time - anchor_time;
        moved     = AW'(wrapped((PW + 4)'(sample_phase) + (PW + 4)'(period_sixteenths) - (PW + 4)'(anchor_phase),
                                period_sixteenths));
        expected  = AW'(elapsed) * AW'(estimate);

        // The moved phase plus the whole turns nearest the expected phase, from the remainder alone. Fewer
        // than 48 turns fit in the elapsed windows, so six periods off in turn leave the remainder.
        ahead     = expected + AW'(period_sixteenths >> 1) - moved;
        for (int k = 5; k >= 0; k--)
            if (ahead >= AW'(period_sixteenths) << k)
                ahead = ahead - (AW'(period_sixteenths) << k);
        unwrapped = (expected + AW'(period_sixteenths >> 1) >= moved && period_sixteenths != '0)
                  ? expected + AW'(period_sixteenths >> 1) - ahead : moved;
        refined   = anchor_valid && sample_valid && elapsed != '0 && elapsed < 6'd48;
        refined_advance = refined ? PW'(wrapped((PW + 4)'(divided(unwrapped, 8'(elapsed))), period_sixteenths))
                                  : wait_advance;
    end

    assign advance = refined ? refined_advance : wait_advance;

    assign best_score   = row_score;
    assign best_late    = row_late;
    assign best_windows = row_taken ? first_windows + 3'(choice_row) : (choice_row == '0) ? first_windows : kept_windows;

    // Check window placement. The check code's phase is read from one pilot sample, and the start
    // edge (one of three cycles) and the sample delay are chosen from the frequency predicted by the
    // code step, so that both ends of the window are expected clear of the wrap. A start lies
    // PILOT_CYCLES to PILOT_CYCLES + 2 cycles after the pilot, and each cycle ahead costs a sixteenth of
    // a tap of clearance, for the error of the predicted frequency. The starts are scored one a cycle,
    // each with its three delays side by side, in the cycles before the first of them.
    localparam int PILOT_CYCLES = READ_DELAY + 3 + CHOICE_ROWS - 1;

    logic                 piloting, rechecked;
    logic signed [FW-1:0] predicted;
    logic [PW-1:0]        pilot_phase, pilot_full;
    logic [PW-1:0]        pilot_period;
    logic [1:0]           placed_late;
    logic [1:0]           placed_gap, kept_gap;
    logic signed [PW+1:0] placed_score;

    assign pilot_period = (period != '0) ? PW'({period_quarters, 2'b00}) : period_sixteenths;

    // phase that n reference cycles at the predicted frequency add
    function automatic logic [PW+3:0] ahead_phase(input int cycles, input logic signed [FW-1:0] count,
                                                  input logic [PW-1:0] full);
        logic [10:0] turn;
        turn = 11'(cycles * int'(count));
        return (PW + 4)'((32'(full) * 32'(turn)) >> 11);
    endfunction

    assign placed_score = row_score;
    assign placed_late  = row_late;
    assign placed_gap   = row_taken ? choice_row : (choice_row == '0) ? 2'd0 : kept_gap;

    // One row of candidates, the repeat's gap or the pilot's start, with its three delays side by
    // side. The two never run at once, so they share the scoring.
    always_comb begin
        logic [PW+3:0]        phase_start, phase_end;
        logic signed [PW+1:0] score_start, score_end, score;
        logic [2:0]           ahead;
        logic [1:0]           position;
        int                   penalty;
        penalty = held_refined ? 4 : 8;
        ahead   = first_windows + 3'(choice_row) - reference_windows;
        if (piloting) begin
            score_base    = (PW + 4)'(pilot_phase) + ahead_phase(PILOT_CYCLES + int'(choice_row), predicted, pilot_full);
            score_span    = ahead_phase(CHECK_CYCLES, predicted, pilot_full);
            score_full    = pilot_full;
            start_penalty = (PW + 2)'(PILOT_CYCLES + int'(choice_row));
            end_penalty   = (PW + 2)'(PILOT_CYCLES + int'(choice_row) + CHECK_CYCLES);
            skip_first    = 1'b0;
        end else begin
            score_base    = (PW + 4)'(reference_phase) + (PW + 4)'(ahead) * (PW + 4)'(held_advance)
                          + (PW + 4)'(period_sixteenths) - (PW + 4)'(sample_delay(late));
            score_span    = (PW + 4)'(repeat_span) * (PW + 4)'(held_advance);
            score_full    = period_sixteenths;
            start_penalty = (PW + 2)'(penalty * int'(ahead));
            end_penalty   = (PW + 2)'(penalty * (int'(ahead) + int'(repeat_span)));
            skip_first    = !clean && averaging && held_double == doubled;
        end

        row_score = (choice_row == '0) ? -(PW + 2)'(1 << PW) : kept_score;
        row_late  = (choice_row == '0) ? late : kept_late;
        row_taken = 1'b0;
        for (int offset = 0; offset < 3; offset++) begin
            position    = 2'((int'(late) + offset) % 3);
            phase_start = wrapped(score_base + (PW + 4)'(sample_delay(position)), score_full);
            phase_end   = wrapped(phase_start + score_span, score_full);
            score_start = clearance(phase_start, score_full, guard) - start_penalty - (PW + 2)'(offset != 0 ? 4 : 0);
            score_end   = clearance(phase_end, score_full, guard) - end_penalty - (PW + 2)'(offset != 0 ? 4 : 0);
            score       = (score_start < score_end) ? score_start : score_end;
            if (score > row_score && !(offset == 0 && skip_first)) begin
                row_score = score;
                row_late  = position;
                row_taken = 1'b1;
            end
        end
    end

    // second code, eight codes toward the target, reflected at the ends
    logic       below_target, step_up;
    logic [5:0] raised, lowered;
    logic [4:0] second_choice;

    assign below_target  = window_count < target;
    assign step_up       = below_target == CODE_RAISES_FREQUENCY;
    assign raised        = {1'b0, code} + 6'(CODE_STEP);
    assign lowered       = {1'b0, code} - 6'(CODE_STEP);
    assign second_choice = step_up ? (raised > 6'd31 ? lowered[4:0] : raised[4:0])
                                   : (code < 5'(CODE_STEP) ? raised[4:0] : lowered[4:0]);

    // Reference point for the code step: the nearer of the two earlier codes other than this one, or the
    // farther where the nearer lies within MIN_SPAN codes. A window reads to about a tap, a quarter of a
    // one-code step, and the bank's curvature favours the nearer code.
    localparam int MIN_SPAN = 4;

    logic signed [6:0]    to_first, to_second, to_reference;
    logic [6:0]           first_span, second_span;
    logic signed [FW-1:0] reference_count;
    logic                 from_first, first_nearer;

    assign to_first        = $signed({2'b00, code}) - $signed({2'b00, first_code});
    assign to_second       = $signed({2'b00, code}) - $signed({2'b00, second_code});
    assign first_span      = to_first < 0 ? 7'(-to_first) : 7'(to_first);
    assign second_span     = to_second < 0 ? 7'(-to_second) : 7'(to_second);
    assign first_nearer    = first_span < second_span;
    assign from_first      = (step == AT_SECOND) || (to_second == 0)
                          || (to_first != 0 && (first_nearer ? first_span >= 7'(MIN_SPAN) : second_span < 7'(MIN_SPAN)));
    assign to_reference    = from_first ? to_first : to_second;
    assign reference_count = from_first ? first_count : second_count;

    // code = code + round((target - f) (code - reference) / (f - f_reference)); a step of 64 codes or
    // more overflows the divider and is out of range like any step past the ends
    localparam int QW = 6;

    logic                 divide_start, divide_ready;
    logic signed [24:0]   numerator;
    logic signed [FW-1:0] denominator, step_count;
    logic signed [6:0]    reference_codes;
    logic signed [QW:0]   quotient;
    logic                 divide_overflow;
    logic signed [27:0]   next_code;

    assign step_count = window_count - reference_count;

    logic_divide #(.NW(25), .DW(FW), .QW(QW)) divide (
        .clk(ref_clk), .rst_n, .start(divide_start), .numerator, .denominator,
        .ready(divide_ready), .overflow(divide_overflow), .quotient
    );

    assign next_code = $signed({23'd0, code}) + 28'(quotient);

    // Band choice after the check window. With the code step s measured there, a code k lies
    // d(k) = D(k) / (c - ref) from the target, where D(k) = (k - c) (f - f_ref) - (target - f) (c - ref).
    // The nearest code c* and its neighbour across the target are compared without a division, and
    // the one with the smaller |d| / Kvco keeps its lock level nearer the hold level. Each Kvco is
    // the mean of the table's mid entry and the entry on its lock level's side.
    localparam int DW = 27;

    logic signed [DW-1:0] center_distance, next_distance;
    logic [4:0]           center_code, next_code_kept;
    logic                 next_exists;
    logic [1:0]           read_index;
    logic [KW:0]          center_gain, next_gain;
    logic [KW-1:0]        gain_mid;

    function automatic logic [DW-1:0] size_of(input logic signed [DW-1:0] value);
        return value[DW-1] ? DW'(-value) : DW'(value);
    endfunction

    // lock level above the hold level when the code's frequency lies below the target
    function automatic logic [1:0] side_level(input logic signed [DW-1:0] distance, input logic negative_reference);
        return ((distance < 0) != negative_reference) ? LEVEL_HIGH : LEVEL_LOW;
    endfunction

    logic                 reference_negative;
    logic signed [DW-1:0] quotient_distance;
    logic                 toward_up;
    logic [5:0]           neighbour;
    logic [DW+KW:0]       weight, center_weight, next_weight, kept_reach;
    logic                 choosing, take_next;
    logic [DW-1:0]        kept_distance;

    // one product serves the code step's numerator and, after the divide, the distance
    logic signed [6:0]    factor_codes;
    logic signed [FW:0]   factor_count;
    logic signed [DW-1:0] product;

    assign factor_codes      = (state == DIVIDE) ? quotient : to_reference;
    assign factor_count      = (state == DIVIDE) ? (FW + 1)'(denominator) : (FW + 1)'(target) - (FW + 1)'(window_count);
    assign product           = DW'(factor_codes) * DW'(factor_count);
    assign quotient_distance = product - $signed(DW'(numerator));
    assign toward_up         = (quotient_distance < 0) == (denominator > 0);
    assign neighbour         = toward_up ? {1'b0, next_code[4:0]} + 6'd1 : {1'b0, next_code[4:0]} - 6'd1;

    // one product a cycle, the centre's weight while the table is read and the neighbour's at the choice
    assign choosing    = state == CHOOSE;
    assign weight      = (DW + KW + 1)'(size_of(choosing ? next_distance : center_distance))
                       * (DW + KW + 1)'(choosing ? center_gain : next_gain);
    assign next_weight = weight;

    // reach of the kept code alone
    assign take_next     = next_exists && center_weight < next_weight;
    assign kept_distance = size_of(take_next ? next_distance : center_distance);
    assign kept_reach    = (DW + KW + 1)'(reference_codes < 0 ? -reference_codes : reference_codes)
                         * (DW + KW + 1)'(take_next ? next_gain : center_gain);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state              <= IDLE;
            step               <= AT_FIRST;
            timer              <= '0;
            discards           <= '0;
            averaging          <= 1'b0;
            half_done          <= 1'b0;
            first_half         <= '0;
            target             <= '0;
            first_code         <= '0;
            second_code        <= '0;
            first_count        <= '0;
            second_count       <= '0;
            start_q            <= '0;
            start_frac         <= '0;
            start_keep         <= 1'b0;
            end_q              <= '0;
            end_frac           <= '0;
            end_keep           <= 1'b0;
            end_period         <= '0;
            end_quarters       <= '0;
            gap                <= '0;
            choice_row         <= '0;
            kept_windows       <= '0;
            kept_late          <= '0;
            kept_score         <= '0;
            kept_gap           <= '0;
            advance_held       <= 1'b0;
            held_refined       <= 1'b0;
            held_double        <= 1'b0;
            doubled            <= 1'b0;
            held_advance       <= '0;
            piloting            <= 1'b0;
            predicted          <= '0;
            rechecked          <= 1'b0;
            pilot_phase         <= '0;
            pilot_full          <= '0;
            kept_offset        <= '0;
            kept_span          <= '0;
            window_time        <= '0;
            anchor_time        <= '0;
            anchor_phase       <= '0;
            anchor_valid       <= 1'b0;
            known_advance      <= '0;
            known_refined      <= 1'b0;
            numerator          <= '0;
            denominator        <= '0;
            reference_codes    <= '0;
            reference_negative <= 1'b0;
            divide_start       <= 1'b0;
            center_distance    <= '0;
            next_distance      <= '0;
            center_code        <= '0;
            next_code_kept     <= '0;
            next_exists        <= 1'b0;
            read_index         <= '0;
            center_gain        <= '0;
            next_gain          <= '0;
            gain_mid           <= '0;
            center_weight      <= '0;
            kvco_code          <= '0;
            kvco_level         <= LEVEL_MID;
            kvco_read          <= 1'b0;
            code               <= '0;
            smp                <= 1'b0;
            late               <= 2'd0;
            cnt_en             <= 1'b0;
            busy               <= 1'b0;
            done               <= 1'b0;
            cal_fail           <= 1'b0;
        end else begin
            divide_start <= 1'b0;
            smp          <= 1'b0;
            kvco_read    <= 1'b0;

            case (state)
                IDLE: begin
                    if (start) begin
                        target    <= $signed({3'b000, n_int, 10'd0}) + $signed(FW'(n_frac[23:14]));
                        code      <= c0;
                        step      <= AT_FIRST;
                        discards  <= '0;
                        averaging <= 1'b0;
                        half_done <= 1'b0;
                        doubled   <= 1'b0;
                        timer     <= '0;
                        late      <= 2'd0;
                        gap       <= 6'(SETTLE_CYCLES - 1);
                        window_time  <= '0;
                        anchor_valid <= 1'b0;
                        piloting   <= 1'b0;
                        rechecked <= 1'b0;
                        cnt_en    <= 1'b1;
                        busy      <= 1'b1;
                        done      <= 1'b0;
                        cal_fail  <= 1'b0;
                        state     <= SETTLE;
                    end
                end

                SETTLE: begin
                    timer <= timer + 1'b1;
                    if (timer == 7'(gap)) begin
                        timer <= '0;
                        smp   <= 1'b1;
                        if (piloting)
                            state <= PILOT;
                        else
                            state <= WINDOW;
                    end
                end

                // the pilot sample's word gives the phase, then the window's start and delay are placed
                PILOT: begin
                    timer <= timer + 1'b1;
                    if (timer == 7'(READ_DELAY)) begin
                        pilot_full  <= pilot_period;
                        pilot_phase <= undelayed(phase_of(frac, pilot_period), late, pilot_period);
                    end
                    if (timer > 7'(READ_DELAY)) begin
                        kept_score <= placed_score;
                        kept_late  <= placed_late;
                        kept_gap   <= placed_gap;
                        choice_row <= choice_row + 1'b1;
                    end
                    if (timer == 7'(READ_DELAY + CHOICE_ROWS)) begin
                        choice_row <= '0;
                        piloting   <= 1'b0;
                        late       <= placed_late;
                        gap        <= 6'(placed_gap);
                        timer      <= '0;
                        state      <= SETTLE;
                    end
                end

                WINDOW: begin
                    timer <= timer + 1'b1;
                    if (timer == window_cycles - 7'd1)
                        smp <= 1'b1;
                    if (timer == 7'(READ_DELAY)) begin
                        start_q    <= cnt_q;
                        start_frac <= frac;
                        start_keep <= keep;
                    end
                    if (timer == window_cycles + 7'(READ_DELAY)) begin
                        end_q      <= cnt_q;
                        end_frac   <= frac;
                        end_keep   <= keep;
                        end_period <= period;
                        end_quarters <= period_quarters;
                        state      <= EVALUATE;
                    end
                end

                // A window with either end near the wrap is discarded, and the code is measured again
                // as the mean of two clean windows. Each repeat is placed by the choice above.
                EVALUATE: if (repeat_window && !advance_held) begin
                    advance_held <= 1'b1;
                    held_advance <= advance;
                    held_refined <= refined;
                    held_double  <= doubled || (!checking && !clean && !half_done
                                                && thrice > (PW + 2)'(period_sixteenths)
                                                && thrice < (PW + 2)'(period_sixteenths) << 1);
                end else begin
                    kept_score   <= best_score;
                    kept_windows <= best_windows;
                    kept_late    <= best_late;
                    choice_row   <= '0;
                    if (repeat_window && choice_row != 2'(CHOICE_ROWS - 1)) begin
                        choice_row <= choice_row + 1'b1;
                    end else begin
                        advance_held <= 1'b0;
                        timer <= '0;
                        gap   <= 6'(SETTLE_CYCLES - 1);
                        window_time  <= '0;
                        anchor_valid <= 1'b0;
                        doubled <= repeat_window && held_double;
                        if (repeat_window) begin
                            gap          <= 6'(7'(WINDOW_CYCLES) * 7'(best_windows) - evaluate_at);
                            late         <= best_late;
                            window_time  <= window_time + 6'(best_windows);
                            anchor_valid <= anchor_valid || sample_valid;
                            if (!anchor_valid && sample_valid) begin
                                anchor_phase  <= sample_phase;
                                anchor_time   <= first_time;
                                known_advance <= wait_advance;
                                known_refined <= 1'b0;
                            end else if (refined) begin
                                known_advance <= refined_advance;
                                known_refined <= 1'b1;
                            end
                        end

                        if (!clean) begin
                            averaging <= 1'b1;
                            discards  <= discards + 1'b1;
                            if (discards == 4'(DISCARD_LIMIT - 1)) begin
                                cal_fail <= 1'b1;
                                state    <= FINISH;
                            end else begin
                                state <= SETTLE;
                            end
                        end else if (repeat_window) begin
                            discards   <= '0;
                            first_half <= measured;
                            half_done  <= 1'b1;
                            state      <= SETTLE;
                        end else begin
                            discards  <= '0;
                            averaging <= 1'b0;
                            half_done <= 1'b0;
                            case (step)
                                AT_FIRST: begin
                                    first_code  <= code;
                                    first_count <= window_count;
                                    code        <= second_choice;
                                    step        <= AT_SECOND;
                                    state       <= SETTLE;
                                end
                                default: begin
                                    // a check becomes the reference of a second check
                                    second_code  <= code;
                                    second_count <= window_count;
                                    if (step_count == '0) begin
                                        cal_fail <= 1'b1;
                                        state    <= FINISH;
                                    end else begin
                                        numerator          <= 25'(product);
                                        denominator        <= step_count;
                                        reference_codes    <= to_reference;
                                        reference_negative <= to_reference < 0;
                                        divide_start       <= 1'b1;
                                        state              <= DIVIDE;
                                    end
                                end
                            endcase
                        end
                    end
                end

                // every computed code gets a check window, and the check ends in the band choice
                DIVIDE: begin
                    if (divide_ready && !divide_start) begin
                        if (divide_overflow || next_code < 0 || next_code > 31) begin
                            cal_fail <= 1'b1;
                            state    <= FINISH;
                        end else if (step == AT_SECOND) begin
                            code      <= next_code[4:0];
                            step      <= AT_CHECK;
                            piloting   <= 1'b1;
                            predicted <= target + FW'((reference_negative ? -quotient_distance : quotient_distance)
                                                      >>> $clog2(CODE_STEP));
                            state     <= SETTLE;
                        end else if (!rechecked && (quotient > 7'sd1 || quotient < -7'sd1)) begin
                            // A code two or more from the check would rest on the bank's straight line,
                            // so it gets a check window of its own, stepped from this one.
                            code      <= next_code[4:0];
                            rechecked <= 1'b1;
                            state     <= SETTLE;
                        end else begin
                            code            <= next_code[4:0];
                            center_code     <= next_code[4:0];
                            center_distance <= quotient_distance;
                            next_code_kept  <= neighbour[4:0];
                            next_distance   <= quotient_distance + (toward_up ? DW'(denominator) : -DW'(denominator));
                            next_exists     <= quotient_distance != 0 && neighbour <= 6'd31;
                            kvco_code       <= next_code[4:0];
                            kvco_level      <= LEVEL_MID;
                            kvco_read       <= 1'b1;
                            read_index      <= '0;
                            state           <= CHOOSE;
                        end
                    end
                end

                // table reads of the centre's mid and side entries, then the neighbour's, each a cycle later
                CHOOSE: begin
                    read_index <= read_index + 1'b1;
                    case (read_index)
                        2'd0: begin
                            gain_mid   <= kvco;
                            kvco_level <= side_level(center_distance, reference_negative);
                            kvco_read  <= 1'b1;
                        end
                        2'd1: begin
                            center_gain <= (KW + 1)'(gain_mid) + (KW + 1)'(kvco);
                            if (next_exists) begin
                                kvco_code  <= next_code_kept;
                                kvco_level <= LEVEL_MID;
                                kvco_read  <= 1'b1;
                            end
                        end
                        2'd2: begin
                            gain_mid <= kvco;
                            if (next_exists) begin
                                kvco_level <= side_level(next_distance, reference_negative);
                                kvco_read  <= 1'b1;
                            end
                        end
                        default: begin
                            if (next_exists)
                                next_gain <= (KW + 1)'(gain_mid) + (KW + 1)'(kvco);
                            center_weight <= weight;
                            state         <= FINISH;
                        end
                    endcase
                end

                FINISH: begin
                    if (busy && !cal_fail && step == AT_CHECK) begin
                        // keep the code whose lock level lies nearer the hold level, within a quarter of VDD of it
                        kept_span   <= 5'(reference_negative ? -reference_codes : reference_codes);
                        kept_offset <= reference_negative ? center_distance : -center_distance;
                        if (take_next) begin
                            code        <= next_code_kept;
                            kept_offset <= reference_negative ? next_distance : -next_distance;
                        end
                        if ((DW + KW + 1)'(kept_distance) * 2 > kept_reach)
                            cal_fail <= 1'b1;
                    end
                    cnt_en <= 1'b0;
                    busy   <= 1'b0;
                    done   <= 1'b1;
                    state  <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
