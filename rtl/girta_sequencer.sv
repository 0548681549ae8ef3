// Wake-up sequencer from DC-loop preset to a PRBS pass.
module girta_sequencer (
    input  logic        clk_word,
    input  logic        reset_n,
    input  logic        start,
    input  logic        prbs7_select,
    input  logic        trim_override,
    input  logic [15:0] preset_words,
    input  logic [15:0] fast_words,
    input  logic [15:0] mid_words,
    input  logic [15:0] cal_timeout,
    input  logic [15:0] balance_timeout,
    input  logic [15:0] lock_timeout,
    input  logic [15:0] prbs_timeout,
    input  logic [15:0] prbs_words,
    input  logic [7:0]  settle_words,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic [15:0] data_word,
    input  logic        locked,
    input  logic        lock_lost,
    input  logic        prbs7_clean,
    input  logic        prbs31_clean,
    output logic [3:0]  state,
    output logic [2:0]  fail,
    output logic        dc_preset,
    output logic        dc_fast,
    output logic        dc_mid,
    output logic        mute,
    output logic        cal_start,
    output logic        cdr_enable,
    output logic        lock_probe,     // LOCK, no failure
    output logic        lock_watch,     // READY, no failure
    output logic        sequence_start,
    output logic        prbs_pass,
    output logic [15:0] wake_words
);

  localparam logic [3:0] IDLE      = 4'd0;
  localparam logic [3:0] PRESET    = 4'd1;
  localparam logic [3:0] FAST      = 4'd2;
  localparam logic [3:0] MID       = 4'd3;
  localparam logic [3:0] CALIBRATE = 4'd4;
  localparam logic [3:0] BALANCE   = 4'd5;
  localparam logic [3:0] LOCK      = 4'd6;
  localparam logic [3:0] PRBS      = 4'd7;
  localparam logic [3:0] READY     = 4'd8;

  localparam logic [2:0] FAIL_NONE        = 3'd0;
  localparam logic [2:0] FAIL_CALIBRATION = 3'd1;
  localparam logic [2:0] FAIL_BALANCE     = 3'd2;
  localparam logic [2:0] FAIL_LOCK        = 3'd3;
  localparam logic [2:0] FAIL_PRBS        = 3'd4;
  localparam logic [2:0] FAIL_LOCK_LOST   = 3'd5;

  // BALANCE passes on two consecutive balanced windows. A loop that still pulls the level leaves
  // a slicer near the edge of the band, where one window passes now and then by the pattern's own
  // spread, and the second window squares that chance. The band cannot be narrower, because a data
  // slicer that samples on the crossings sees up to 75% ones from a few mV of DC error.
  localparam int BALANCE_WINDOW = 8;   // words, 64 samples of each data slicer
  localparam int BALANCE_LOW    = 16;  // ones out of 64
  localparam int BALANCE_HIGH   = 48;

  logic        start_last;
  logic [3:0]  state_next;
  logic [2:0]  fail_next;
  logic [15:0] step_words;
  logic [7:0]  balance_wait;
  logic [2:0]  balance_index;
  logic [6:0]  ones_d0;
  logic [6:0]  ones_d1;
  logic [6:0]  ones_d0_total;
  logic [6:0]  ones_d1_total;
  logic        balance_window_end;
  logic        window_balanced;
  logic        window_balanced_last;  // the window before, in this BALANCE step
  logic        balanced;
  logic [15:0] prbs_run;
  logic        prbs_clean;

  function automatic logic step_over(input logic [15:0] words, input logic [15:0] limit);
    return 17'(words) + 17'd1 >= 17'(limit);
  endfunction

  assign sequence_start = start && !start_last;
  assign lock_probe     = state == LOCK && fail == FAIL_NONE;
  assign lock_watch     = state == READY && fail == FAIL_NONE;
  assign prbs_clean     = prbs7_select ? prbs7_clean : prbs31_clean;
  assign prbs_pass      = prbs_run >= ((prbs_words == 16'd0) ? 16'd1 : prbs_words);

  // BALANCE OF THE DATA SLICERS
  always_comb begin
    ones_d0_total = ones_d0;
    ones_d1_total = ones_d1;
    for (int k = 0; k < 8; k++) begin
      ones_d0_total = ones_d0_total + 7'(data_word[2*k]);
      ones_d1_total = ones_d1_total + 7'(data_word[2*k+1]);
    end
    balance_window_end = state == BALANCE && balance_wait == 8'd0
                         && balance_index == 3'(BALANCE_WINDOW - 1);
    window_balanced = balance_window_end
                      && ones_d0_total >= 7'(BALANCE_LOW) && ones_d0_total <= 7'(BALANCE_HIGH)
                      && ones_d1_total >= 7'(BALANCE_LOW) && ones_d1_total <= 7'(BALANCE_HIGH);
    balanced = window_balanced && window_balanced_last;
  end

  // NEXT STEP
  always_comb begin
    state_next = state;
    fail_next  = fail;
    if (!start) begin
      state_next = IDLE;
    end else if (sequence_start) begin
      state_next = PRESET;
      fail_next  = FAIL_NONE;
    end else if (fail == FAIL_NONE) begin
      case (state)
        PRESET:
          if (step_over(step_words, preset_words)) state_next = FAST;
        FAST:
          if (step_over(step_words, fast_words)) state_next = MID;
        MID:
          if (step_over(step_words, mid_words)) state_next = CALIBRATE;
        CALIBRATE:
          if (trim_override)                           state_next = BALANCE;
          else if (cal_done && cal_fail)               fail_next  = FAIL_CALIBRATION;
          else if (cal_done)                           state_next = BALANCE;
          else if (step_over(step_words, cal_timeout)) fail_next  = FAIL_CALIBRATION;
        BALANCE:
          if (balanced)                                    state_next = LOCK;
          else if (step_over(step_words, balance_timeout)) fail_next  = FAIL_BALANCE;
        LOCK:
          if (locked)                                   state_next = PRBS;
          else if (step_over(step_words, lock_timeout)) fail_next  = FAIL_LOCK;
        PRBS:
          if (prbs_pass)                                state_next = READY;
          else if (step_over(step_words, prbs_timeout)) fail_next  = FAIL_PRBS;
        READY:
          if (lock_lost) fail_next = FAIL_LOCK_LOST;
        default: ;
      endcase
    end
  end

  // Calibration starts on the edge that enters its step, so its done flag of a former run is
  // already cleared when the step first looks at it.
  assign cal_start = state_next == CALIBRATE && state != CALIBRATE && !trim_override;

  // STATE REGISTERS
  always_ff @(posedge clk_word or negedge reset_n)
    if (!reset_n) begin
      start_last <= 1'b0;
      state      <= IDLE;
      fail       <= FAIL_NONE;
      step_words <= '0;
      wake_words <= '0;
      dc_preset  <= 1'b1;
      dc_fast    <= 1'b0;
      dc_mid     <= 1'b0;
      mute       <= 1'b0;
      cdr_enable <= 1'b0;
    end else begin
      start_last <= start;
      state      <= state_next;
      fail       <= fail_next;

      if (state_next != state || sequence_start) step_words <= '0;
      else if (step_words != 16'hffff)            step_words <= step_words + 16'd1;

      if (sequence_start)
        wake_words <= '0;
      else if (state != IDLE && state != READY && fail == FAIL_NONE && wake_words != 16'hffff)
        wake_words <= wake_words + 16'd1;

      dc_preset  <= state_next == IDLE || state_next == PRESET;
      dc_fast    <= state_next == FAST;
      dc_mid     <= state_next == MID;
      mute       <= state_next == CALIBRATE;
      cdr_enable <= state_next == LOCK || state_next == PRBS || state_next == READY;
    end

  // BALANCE WINDOWS
  always_ff @(posedge clk_word or negedge reset_n)
    if (!reset_n) begin
      balance_wait         <= '0;
      balance_index        <= '0;
      ones_d0              <= '0;
      ones_d1              <= '0;
      window_balanced_last <= 1'b0;
    end else if (state != BALANCE) begin
      balance_wait         <= settle_words;
      balance_index        <= '0;
      ones_d0              <= '0;
      ones_d1              <= '0;
      window_balanced_last <= 1'b0;
    end else if (balance_wait != 8'd0) begin
      balance_wait <= balance_wait - 8'd1;
    end else if (balance_window_end) begin
      balance_index        <= '0;
      ones_d0              <= '0;
      ones_d1              <= '0;
      window_balanced_last <= window_balanced;
    end else begin
      balance_index <= balance_index + 3'd1;
      ones_d0       <= ones_d0_total;
      ones_d1       <= ones_d1_total;
    end

  // PRBS RUN
  always_ff @(posedge clk_word or negedge reset_n)
    if (!reset_n)                                                      prbs_run <= '0;
    else if ((state != PRBS && state != READY) || fail != FAIL_NONE)   prbs_run <= '0;
    else if (!prbs_clean)                                              prbs_run <= '0;
    else if (prbs_run != 16'hffff)                                     prbs_run <= prbs_run + 16'd1;

endmodule
