`timescale 1ps/1fs

// The acquisition and a stand-in for the start-up sequencer and swing trim, which rtl/ does not
// hold yet, share one d_cosim instance because ngspice loads libvvp once a run. The stand-in
// enables the bias on the first reference edge after reset, waits START_CYCLES for the oscillator
// to start, steps the tail down from full scale until amp_hi clears and then starts the
// acquisition. The $display lines are read back by the cold-start bench.
//
// ivlng garbles a port wider than 32 bits, so the inputs come in three ports no wider, named so
// that their alphabetical and declared orders agree. The register values are parameters.
module coldstart_cosim #(
    parameter int TAPS         = 40,
    parameter int START_CYCLES = 4,
    parameter int N_INT        = 25,
    parameter int N_FRAC       = 0,
    parameter int C0           = 16,
    parameter int GUARD        = 1
) (
    input  logic [10:0]         in_a,
    input  logic [TAPS/2-1:0]   in_b,
    input  logic [TAPS/2-1:0]   in_c,
    output logic [17:0]         out_bits
);

    logic            ref_clk, rst_n, amp_hi;
    logic [7:0]      cnt_q;
    logic [TAPS-1:0] tdc_t;
    logic [4:0]      n_int, c0;
    logic [23:0]     n_frac;
    logic [5:0]      guard;

    assign {ref_clk, rst_n, amp_hi, cnt_q} = in_a;
    assign tdc_t  = {in_b, in_c};
    assign n_int  = 5'(N_INT);
    assign n_frac = 24'(N_FRAC);
    assign c0     = 5'(C0);
    assign guard  = 6'(GUARD);

    logic       enable, start, trimmed;
    logic [3:0] tail;
    logic [4:0] code;
    logic       smp, cnt_en, busy, done, cal_fail;
    logic [1:0] late;

    acq #(.TAPS(TAPS)) acquisition (
        .ref_clk, .rst_n, .start, .n_int, .n_frac, .c0, .cnt_q, .tdc_t, .guard,
        .code, .smp, .late, .cnt_en, .busy, .done, .cal_fail
    );

    assign out_bits = {enable, code, tail, smp, late, cnt_en, busy, done, cal_fail, trimmed};

    // swing trim stand-in
    typedef enum logic [1:0] {OFF, WAIT, TRIM, READY} phase_t;
    phase_t     phase;
    logic [5:0] timer;
    int         cycle;

    always @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase   <= OFF;
            enable  <= 1'b0;
            tail    <= 4'd15;
            timer   <= '0;
            start   <= 1'b0;
            trimmed <= 1'b0;
            cycle   <= 0;
        end else begin
            cycle <= cycle + 1;
            start <= 1'b0;
            case (phase)
                OFF: begin
                    enable <= 1'b1;
                    phase  <= WAIT;
                end
                WAIT: begin
                    timer <= timer + 1'b1;
                    if (timer == 6'(START_CYCLES - 1))
                        phase <= TRIM;
                end
                TRIM: begin
                    $display("trim cycle=%0d tail=%0d amp_hi=%0b", cycle, tail, amp_hi);
                    if (amp_hi && tail != 4'd0) begin
                        tail <= tail - 1'b1;
                    end else begin
                        trimmed <= 1'b1;
                        start   <= 1'b1;
                        phase   <= READY;
                    end
                end
                default: ;
            endcase
        end
    end

    // The logic latches the count and the word on the third reference edge after the one that
    // raises smp (READ_DELAY 2), so the same values are printed on that edge.
    logic [1:0] since_smp;
    logic       was_done;

    always @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            since_smp <= '0;
            was_done  <= 1'b0;
        end else begin
            since_smp <= {since_smp[0], smp};
            was_done  <= done;
            if (since_smp[1])
                $display("sample cycle=%0d code=%0d late=%0d count=%0d word=%h", cycle, code, late, cnt_q, tdc_t);
            if (done && !was_done)
                $display("done cycle=%0d code=%0d cal_fail=%0b", cycle, code, cal_fail);
        end
    end

endmodule
