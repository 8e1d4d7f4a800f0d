module logic_window #(
    parameter int SETTLE_CYCLES = 4,
    parameter int TRY_LIMIT          = 12,
    parameter int QUARTER_SIXTEENTHS = 37,
    parameter int HALF_SIXTEENTHS    = 74
) (
    input  logic            ref_clk,
    input  logic            rst_n,
    input  logic            start,
    input  logic [2:0]      segment_log,
    input  logic [7:0]      cnt_q,
    input  logic [7:0]      frac,
    input  logic [7:0]      period,
    input  logic [9:0]      period_quarters,
    input  logic            keep,
    input  logic [5:0]      guard,
    output logic            smp,
    output logic [1:0]      late,
    output logic            cnt_en,
    output logic            busy,
    output logic            done,
    output logic            failed,
    output logic signed [23:0] measured,
    output logic [7:0]      last_count,
    output logic [7:0]      last_frac,
    output logic [7:0]      last_period,
    output logic            last_keep
);

    localparam int SEGMENT_CYCLES = 8;
    localparam int READ_DELAY     = 2;

    typedef enum logic [1:0] {IDLE, SETTLE, RUN} state_t;

    state_t state;

    logic [3:0]  timer;
    logic [7:0]  segment;
    logic [3:0]  tries;
    logic [7:0]  previous_q, start_frac;
    logic        start_keep;
    logic [15:0] whole;

    logic [7:0]  advance;

    assign advance = cnt_q - previous_q;

    // Where a window's advance lies within a third of a period of the half, its repeats run twice as many
    // segments and the count is halved, so that both ends can clear the wrap.
    logic       doubled, doubling;
    logic [2:0] span_log;

    assign span_log = segment_log + 3'(doubled);

    // A repeat keeps the sample rhythm and starts one or two segments after the failed window, at one of
    // the three sample positions. Its ends are predicted from the failed window's count, allowing half a tap
    // for each word, 1 / segments taps for each segment of gap and half a tap for a change of position, and
    // the widest predicted clearance in half taps wins. Phases are in sixteenths of a tap, so that the
    // sample delays enter as the fixed times they are, as in acq. At ss a quarter-period step is about
    // 1.5 taps short of the delay cell's step on the lowest bands. The two gaps are scored in the read's
    // cycle and the next, each with its three positions side by side, well ahead of the repeat's edge.
    localparam int PW = 14;

    logic [7:0]         segments;
    logic [23:0]        window_count, halved;
    logic [7:0]         segment_step, window_step;
    logic [1:0]         step_error;
    logic [2:0]         best_gap, gap_left;
    logic [1:0]         best_late;
    logic               restart, placing;
    logic signed [PW+2:0] best, kept_score;
    logic [2:0]         kept_gap;
    logic [1:0]         kept_late;
    logic [PW-1:0]      full, end_phase, segment_advance, window_advance;

    function automatic logic [PW-1:0] sample_delay(input logic [1:0] position);
        return (position == 2'd1) ? PW'(QUARTER_SIXTEENTHS) : (position == 2'd2) ? PW'(HALF_SIXTEENTHS) : '0;
    endfunction

    function automatic logic [PW-1:0] scaled(input logic [7:0] share, input logic [PW-1:0] period_sixteenths);
        return PW'((32'(period_sixteenths) * 32'(share)) >> 8);
    endfunction

    // x modulo the period for 0 <= x < 8 periods, four, two and one period off in turn
    function automatic logic [PW+2:0] wrapped(input logic [PW+2:0] x, input logic [PW-1:0] period_sixteenths);
        logic [PW+2:0] value;
        value = x;
        for (int k = 2; k >= 0; k--)
            if (value >= (PW + 3)'(period_sixteenths) << k)
                value = value - ((PW + 3)'(period_sixteenths) << k);
        return value;
    endfunction

    function automatic logic signed [PW+2:0] clearance(input logic [PW+2:0] phase, input logic [PW-1:0] period_sixteenths,
                                                       input int uncertain_halves);
        logic [PW+2:0] distance;
        distance = (2 * phase >= (PW + 3)'(period_sixteenths)) ? (PW + 3)'(period_sixteenths) - phase : phase;
        return $signed(distance << 1) - $signed((PW + 3)'(uncertain_halves * 16));
    endfunction

    assign segments        = 8'd1 << span_log;
    assign window_count    = {whole + 16'(advance), 8'h00} + 24'(start_frac) - 24'(frac);
    assign halved          = (window_count + 24'd1) >> 1;
    assign doubling        = doubled || (3 * int'(window_count[7:0]) > 256 && 3 * int'(window_count[7:0]) < 512);
    assign segment_step    = 8'(window_count >> span_log);
    assign window_step     = (doubling && !doubled) ? {window_count[6:0], 1'b0} : window_count[7:0];
    assign step_error      = (span_log == 3'd0) ? 2'd2 : (span_log == 3'd1) ? 2'd1 : 2'd0;
    assign full            = PW'({period_quarters, 2'b00});
    assign end_phase       = scaled(frac, full);
    assign segment_advance = scaled(segment_step, full);
    assign window_advance  = scaled(window_step, full);

    always_comb begin
        logic [PW+2:0]        first_phase, last_phase, failed_phase, apart;
        logic signed [PW+2:0] first_score, last_score, worst;
        int                   uncertain, gap;
        gap       = placing ? 2 : 1;
        best      = placing ? kept_score : -(PW + 3)'(1 << (PW + 1));
        best_gap  = placing ? kept_gap : 3'd1;
        best_late = placing ? kept_late : late;
        failed_phase = (PW + 3)'(scaled(start_frac, full));
        for (int position = 0; position < 3; position++) begin
            uncertain   = 2 * int'(guard) + 2 + int'(step_error) * gap + ((position != int'(late)) ? 1 : 0);
            first_phase = wrapped((PW + 3)'(end_phase) + (PW + 3)'(4 * int'(full)) - (PW + 3)'(gap) * (PW + 3)'(segment_advance)
                                  - (PW + 3)'(sample_delay(2'(position))) + (PW + 3)'(sample_delay(late)), full);
            last_phase  = wrapped(first_phase + (PW + 3)'(full) - (PW + 3)'(window_advance), full);
            first_score = clearance(first_phase, full, uncertain);
            last_score  = clearance(last_phase, full, uncertain + 1);
            worst       = (first_score < last_score) ? first_score : last_score;
            // a placement of the same length within a tap of the failed window's own start would read the
            // same words again
            apart       = (first_phase > failed_phase) ? first_phase - failed_phase : failed_phase - first_phase;
            if (2 * apart > (PW + 3)'(full))
                apart = (PW + 3)'(full) - apart;
            if (worst > best && (apart >= (PW + 3)'(16) || doubling != doubled)) begin
                best      = worst;
                best_gap  = 3'(gap);
                best_late = 2'(position);
            end
        end
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            timer       <= '0;
            segment     <= '0;
            tries       <= '0;
            previous_q  <= '0;
            gap_left    <= '0;
            restart     <= 1'b0;
            doubled     <= 1'b0;
            placing     <= 1'b0;
            kept_score  <= '0;
            kept_gap    <= '0;
            kept_late   <= '0;
            start_frac  <= '0;
            start_keep  <= 1'b0;
            whole       <= '0;
            smp         <= 1'b0;
            late        <= 2'd0;
            cnt_en      <= 1'b0;
            busy        <= 1'b0;
            done        <= 1'b0;
            failed      <= 1'b0;
            measured    <= '0;
            last_count  <= '0;
            last_frac   <= '0;
            last_period <= '0;
            last_keep   <= 1'b0;
        end else begin
            smp  <= 1'b0;
            done <= 1'b0;

            case (state)
                IDLE: begin
                    if (start) begin
                        tries  <= '0;
                        timer  <= '0;
                        doubled <= 1'b0;
                        cnt_en <= 1'b1;
                        busy   <= 1'b1;
                        failed <= 1'b0;
                        state  <= SETTLE;
                    end
                end

                SETTLE: begin
                    timer <= timer + 1'b1;
                    if (timer == 4'(SETTLE_CYCLES - 1)) begin
                        timer   <= '0;
                        segment <= '0;
                        whole   <= '0;
                        smp     <= 1'b1;
                        state   <= RUN;
                    end
                end

                RUN: begin
                    timer <= timer + 1'b1;

                    // second gap of a repeat's placement
                    if (placing) begin
                        placing  <= 1'b0;
                        late     <= best_late;
                        gap_left <= best_gap;
                    end

                    if (timer == 4'(SEGMENT_CYCLES - 1)) begin
                        timer <= '0;
                        if (gap_left > 3'd1) begin
                            gap_left <= gap_left - 1'b1;
                        end else begin
                            smp      <= 1'b1;
                            gap_left <= '0;
                            if (restart) begin
                                restart <= 1'b0;
                                segment <= '0;
                                whole   <= '0;
                            end
                        end
                    end

                    if (timer == 4'(READ_DELAY) && !restart) begin
                        previous_q  <= cnt_q;
                        last_count  <= cnt_q;
                        last_frac   <= frac;
                        last_period <= period;
                        last_keep   <= keep;
                        segment     <= segment + 1'b1;
                        if (segment == '0) begin
                            start_frac <= frac;
                            start_keep <= keep;
                        end else begin
                            // only the window's ends need a word clear of the wrap, the samples between
                            // carry the whole periods past the counter's eight bits
                            whole <= whole + 16'(advance);
                        end

                        if (segment == segments) begin
                            measured <= $signed(doubled ? halved : window_count);
                            if (start_keep && keep) begin
                                cnt_en <= 1'b0;
                                busy   <= 1'b0;
                                done   <= 1'b1;
                                state  <= IDLE;
                            end else if (tries == 4'(TRY_LIMIT - 1)) begin
                                cnt_en <= 1'b0;
                                busy   <= 1'b0;
                                done   <= 1'b1;
                                failed <= 1'b1;
                                state  <= IDLE;
                            end else begin
                                tries      <= tries + 1'b1;
                                doubled    <= doubling;
                                kept_score <= best;
                                kept_gap   <= best_gap;
                                kept_late  <= best_late;
                                placing    <= 1'b1;
                                restart    <= 1'b1;
                            end
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
