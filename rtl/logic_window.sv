module logic_window #(
    parameter int TAPS          = 40,
    parameter int SETTLE_CYCLES = 4,
    parameter int TRY_LIMIT     = 12,
    parameter int LATE_STEP     = 64
) (
    input  logic            ref_clk,
    input  logic            rst_n,
    input  logic            start,
    input  logic [2:0]      segment_log,
    input  logic [7:0]      cnt_q,
    input  logic [TAPS-1:0] tdc_t,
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

    logic [7:0] frac, period;
    logic       keep;

    tdc_decode #(.TAPS(TAPS)) decode (.word(tdc_t), .guard, .frac, .period, .keep);

    logic [3:0]  timer;
    logic [7:0]  segment;
    logic [3:0]  tries;
    logic [7:0]  previous_q, start_frac;
    logic        start_keep;
    logic [15:0] whole;

    logic [7:0]  advance;

    assign advance = cnt_q - previous_q;

    // A repeat keeps the sample rhythm and starts one or two segments after the failed window, at one of
    // the three sample positions. Its ends are predicted from the failed window's count, allowing half a tap
    // for each word, 1 / segments taps for each segment of gap and half a tap for a change of position, and
    // the widest predicted clearance in half taps wins.
    logic [7:0]         segments;
    logic [23:0]        window_count;
    logic [7:0]         segment_step, window_step;
    logic [1:0]         step_error;
    logic [2:0]         best_gap, gap_left;
    logic [1:0]         best_late;
    logic               restart;

    function automatic logic signed [18:0] clearance(input logic [7:0] phase, input logic [7:0] period_taps,
                                                      input int uncertain_halves);
        logic [8:0] distance;
        distance = (phase >= 8'd128) ? 9'd256 - 9'(phase) : 9'(phase);
        return $signed({1'b0, 18'(distance) * 18'(period_taps) * 18'd2}) - $signed(19'(uncertain_halves * 256));
    endfunction

    assign segments     = 8'd1 << segment_log;
    assign window_count = {whole + 16'(advance), 8'h00} + 24'(start_frac) - 24'(frac);
    assign segment_step = 8'(window_count >> segment_log);
    assign window_step  = window_count[7:0];
    assign step_error   = (segment_log == 3'd0) ? 2'd2 : (segment_log == 3'd1) ? 2'd1 : 2'd0;

    always_comb begin
        logic [7:0]         first_phase, last_phase;
        logic signed [18:0] first_score, last_score, worst, best;
        int                 uncertain;
        best      = -19'sd262143;
        best_gap  = 3'd1;
        best_late = late;
        for (int gap = 1; gap <= 2; gap++)
            for (int position = 0; position < 3; position++) begin
                uncertain   = 2 * int'(guard) + 2 + int'(step_error) * gap + ((position != int'(late)) ? 1 : 0);
                first_phase = frac - 8'(gap) * segment_step - 8'(position - int'(late)) * 8'(LATE_STEP);
                last_phase  = first_phase - window_step;
                first_score = clearance(first_phase, period, uncertain);
                last_score  = clearance(last_phase, period, uncertain + 1);
                worst       = (first_score < last_score) ? first_score : last_score;
                if (worst > best) begin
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
                            measured <= $signed(window_count);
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
                                tries    <= tries + 1'b1;
                                late     <= best_late;
                                gap_left <= best_gap;
                                restart  <= 1'b1;
                            end
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
