// Digital back end of the GIRTA receiver lane.
module girta_logic (
    input  logic        clk_hs,
    input  logic        rst_n,
    input  logic [7:0]  data_in,
    input  logic [7:0]  edge_in,
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    input  logic        reg_read,
    output logic [15:0] reg_rdata,
    output logic [5:0]  pi_code_data,
    output logic [5:0]  pi_code_edge,
    output logic [5:0]  trim_d0,
    output logic [5:0]  trim_d1,
    output logic [5:0]  trim_e0,
    output logic [5:0]  trim_e1,
    output logic        dc_preset,
    output logic        dc_fast,
    output logic        dc_mid,
    output logic        mute,
    output logic [15:0] word,
    output logic        word_valid,
    output logic [3:0]  state,
    output logic [2:0]  fail,
    output logic        clk_word
);

  localparam logic [3:0] READY = 4'd8;

  logic               word_phase;
  logic               reset_hs_n;
  logic               reset_n;
  logic [15:0]        data_word;
  logic [15:0]        edge_word;
  logic               data_last;
  logic               edge_last;
  logic [4:0]         early_count;
  logic [4:0]         late_count;
  logic [4:0]         disagree_count;

  logic               start;
  logic               code_override;
  logic               trim_override;
  logic               analog_override;
  logic               cdr_freeze;
  logic               prbs7_select;
  logic [15:0]        preset_words;
  logic [15:0]        fast_words;
  logic [15:0]        mid_words;
  logic [15:0]        cal_timeout;
  logic [15:0]        balance_timeout;
  logic [15:0]        lock_timeout;
  logic [15:0]        prbs_timeout;
  logic [3:0]         proportional_shift;
  logic [3:0]         integral_shift;
  logic [7:0]         lock_window;
  logic [7:0]         lock_threshold;
  logic [15:0]        prbs_words;
  logic [5:0]         code_manual;
  logic [5:0]         trim_manual_d0;
  logic [5:0]         trim_manual_d1;
  logic [5:0]         trim_manual_e0;
  logic [5:0]         trim_manual_e1;
  logic [3:0]         analog_manual;
  logic [7:0]         settle_words;
  logic               clear_prbs7_errors;
  logic               clear_prbs31_errors;
  logic [3:0]         probe_offset;
  logic [3:0]         probe_fraction;
  logic [7:0]         probe_window;
  logic [3:0]         loss_windows;

  logic               cal_start;
  logic               cal_done;
  logic               cal_fail;
  logic [5:0]         cal_trim_d0;
  logic [5:0]         cal_trim_d1;
  logic [5:0]         cal_trim_e0;
  logic [5:0]         cal_trim_e1;
  logic               sequence_preset;
  logic               sequence_fast;
  logic               sequence_mid;
  logic               sequence_mute;
  logic               cdr_enable;
  logic               sequence_start;
  logic               prbs_pass;
  logic [15:0]        wake_words;
  logic               locked;
  logic               lock_lost;
  logic               lock_probe;
  logic               lock_watch;
  logic               hold_votes;
  logic signed [4:0]  edge_target;
  logic signed [4:0]  edge_offset;
  logic [2:0]         probe_step;
  logic               probe_passed;
  logic [3:0]         probe_count;
  logic [11:0]        up_early;
  logic [11:0]        up_late;
  logic [11:0]        down_early;
  logic [11:0]        down_late;
  logic [5:0]         code;
  logic signed [15:0] frequency;
  logic               prbs7_synced;
  logic               prbs7_clean;
  logic [15:0]        prbs7_errors;
  logic               prbs31_synced;
  logic               prbs31_clean;
  logic [15:0]        prbs31_errors;

  // CLOCKS AND DATA
  girta_clock clock (
      .clk_hs, .rst_n, .clk_word, .word_phase, .reset_hs_n, .reset_word_n(reset_n)
  );

  girta_demux demux (
      .clk_hs, .reset_hs_n, .clk_word, .reset_word_n(reset_n), .word_phase,
      .data_in, .edge_in, .data_word, .edge_word, .data_last, .edge_last
  );

  assign word       = data_word;
  assign word_valid = state == READY;

  // REGISTERS
  girta_registers registers (
      .clk_word, .reset_n, .reg_addr, .reg_wdata, .reg_write, .reg_read, .reg_rdata,
      .start, .code_override, .trim_override, .analog_override, .cdr_freeze, .prbs7_select,
      .preset_words, .fast_words, .mid_words, .cal_timeout, .balance_timeout, .lock_timeout,
      .prbs_timeout, .proportional_shift, .integral_shift, .lock_window, .lock_threshold,
      .prbs_words, .code_manual, .trim_manual_d0, .trim_manual_d1, .trim_manual_e0, .trim_manual_e1,
      .analog_manual, .settle_words, .probe_offset, .probe_fraction, .probe_window, .loss_windows,
      .clear_prbs7_errors, .clear_prbs31_errors,
      .state, .fail, .locked, .lock_lost, .probe_step, .probe_passed, .probe_count, .edge_offset,
      .up_early, .up_late, .down_early, .down_late, .prbs_pass, .prbs7_synced, .prbs31_synced, .code,
      .trim_d0, .trim_d1, .trim_e0, .trim_e1, .prbs7_errors, .prbs31_errors, .wake_words,
      .frequency
  );

  // WAKE-UP
  girta_sequencer sequencer (
      .clk_word, .reset_n, .start, .prbs7_select, .trim_override,
      .preset_words, .fast_words, .mid_words, .cal_timeout, .balance_timeout, .lock_timeout,
      .prbs_timeout, .prbs_words, .settle_words, .cal_done, .cal_fail, .data_word, .locked, .lock_lost,
      .prbs7_clean, .prbs31_clean, .state, .fail,
      .dc_preset(sequence_preset), .dc_fast(sequence_fast), .dc_mid(sequence_mid),
      .mute(sequence_mute),
      .cal_start, .cdr_enable, .lock_probe, .lock_watch, .sequence_start, .prbs_pass, .wake_words
  );

  girta_calibration calibration (
      .clk_word, .reset_n, .start(cal_start), .settle_words, .data_word, .edge_word,
      .trim_d0(cal_trim_d0), .trim_d1(cal_trim_d1), .trim_e0(cal_trim_e0), .trim_e1(cal_trim_e1),
      .done(cal_done), .fail(cal_fail)
  );

  // CLOCK RECOVERY
  girta_phase_detector phase_detector (
      .data_word, .edge_within(edge_word[14:0]), .data_last, .edge_last, .early_count,
      .late_count, .disagree_count
  );

  girta_cdr cdr (
      .clk_word, .reset_n, .enable(cdr_enable), .freeze(cdr_freeze), .code_override,
      .code_manual, .clear_integral(sequence_start), .hold_votes, .edge_target, .early_count,
      .late_count, .proportional_shift, .integral_shift, .code, .pi_code_data, .pi_code_edge,
      .edge_offset, .frequency
  );

  girta_lock_detector lock_detector (
      .clk_word, .reset_n, .enable(cdr_enable), .probe_enable(lock_probe),
      .watch_enable(lock_watch), .early_count, .late_count, .disagree_count,
      .window_words(lock_window), .threshold(lock_threshold), .probe_offset, .probe_fraction,
      .probe_window, .loss_windows, .edge_offset, .edge_target, .hold_votes, .locked, .lock_lost,
      .probe_step, .probe_passed, .probe_count, .up_early, .up_late, .down_early, .down_late
  );

  // PRBS CHECKERS
  girta_prbs_checker #(.LENGTH(7), .TAP(6)) prbs7 (
      .clk_word, .reset_n, .data_word, .clear_errors(clear_prbs7_errors),
      .synced(prbs7_synced), .word_clean(prbs7_clean), .error_count(prbs7_errors)
  );

  girta_prbs_checker #(.LENGTH(31), .TAP(28)) prbs31 (
      .clk_word, .reset_n, .data_word, .clear_errors(clear_prbs31_errors),
      .synced(prbs31_synced), .word_clean(prbs31_clean), .error_count(prbs31_errors)
  );

  // SLICER AND ANALOG CONTROLS
  always_ff @(posedge clk_word or negedge reset_n)
    if (!reset_n) begin
      trim_d0   <= '0;
      trim_d1   <= '0;
      trim_e0   <= '0;
      trim_e1   <= '0;
      dc_preset <= 1'b1;
      dc_fast   <= 1'b0;
      dc_mid    <= 1'b0;
      mute      <= 1'b0;
    end else begin
      trim_d0   <= trim_override ? trim_manual_d0 : cal_trim_d0;
      trim_d1   <= trim_override ? trim_manual_d1 : cal_trim_d1;
      trim_e0   <= trim_override ? trim_manual_e0 : cal_trim_e0;
      trim_e1   <= trim_override ? trim_manual_e1 : cal_trim_e1;
      dc_preset <= analog_override ? analog_manual[0] : sequence_preset;
      dc_fast   <= analog_override ? analog_manual[1] : sequence_fast;
      dc_mid    <= analog_override ? analog_manual[3] : sequence_mid;
      mute      <= analog_override ? analog_manual[2] : sequence_mute;
    end

endmodule
