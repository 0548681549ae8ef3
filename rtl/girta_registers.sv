// Register file of the lane on the word clock.
module girta_registers (
    input  logic               clk_word,
    input  logic               reset_n,
    input  logic [5:0]         reg_addr,
    input  logic [15:0]        reg_wdata,
    input  logic               reg_write,
    input  logic               reg_read,
    output logic [15:0]        reg_rdata,

    // CONTROL AND SETTINGS
    output logic               start,
    output logic               code_override,
    output logic               trim_override,
    output logic               analog_override,
    output logic               cdr_freeze,
    output logic               prbs7_select,
    output logic [15:0]        preset_words,
    output logic [15:0]        fast_words,
    output logic [15:0]        mid_words,
    output logic [15:0]        cal_timeout,
    output logic [15:0]        balance_timeout,
    output logic [15:0]        lock_timeout,
    output logic [15:0]        prbs_timeout,
    output logic [3:0]         proportional_shift,
    output logic [3:0]         integral_shift,
    output logic [7:0]         lock_window,
    output logic [7:0]         lock_threshold,
    output logic [15:0]        prbs_words,
    output logic [5:0]         code_manual,
    output logic [5:0]         trim_manual_d0,
    output logic [5:0]         trim_manual_d1,
    output logic [5:0]         trim_manual_e0,
    output logic [5:0]         trim_manual_e1,
    output logic [3:0]         analog_manual,
    output logic [7:0]         settle_words,
    output logic [3:0]         probe_offset,
    output logic [3:0]         probe_fraction,
    output logic [7:0]         probe_window,
    output logic [3:0]         loss_windows,
    output logic               clear_prbs7_errors,
    output logic               clear_prbs31_errors,

    // STATUS
    input  logic [3:0]         state,
    input  logic [2:0]         fail,
    input  logic               locked,
    input  logic               lock_lost,
    input  logic [2:0]         probe_step,
    input  logic               probe_passed,
    input  logic [3:0]         probe_count,
    input  logic signed [4:0]  edge_offset,
    input  logic [11:0]        up_early,
    input  logic [11:0]        up_late,
    input  logic [11:0]        down_early,
    input  logic [11:0]        down_late,
    input  logic               prbs_pass,
    input  logic               prbs7_synced,
    input  logic               prbs31_synced,
    input  logic [5:0]         code,
    input  logic [5:0]         trim_d0,
    input  logic [5:0]         trim_d1,
    input  logic [5:0]         trim_e0,
    input  logic [5:0]         trim_e1,
    input  logic [15:0]        prbs7_errors,
    input  logic [15:0]        prbs31_errors,
    input  logic [15:0]        wake_words,
    input  logic signed [15:0] frequency
);

  localparam logic [5:0] CONTROL         = 6'h00;
  localparam logic [5:0] PRESET_WORDS    = 6'h01;
  localparam logic [5:0] FAST_WORDS      = 6'h02;
  localparam logic [5:0] CAL_TIMEOUT     = 6'h03;
  localparam logic [5:0] BALANCE_TIMEOUT = 6'h04;
  localparam logic [5:0] LOCK_TIMEOUT    = 6'h05;
  localparam logic [5:0] PRBS_TIMEOUT    = 6'h06;
  localparam logic [5:0] CDR_GAIN        = 6'h07;
  localparam logic [5:0] LOCK_CONFIG     = 6'h08;
  localparam logic [5:0] PRBS_WORDS      = 6'h09;
  localparam logic [5:0] CODE_MANUAL     = 6'h0a;
  localparam logic [5:0] TRIM_MANUAL_D   = 6'h0b;
  localparam logic [5:0] TRIM_MANUAL_E   = 6'h0c;
  localparam logic [5:0] ANALOG_MANUAL   = 6'h0d;
  localparam logic [5:0] CAL_SETTLE      = 6'h0e;
  localparam logic [5:0] MID_WORDS       = 6'h0f;
  localparam logic [5:0] STATUS          = 6'h10;
  localparam logic [5:0] CODE            = 6'h11;
  localparam logic [5:0] TRIM_D          = 6'h12;
  localparam logic [5:0] TRIM_E          = 6'h13;
  localparam logic [5:0] PRBS7_ERRORS    = 6'h14;
  localparam logic [5:0] PRBS31_ERRORS   = 6'h15;
  localparam logic [5:0] WAKE_WORDS      = 6'h16;
  localparam logic [5:0] FREQUENCY       = 6'h17;
  localparam logic [5:0] PROBE_CONFIG    = 6'h18;
  localparam logic [5:0] LOCK_WATCH      = 6'h19;
  localparam logic [5:0] PROBE_STATUS    = 6'h1a;
  localparam logic [5:0] PROBE_UP        = 6'h1b;
  localparam logic [5:0] PROBE_DOWN      = 6'h1c;

  logic [5:0]  control;
  logic [7:0]  cdr_gain;
  logic [15:0] lock_config;
  logic [15:0] probe_config;
  logic [15:0] read_value;

  function automatic logic [7:0] saturated(input logic [11:0] count);
    return count > 12'd255 ? 8'd255 : count[7:0];
  endfunction

  assign start           = control[0];
  assign code_override   = control[1];
  assign trim_override   = control[2];
  assign analog_override = control[3];
  assign cdr_freeze      = control[4];
  assign prbs7_select    = control[5];

  assign proportional_shift = cdr_gain[3:0];
  assign integral_shift     = cdr_gain[7:4];
  assign lock_window        = lock_config[7:0];
  assign lock_threshold     = lock_config[15:8];
  assign probe_offset       = probe_config[3:0];
  assign probe_fraction     = probe_config[7:4];
  assign probe_window       = probe_config[15:8];

  assign clear_prbs7_errors  = reg_write && reg_addr == PRBS7_ERRORS;
  assign clear_prbs31_errors = reg_write && reg_addr == PRBS31_ERRORS;

  // WRITES
  always_ff @(posedge clk_word or negedge reset_n)
    if (!reset_n) begin
      control         <= '0;
      preset_words    <= 16'd32;
      fast_words      <= 16'd125;
      mid_words       <= 16'd854;  // 2.7 of the 404 ns mid time constant at ss, 100 uA (model bench)
      cal_timeout     <= 16'd160;
      balance_timeout <= 16'd120;
      lock_timeout    <= 16'd600;
      prbs_timeout    <= 16'd400;
      cdr_gain        <= 8'h81;
      lock_config     <= 16'h4020;
      prbs_words      <= 16'd64;
      code_manual     <= '0;
      trim_manual_d0  <= '0;
      trim_manual_d1  <= '0;
      trim_manual_e0  <= '0;
      trim_manual_e1  <= '0;
      analog_manual   <= 4'b0001;
      settle_words    <= 8'd4;
      probe_config    <= 16'h08c8;
      loss_windows    <= 4'd4;
    end else if (reg_write) begin
      case (reg_addr)
        CONTROL:         control         <= reg_wdata[5:0];
        PRESET_WORDS:    preset_words    <= reg_wdata;
        FAST_WORDS:      fast_words      <= reg_wdata;
        MID_WORDS:       mid_words       <= reg_wdata;
        CAL_TIMEOUT:     cal_timeout     <= reg_wdata;
        BALANCE_TIMEOUT: balance_timeout <= reg_wdata;
        LOCK_TIMEOUT:    lock_timeout    <= reg_wdata;
        PRBS_TIMEOUT:    prbs_timeout    <= reg_wdata;
        CDR_GAIN:        cdr_gain        <= reg_wdata[7:0];
        LOCK_CONFIG:     lock_config     <= reg_wdata;
        PRBS_WORDS:      prbs_words      <= reg_wdata;
        CODE_MANUAL:     code_manual     <= reg_wdata[5:0];
        TRIM_MANUAL_D: begin
          trim_manual_d0 <= reg_wdata[5:0];
          trim_manual_d1 <= reg_wdata[13:8];
        end
        TRIM_MANUAL_E: begin
          trim_manual_e0 <= reg_wdata[5:0];
          trim_manual_e1 <= reg_wdata[13:8];
        end
        ANALOG_MANUAL:   analog_manual   <= reg_wdata[3:0];
        CAL_SETTLE:      settle_words    <= reg_wdata[7:0];
        PROBE_CONFIG:    probe_config    <= reg_wdata;
        LOCK_WATCH:      loss_windows    <= reg_wdata[3:0];
        default: ;
      endcase
    end

  // READS
  always_comb
    case (reg_addr)
      CONTROL:         read_value = {10'd0, control};
      PRESET_WORDS:    read_value = preset_words;
      FAST_WORDS:      read_value = fast_words;
      MID_WORDS:       read_value = mid_words;
      CAL_TIMEOUT:     read_value = cal_timeout;
      BALANCE_TIMEOUT: read_value = balance_timeout;
      LOCK_TIMEOUT:    read_value = lock_timeout;
      PRBS_TIMEOUT:    read_value = prbs_timeout;
      CDR_GAIN:        read_value = {8'd0, cdr_gain};
      LOCK_CONFIG:     read_value = lock_config;
      PRBS_WORDS:      read_value = prbs_words;
      CODE_MANUAL:     read_value = {10'd0, code_manual};
      TRIM_MANUAL_D:   read_value = {2'd0, trim_manual_d1, 2'd0, trim_manual_d0};
      TRIM_MANUAL_E:   read_value = {2'd0, trim_manual_e1, 2'd0, trim_manual_e0};
      ANALOG_MANUAL:   read_value = {12'd0, analog_manual};
      CAL_SETTLE:      read_value = {8'd0, settle_words};
      STATUS:          read_value = {4'd0, lock_lost, prbs31_synced, prbs7_synced, prbs_pass, locked, fail, state};
      CODE:            read_value = {10'd0, code};
      TRIM_D:          read_value = {2'd0, trim_d1, 2'd0, trim_d0};
      TRIM_E:          read_value = {2'd0, trim_e1, 2'd0, trim_e0};
      PRBS7_ERRORS:    read_value = prbs7_errors;
      PRBS31_ERRORS:   read_value = prbs31_errors;
      WAKE_WORDS:      read_value = wake_words;
      FREQUENCY:       read_value = frequency;
      PROBE_CONFIG:    read_value = probe_config;
      LOCK_WATCH:      read_value = {12'd0, loss_windows};
      PROBE_STATUS:    read_value = {3'd0, edge_offset, probe_count, probe_passed, probe_step};
      PROBE_UP:        read_value = {saturated(up_late), saturated(up_early)};
      PROBE_DOWN:      read_value = {saturated(down_late), saturated(down_early)};
      default:         read_value = '0;
    endcase

  always_ff @(posedge clk_word or negedge reset_n)
    if (!reset_n)      reg_rdata <= '0;
    else if (reg_read) reg_rdata <= read_value;

endmodule
