// Signed division rounded to the nearest integer (halves away from zero), one
// quotient bit a cycle, so the long divide stays off the reference-clock path.
module acq_divide #(
    parameter int NW = 25,
    parameter int DW = 18
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 start,
    input  logic signed [NW-1:0] numerator,
    input  logic signed [DW-1:0] denominator,
    output logic                 ready,
    output logic signed [NW+1:0] quotient
);

    localparam int QW = NW + 1;
    localparam int RW = DW + 1;

    logic [QW-1:0] shifter;
    logic [RW-1:0] divisor, remainder;
    logic [RW:0]   trial;
    logic          negative;
    logic [$clog2(QW + 1)-1:0] count;

    logic [NW-1:0] numerator_size;
    logic [DW-1:0] denominator_size;

    assign numerator_size   = numerator[NW-1] ? NW'(-numerator) : NW'(numerator);
    assign denominator_size = denominator[DW-1] ? DW'(-denominator) : DW'(denominator);
    assign trial            = {remainder, shifter[QW-1]};

    // |n| / |d| rounded is (2|n| + |d|) / 2|d|, truncated
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            shifter   <= '0;
            divisor   <= '0;
            remainder <= '0;
            negative  <= 1'b0;
            count     <= '0;
            ready     <= 1'b0;
        end else if (start) begin
            shifter   <= {numerator_size, 1'b0} + QW'(denominator_size);
            divisor   <= {denominator_size, 1'b0};
            remainder <= '0;
            negative  <= numerator[NW-1] ^ denominator[DW-1];
            count     <= '0;
            ready     <= 1'b0;
        end else if (!ready) begin
            if (trial >= {1'b0, divisor}) begin
                remainder <= RW'(trial - {1'b0, divisor});
                shifter   <= {shifter[QW-2:0], 1'b1};
            end else begin
                remainder <= RW'(trial);
                shifter   <= {shifter[QW-2:0], 1'b0};
            end
            count <= count + 1'b1;
            ready <= (count == QW - 1);
        end
    end

    assign quotient = negative ? -$signed({1'b0, shifter}) : $signed({1'b0, shifter});

endmodule


module acq #(
    parameter int TAPS                  = 64,
    parameter bit CODE_RAISES_FREQUENCY = 1'b0,
    parameter int SETTLE_CYCLES         = 4,
    parameter int DISCARD_LIMIT         = 6,
    parameter int LATE_STEP             = 64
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
    output logic            cal_fail
);

    // window of eight reference cycles, words read two cycles after each sample edge
    localparam int WINDOW_CYCLES = 8;
    localparam int READ_DELAY    = 2;
    localparam int CODE_STEP     = 8;
    localparam int EVALUATE_AT   = WINDOW_CYCLES + READ_DELAY + 3;

    // frequencies are dck periods per window in 1/256 units, 4 N at the target
    localparam int FW = 18;

    typedef enum logic [2:0] {IDLE, SETTLE, WINDOW, EVALUATE, DIVIDE, FINISH} state_t;
    typedef enum logic [1:0] {AT_FIRST, AT_SECOND, AT_CHECK} step_t;

    state_t state;
    step_t  step;

    logic [5:0] timer;
    logic [3:0] discards;

    // after a discard the code's frequency is the mean of the next two clean windows
    logic                 averaging, half_done;
    logic signed [FW-1:0] first_half;

    logic signed [FW-1:0] target;
    logic [4:0]           first_code, second_code;
    logic signed [FW-1:0] first_count, second_count;

    // decoder of the captured word
    logic [7:0] frac, period;
    logic       keep;

    tdc_decode #(.TAPS(TAPS)) decode (.word(tdc_t), .guard, .frac, .period, .keep);

    logic [7:0] start_q, start_frac, end_q, end_frac, end_period;
    logic       start_keep, end_keep;

    logic signed [FW-1:0] measured;
    logic [7:0]           whole_periods;

    logic signed [FW:0]   pair_sum;
    logic signed [FW-1:0] window_count;
    logic                 clean, repeat_window;

    assign whole_periods = end_q - start_q;
    assign measured      = $signed({2'b00, whole_periods, 8'h00})
                         + $signed(FW'(start_frac)) - $signed(FW'(end_frac));
    assign pair_sum      = $signed({first_half[FW-1], first_half}) + $signed({measured[FW-1], measured});
    assign window_count  = half_done ? FW'(pair_sum >>> 1) : measured;
    assign clean         = start_keep && end_keep;
    assign repeat_window = !clean || (averaging && !half_done);

    // A repeat starts two, three or four windows after the last one, at one of the three sample
    // positions. Its phase is predicted from the words: it steps by (start_frac - end_frac) each
    // window and by about a quarter period (LATE_STEP) for each position. A word is good to about a
    // tap, so a phase predicted k windows ahead loses k taps of clearance from the wrap, and a change
    // of position one more. The position is kept only when a gap there is still predicted clear,
    // otherwise the best gap at another position is taken. A blind change of position can land where
    // the gap's phase cancels the position step, and a coarse line meets that often.
    logic [7:0]         advance;
    logic [2:0]         best_windows, same_windows, moved_windows;
    logic [1:0]         best_late, moved_late;
    logic signed [17:0] same_best, moved_best;
    logic [5:0]         gap;

    function automatic logic signed [17:0] clearance(input logic [7:0] frac_value, input logic [7:0] period_taps,
                                                      input int uncertain_taps);
        logic [7:0] distance;
        distance = (frac_value >= 8'd128) ? 8'd255 - frac_value : frac_value;
        return $signed({2'b00, 16'(distance) * 16'(period_taps)}) - $signed(18'(uncertain_taps * 256));
    endfunction

    assign advance = start_frac - end_frac;

    always_comb begin
        logic [7:0]         first_end;
        logic signed [17:0] first_score, last_score, worst;
        logic [1:0]         position;
        same_best     = -18'sd65536;
        moved_best    = -18'sd65536;
        same_windows  = 3'd2;
        moved_windows = 3'd2;
        moved_late    = late;
        for (int j = 2; j <= 4; j++)
            for (int offset = 0; offset < 3; offset++) begin
                position    = 2'((int'(late) + offset) % 3);
                first_end   = start_frac - 8'(j) * advance - 8'(int'(position) - int'(late)) * 8'(LATE_STEP);
                first_score = clearance(first_end, end_period, j + (offset != 0));
                last_score  = clearance(first_end - advance, end_period, j + 1 + (offset != 0));
                worst       = (first_score < last_score) ? first_score : last_score;
                if (offset == 0 && worst > same_best) begin
                    same_best    = worst;
                    same_windows = 3'(j);
                end
                if (offset != 0 && worst > moved_best) begin
                    moved_best    = worst;
                    moved_windows = 3'(j);
                    moved_late    = position;
                end
            end
    end

    assign best_windows = (same_best >= 0) ? same_windows : moved_windows;
    assign best_late    = (same_best >= 0) ? late : moved_late;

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

    // reference point for the code step, the nearer of the two earlier codes
    logic signed [6:0] to_first, to_second, to_reference;
    logic signed [FW-1:0] reference_count;

    assign to_first        = $signed({2'b00, code}) - $signed({2'b00, first_code});
    assign to_second       = $signed({2'b00, code}) - $signed({2'b00, second_code});
    assign to_reference    = (step == AT_SECOND) ? to_first
                           : ((to_first < 0 ? -to_first : to_first) < (to_second < 0 ? -to_second : to_second))
                             ? to_first : to_second;
    assign reference_count = (step == AT_SECOND) ? first_count
                           : ((to_first < 0 ? -to_first : to_first) < (to_second < 0 ? -to_second : to_second))
                             ? first_count : second_count;

    // code = code + round((target - f) (code - reference) / (f - f_reference))
    logic                 divide_start, divide_ready;
    logic signed [24:0]   numerator;
    logic signed [FW-1:0] denominator, step_count;
    logic signed [26:0]   quotient;
    logic signed [27:0]   next_code;

    assign step_count = window_count - reference_count;

    acq_divide #(.NW(25), .DW(FW)) divide (
        .clk(ref_clk), .rst_n, .start(divide_start), .numerator, .denominator,
        .ready(divide_ready), .quotient
    );

    assign next_code = $signed({23'd0, code}) + 28'(quotient);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            step          <= AT_FIRST;
            timer         <= '0;
            discards      <= '0;
            averaging     <= 1'b0;
            half_done     <= 1'b0;
            first_half    <= '0;
            target        <= '0;
            first_code    <= '0;
            second_code   <= '0;
            first_count   <= '0;
            second_count  <= '0;
            start_q       <= '0;
            start_frac    <= '0;
            start_keep    <= 1'b0;
            end_q         <= '0;
            end_frac      <= '0;
            end_keep      <= 1'b0;
            end_period    <= '0;
            gap           <= '0;
            numerator     <= '0;
            denominator   <= '0;
            divide_start  <= 1'b0;
            code          <= '0;
            smp           <= 1'b0;
            late          <= 2'd0;
            cnt_en        <= 1'b0;
            busy          <= 1'b0;
            done          <= 1'b0;
            cal_fail      <= 1'b0;
        end else begin
            divide_start <= 1'b0;
            smp          <= 1'b0;

            case (state)
                IDLE: begin
                    if (start) begin
                        target   <= $signed({3'b000, n_int, 10'd0}) + $signed(FW'(n_frac[23:14]));
                        code     <= c0;
                        step     <= AT_FIRST;
                        discards  <= '0;
                        averaging <= 1'b0;
                        half_done <= 1'b0;
                        timer     <= '0;
                        gap      <= 6'(SETTLE_CYCLES - 1);
                        cnt_en   <= 1'b1;
                        busy     <= 1'b1;
                        done     <= 1'b0;
                        cal_fail <= 1'b0;
                        state    <= SETTLE;
                    end
                end

                SETTLE: begin
                    timer <= timer + 1'b1;
                    if (timer == gap) begin
                        timer <= '0;
                        smp   <= 1'b1;
                        state <= WINDOW;
                    end
                end

                WINDOW: begin
                    timer <= timer + 1'b1;
                    if (timer == 6'(WINDOW_CYCLES - 1))
                        smp <= 1'b1;
                    if (timer == 6'(READ_DELAY)) begin
                        start_q    <= cnt_q;
                        start_frac <= frac;
                        start_keep <= keep;
                    end
                    if (timer == 6'(WINDOW_CYCLES + READ_DELAY)) begin
                        end_q    <= cnt_q;
                        end_frac <= frac;
                        end_keep   <= keep;
                        end_period <= period;
                        state      <= EVALUATE;
                    end
                end

                // A window with either end near the wrap is discarded, and the code is measured again
                // as the mean of two clean windows. Each repeat is placed by the prediction above.
                EVALUATE: begin
                    timer <= '0;
                    gap <= 6'(SETTLE_CYCLES - 1);
                    if (repeat_window) begin
                        gap  <= 6'(WINDOW_CYCLES) * 6'(best_windows) - 6'(EVALUATE_AT);
                        late <= best_late;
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
                                if (step == AT_SECOND) begin
                                    second_code  <= code;
                                    second_count <= window_count;
                                end
                                if (step_count == '0) begin
                                    cal_fail <= 1'b1;
                                    state    <= FINISH;
                                end else begin
                                    numerator    <= 25'(target - window_count) * 25'(to_reference);
                                    denominator  <= step_count;
                                    divide_start <= 1'b1;
                                    state        <= DIVIDE;
                                end
                            end
                        endcase
                    end
                end

                DIVIDE: begin
                    if (divide_ready && !divide_start) begin
                        if (next_code < 0 || next_code > 31) begin
                            cal_fail <= 1'b1;
                            state    <= FINISH;
                        end else begin
                            code <= next_code[4:0];
                            // a computed code equal to a measured one needs no check window,
                            // because its correction would round to zero
                            if (step == AT_SECOND && next_code[4:0] != first_code && next_code[4:0] != second_code) begin
                                step  <= AT_CHECK;
                                state <= SETTLE;
                            end else begin
                                state <= FINISH;
                            end
                        end
                    end
                end

                FINISH: begin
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
