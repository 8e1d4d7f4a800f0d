module logic_registers #(
    parameter int TAPS = 40
) (
    input  logic            ref_clk,
    input  logic            rst_n,
    input  logic [4:0]      cfg_addr,
    input  logic [31:0]     cfg_wdata,
    input  logic            cfg_we,
    output logic [31:0]     cfg_rdata,

    // set-point and control fields
    input  logic [1:0]      select,
    output logic [4:0]      n_int,
    output logic [23:0]     n_frac,
    output logic [1:0]      postdiv,
    output logic            enable,
    output logic            search,
    output logic [4:0]      preset,
    output logic            force_code,
    output logic [4:0]      forced_code,
    output logic            force_pump,
    output logic [5:0]      forced_pump,
    output logic [15:0]     kdco_nom,
    output logic [5:0]      guard,
    output logic [1:0]      kvco_log,
    output logic            control_written,
    output logic            setpoint_written,
    output logic [1:0]      written_index,

    // pump table and Kvco table, read by the sequencer
    input  logic [4:0]      pump_code,
    output logic [5:0]      table_pump,
    output logic [11:0]     kvco_nominal,
    input  logic [4:0]      kvco_code,
    output logic signed [11:0] kvco_low,
    output logic signed [11:0] kvco_mid,
    output logic signed [11:0] kvco_high,
    input  logic [1:0]      lookup_level,
    output logic signed [11:0] lookup_kvco,
    input  logic            kvco_we,
    input  logic [4:0]      kvco_write_code,
    input  logic signed [11:0] kvco_write_low,
    input  logic signed [11:0] kvco_write_mid,
    input  logic signed [11:0] kvco_write_high,
    input  logic            table_ready,

    // status
    input  logic            lock,
    input  logic            cal_fail,
    input  logic            busy,
    input  logic [4:0]      code,
    input  logic [3:0]      tail,
    input  logic [5:0]      icp,
    input  logic [3:0]      hl,
    input  logic [1:0]      active,
    input  logic [1:0]      retries,
    input  logic [7:0]      last_count,
    input  logic [7:0]      last_frac,
    input  logic [7:0]      last_period,
    input  logic            last_keep,
    input  logic [TAPS-1:0] last_word
);

    localparam logic [4:0] SP0        = 5'd0;
    localparam logic [4:0] CTRL       = 5'd4;
    localparam logic [4:0] KDCO_NOM   = 5'd5;
    localparam logic [4:0] GUARD      = 5'd6;
    localparam logic [4:0] INDEX      = 5'd7;
    localparam logic [4:0] PUMP_TABLE = 5'd8;
    localparam logic [4:0] KVCO       = 5'd9;
    localparam logic [4:0] STATUS     = 5'd10;
    localparam logic [4:0] WINDOW     = 5'd11;
    localparam logic [4:0] WORD_LOW   = 5'd12;
    localparam logic [4:0] WORD_HIGH  = 5'd13;

    // 25.6 at every set-point, post dividers 2, 3, 5 and 6 ({s1, s0} = 0, 1, 2, 3)
    localparam logic [23:0] RESET_FRAC = 24'd10066330;
    localparam logic [4:0]  RESET_INT  = 5'd25;

    // Kvco of a band at 100 MHz/V scaled as f cubed, in 1/256 divided periods per 64 reference
    // cycles and ladder step, and the pump code that gives 127 uA at 100 MHz/V
    function automatic logic [11:0] nominal_kvco(input int index);
        longint frequency;
        frequency = 4380 - (longint'(index) * 740 + 15) / 31;
        return 12'((longint'(1728) * frequency * frequency * frequency / 64'sd64_000_000_000 + 5) / 10);
    endfunction

    function automatic logic [5:0] nominal_pump(input int index);
        longint kvco;
        kvco = longint'(nominal_kvco(index));
        return 6'((438_912 + 50 * kvco) / (100 * kvco));
    endfunction

    logic [30:0] setpoints [4];
    logic [19:0] control;
    logic [15:0] kdco;
    logic [9:0]  guard_word;
    logic [6:0]  index;
    logic [17:0] pumps [32];
    logic signed [11:0] kvco_table [32][3];
    logic        refused;

    logic [1:0]  setpoint_index;
    logic [4:0]  write_int;
    logic [23:0] write_frac;
    logic        write_legal;

    // n_int 28 with a fraction would ask the divider for modulus 32
    assign setpoint_index = cfg_addr[1:0];
    assign write_int   = cfg_wdata[28:24];
    assign write_frac  = cfg_wdata[23:0];
    assign write_legal = (write_frac != '0) ? (write_int >= 5'd19 && write_int <= 5'd27) : (write_int >= 5'd16);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            setpoints[0]    <= {2'b00, RESET_INT, RESET_FRAC};
            setpoints[1]    <= {2'b01, RESET_INT, RESET_FRAC};
            setpoints[2]    <= {2'b10, RESET_INT, RESET_FRAC};
            setpoints[3]    <= {2'b11, RESET_INT, RESET_FRAC};
            control         <= 20'(16) << 2;
            kdco            <= 16'd157;
            // 256-cycle Kvco windows, which hold every table entry within 5 % on the slow corner's taps
            guard_word      <= {2'd2, 2'b00, 6'd1};
            index           <= '0;
            refused         <= 1'b0;
            control_written <= 1'b0;
            setpoint_written <= 1'b0;
            written_index   <= '0;
            for (int c = 0; c < 32; c++) begin
                pumps[c] <= {nominal_kvco(c), nominal_pump(c)};
                for (int level = 0; level < 3; level++)
                    kvco_table[c][level] <= '0;
            end
        end else begin
            control_written  <= 1'b0;
            setpoint_written <= 1'b0;

            if (cfg_we) begin
                case (cfg_addr)
                    5'd0, 5'd1, 5'd2, 5'd3: begin
                        refused <= !write_legal;
                        if (write_legal) begin
                            setpoints[setpoint_index] <= cfg_wdata[30:0];
                            setpoint_written          <= 1'b1;
                            written_index             <= setpoint_index;
                        end
                    end
                    CTRL: begin
                        control         <= cfg_wdata[19:0];
                        control_written <= 1'b1;
                    end
                    KDCO_NOM:   kdco       <= cfg_wdata[15:0];
                    GUARD:      guard_word <= {cfg_wdata[9:8], 2'b00, cfg_wdata[5:0]};
                    INDEX:      index      <= cfg_wdata[6:0];
                    PUMP_TABLE: pumps[index[4:0]] <= {cfg_wdata[27:16], cfg_wdata[5:0]};
                    default: ;
                endcase
            end

            if (kvco_we) begin
                kvco_table[kvco_write_code][0] <= kvco_write_low;
                kvco_table[kvco_write_code][1] <= kvco_write_mid;
                kvco_table[kvco_write_code][2] <= kvco_write_high;
            end
        end
    end

    // fields
    assign n_frac      = setpoints[select][23:0];
    assign n_int       = setpoints[select][28:24];
    assign postdiv     = setpoints[select][30:29];
    assign enable      = control[0];
    assign search      = control[1];
    assign preset      = control[6:2];
    assign force_code  = control[7];
    assign forced_code = control[12:8];
    assign force_pump  = control[13];
    assign forced_pump = control[19:14];
    assign kdco_nom    = kdco;
    assign guard       = guard_word[5:0];
    assign kvco_log    = guard_word[9:8];

    assign table_pump   = pumps[pump_code][5:0];
    assign kvco_nominal = pumps[pump_code][17:6];
    assign kvco_low     = kvco_table[kvco_code][0];
    assign kvco_mid     = kvco_table[kvco_code][1];
    assign kvco_high    = kvco_table[kvco_code][2];
    assign lookup_kvco  = (lookup_level == 2'd0) ? kvco_low : (lookup_level == 2'd1) ? kvco_mid : kvco_high;

    // read port
    logic [63:0] word_wide;
    logic [1:0]  level;
    logic [4:0]  table_index;
    logic [17:0] pump_entry;
    logic signed [11:0] kvco_entry;
    logic [31:0] pump_read, word_low, word_high;

    assign word_wide      = 64'(last_word);
    assign level          = (index[6:5] == 2'd3) ? 2'd2 : index[6:5];
    assign table_index    = index[4:0];
    assign pump_entry     = pumps[table_index];
    assign kvco_entry     = kvco_table[table_index][level];
    assign pump_read      = {4'd0, pump_entry[17:6], 10'd0, pump_entry[5:0]};
    assign word_low       = word_wide[31:0];
    assign word_high      = word_wide[63:32];

    always_comb begin
        case (cfg_addr)
            5'd0, 5'd1, 5'd2, 5'd3: cfg_rdata = {1'b0, setpoints[setpoint_index]};
            CTRL:       cfg_rdata = {12'd0, control};
            KDCO_NOM:   cfg_rdata = {16'd0, kdco};
            GUARD:      cfg_rdata = {22'd0, guard_word};
            INDEX:      cfg_rdata = {25'd0, index};
            PUMP_TABLE: cfg_rdata = pump_read;
            KVCO:       cfg_rdata = {table_ready, 19'd0, kvco_entry};
            STATUS:     cfg_rdata = {5'd0, retries, active, hl, icp, tail, code, busy, refused, cal_fail, lock};
            WINDOW:     cfg_rdata = {7'd0, last_keep, last_period, last_frac, last_count};
            WORD_LOW:   cfg_rdata = word_low;
            WORD_HIGH:  cfg_rdata = word_high;
            default:    cfg_rdata = '0;
        endcase
    end

endmodule
