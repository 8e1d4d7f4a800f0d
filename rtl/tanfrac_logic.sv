module tanfrac_logic #(
    parameter int TAPS                  = 40,
    parameter bit CODE_RAISES_FREQUENCY = 1'b0
) (
    input  logic            ref_clk,
    input  logic            rst_n,
    input  logic            fb,
    input  logic [4:0]      cfg_addr,
    input  logic [31:0]     cfg_wdata,
    input  logic            cfg_we,
    output logic [31:0]     cfg_rdata,
    input  logic [1:0]      setpoint,
    input  logic [7:0]      cnt_q,
    input  logic [TAPS-1:0] tdc_t,
    input  logic            win,
    input  logic            vc_hi,
    input  logic            vc_lo,
    input  logic            amp_hi,
    output logic [3:0]      p,
    output logic            div_rst,
    output logic            pfd_rst,
    output logic [4:0]      code,
    output logic [3:0]      tail,
    output logic [5:0]      icp,
    output logic [3:0]      hl,
    output logic            hold,
    output logic            cp_en,
    output logic            cnt_en,
    output logic            smp,
    output logic [1:0]      smp_late,
    output logic [1:0]      postdiv_sel,
    output logic            postdiv_en,
    output logic            lock,
    output logic            cal_fail
);

    logic [1:0]  active;
    logic [4:0]  n_int;
    logic [23:0] n_frac;
    logic        enable, search, force_code, force_pump, control_written;
    logic [4:0]  preset, forced_code, table_code;
    logic [5:0]  forced_pump, guard, table_pump;
    logic [15:0] kdco_nom;
    logic [1:0]  kvco_log, retries;
    logic [11:0] kvco_nominal;
    logic signed [11:0] kvco_low, kvco_mid, kvco_high;
    logic        kvco_we, table_ready, busy;
    logic signed [11:0] kvco_write_low, kvco_write_mid, kvco_write_high;
    logic [7:0]  last_count, last_frac, last_period;
    logic        last_keep;
    logic [TAPS-1:0] last_word;
    logic        refused, setpoint_written;
    logic [1:0]  written_index;
    logic [4:0]  ratio_int;
    logic [23:0] ratio_frac;
    logic [4:0]  kvco_code, kvco_write_code;
    logic [1:0]  lookup_level;
    logic signed [11:0] lookup_kvco;

    // reset synchronisers, asserted at once and released on the second edge of each clock
    logic [1:0] ref_reset_chain, fb_reset_chain;
    logic       ref_rst_n, fb_rst_n;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            ref_reset_chain <= '0;
        else
            ref_reset_chain <= {ref_reset_chain[0], 1'b1};

    // fb runs only after the first release, so the modulator leaves reset on that release's second fb edge
    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n)
            fb_reset_chain <= '0;
        else
            fb_reset_chain <= {fb_reset_chain[0], 1'b1};

    assign ref_rst_n = ref_reset_chain[1];
    assign fb_rst_n  = fb_reset_chain[1];

    logic_registers #(.TAPS(TAPS)) registers (
        .ref_clk, .rst_n(ref_rst_n), .cfg_addr, .cfg_wdata, .cfg_we, .cfg_rdata,
        .select(active), .n_int, .n_frac, .postdiv(postdiv_sel), .enable, .search, .preset, .force_code,
        .forced_code, .force_pump, .forced_pump, .kdco_nom, .guard, .kvco_log, .control_written,
        .setpoint_written, .written_index,
        .pump_code(table_code), .table_pump, .kvco_nominal, .kvco_code, .kvco_low, .kvco_mid,
        .kvco_high, .lookup_level, .lookup_kvco, .kvco_we, .kvco_write_code, .kvco_write_low, .kvco_write_mid, .kvco_write_high,
        .table_ready, .lock, .cal_fail, .busy, .code, .tail, .icp, .hl, .active, .retries, .last_count,
        .last_frac, .last_period, .last_keep, .last_word
    );

    logic_sequencer #(.TAPS(TAPS), .CODE_RAISES_FREQUENCY(CODE_RAISES_FREQUENCY)) sequencer (
        .ref_clk, .rst_n(ref_rst_n), .enable, .search, .preset, .force_code, .forced_code, .force_pump, .forced_pump,
        .control_written, .guard, .kdco_nom, .kvco_log, .n_int, .n_frac, .setpoint_written,
        .written_index, .ratio_int, .ratio_frac, .table_pump, .kvco_nominal, .kvco_low,
        .kvco_mid, .kvco_high, .kvco_code, .lookup_level, .lookup_kvco, .active, .table_code, .kvco_we, .kvco_write_code, .kvco_write_low, .kvco_write_mid,
        .kvco_write_high, .table_ready, .retries, .busy, .setpoint, .cnt_q, .tdc_t, .win, .vc_hi, .vc_lo,
        .amp_hi, .code, .tail, .icp, .hl, .hold, .pfd_rst, .div_rst, .cp_en, .cnt_en, .smp, .smp_late,
        .lock, .cal_fail, .last_count, .last_frac, .last_period, .last_keep, .last_word
    );

    logic [3:0] mash_p;

    mash111 modulator (
        .ref_clk, .ref_rst_n, .fb, .fb_rst_n, .n_int(ratio_int), .n_frac(ratio_frac), .p(mash_p), .refused
    );

    // The divider's first edge after a restart comes about 32 oscillator cycles after div_rst falls, so
    // the cycle after it is given 2 N - 48, which puts the second edge on the second reference edge. The
    // pfd leaves reset between the two, so the loop starts near zero phase error.
    localparam int RESTART_CYCLES = 32;

    logic [24:0] doubled;
    logic [6:0]  restart_sum;
    logic [3:0]  restart_p;
    logic        restarting;

    assign doubled     = {1'b0, ratio_frac} + 25'h400000;
    assign restart_sum = {ratio_int, 1'b0} + 7'(doubled[24:23]) - 7'(RESTART_CYCLES + 16);

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n)
            restart_p <= '0;
        else if (restart_sum[6])
            restart_p <= '0;
        else if (restart_sum > 7'd15)
            restart_p <= 4'd15;
        else
            restart_p <= restart_sum[3:0];

    always_ff @(posedge fb or posedge div_rst)
        if (div_rst)
            restarting <= 1'b1;
        else
            restarting <= 1'b0;

    assign p = restarting ? restart_p : mash_p;

    assign postdiv_en = lock;

endmodule
