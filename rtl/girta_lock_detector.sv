// Lock detector on a window of votes, confirmed by a probe of the sampling phase.
module girta_lock_detector (
    input  logic               clk_word,
    input  logic               reset_n,
    input  logic               enable,
    input  logic               probe_enable,      // LOCK, no failure
    input  logic               watch_enable,      // READY, no failure
    input  logic [4:0]         early_count,
    input  logic [4:0]         late_count,
    input  logic [4:0]         disagree_count,
    input  logic [7:0]         window_words,
    input  logic [7:0]         threshold,
    input  logic [3:0]         probe_offset,
    input  logic [3:0]         probe_fraction,    // sixteenths of a window's votes
    input  logic [7:0]         probe_window,
    input  logic [3:0]         loss_windows,
    input  logic signed [4:0]  edge_offset,
    output logic signed [4:0]  edge_target,
    output logic               hold_votes,
    output logic               locked,
    output logic               lock_lost,
    output logic [2:0]         probe_step,
    output logic               probe_passed,
    output logic [3:0]         probe_count,
    output logic [11:0]        up_early,
    output logic [11:0]        up_late,
    output logic [11:0]        down_early,
    output logic [11:0]        down_late
);

  localparam logic [2:0] ACQUIRE    = 3'd0;
  localparam logic [2:0] WALK_UP    = 3'd1;
  localparam logic [2:0] COUNT_UP   = 3'd2;
  localparam logic [2:0] WALK_DOWN  = 3'd3;
  localparam logic [2:0] COUNT_DOWN = 3'd4;
  localparam logic [2:0] RETURN     = 3'd5;
  localparam logic [2:0] LOCKED     = 3'd6;

  // A code change reaches the votes three words later (code register, slicers and both demux
  // stages), so every count and the release of the loop wait one word more than that.
  localparam logic [3:0] LATENCY = 4'd4;

  logic [7:0]         words;
  logic signed [13:0] balance;
  logic [12:0]        votes;
  logic signed [13:0] balance_next;
  logic [12:0]        votes_next;
  logic [12:0]        disagreements;
  logic [12:0]        disagreements_next;
  logic [13:0]        balance_size;
  logic               window_end;
  logic               judge;              // sums hold a whole window
  logic               window_pass;
  logic [3:0]         windows_failed;     // in a row, in READY

  logic [3:0]         settle;
  logic [7:0]         probe_words;
  logic [11:0]        early_sum;
  logic [11:0]        late_sum;
  logic [11:0]        early_next;
  logic [11:0]        late_next;
  logic               count_end;
  logic signed [4:0]  offset_up;
  logic               up_pass;
  logic               down_pass;

  // At least one vote a word, and the named side at least the fraction of them
  function automatic logic leans(input logic [11:0] side, input logic [11:0] other,
                                 input logic [3:0] fraction, input logic [7:0] minimum);
    logic [16:0] total;
    total = 17'(side) + 17'(other);
    return total >= 17'(minimum) && {1'b0, side, 4'b0000} >= total * 17'(fraction);
  endfunction

  // WINDOW RULE
  // A window is judged on the word after it ends, from the sums held in their registers, so
  // that the compare starts at a register rather than behind the vote count and the adders.
  // The probe start and lock_lost therefore come one word after the window's last vote.
  always_comb begin
    balance_next       = (judge ? '0 : balance) + 14'(early_count) - 14'(late_count);
    votes_next         = (judge ? '0 : votes) + 13'(early_count) + 13'(late_count);
    disagreements_next = (judge ? '0 : disagreements) + 13'(disagree_count);
    balance_size       = balance[13] ? 14'(-balance) : 14'(balance);
    window_end         = 9'(words) + 9'd1 >= 9'(window_words);
    window_pass        = balance_size <= 14'(threshold) && votes >= 13'(window_words)
                         && {disagreements, 3'b000} <= 16'(votes);
  end

  // Balanced votes alone also appear when the data samples sit on the crossings or the slicers
  // see only noise. A window therefore needs one vote a word, and at most one edge sample in
  // eight votes that differs from two equal neighbours. It only opens the probe, since residual
  // offsets of opposite sign on d0 and d1 leave no disagreements on the crossings either.
  always_ff @(posedge clk_word or negedge reset_n)
    if (!reset_n) begin
      words          <= '0;
      balance        <= '0;
      votes          <= '0;
      disagreements  <= '0;
      judge          <= 1'b0;
      windows_failed <= '0;
      lock_lost      <= 1'b0;
    end else if (!enable || hold_votes) begin
      words          <= '0;
      balance        <= '0;
      votes          <= '0;
      disagreements  <= '0;
      judge          <= 1'b0;
      windows_failed <= '0;
      if (!enable) lock_lost <= 1'b0;
    end else begin
      words         <= window_end ? '0 : words + 8'd1;
      balance       <= balance_next;
      votes         <= votes_next;
      disagreements <= disagreements_next;
      judge         <= window_end;

      // JUDGE THE LAST WINDOW
      if (judge) begin
        if (window_pass || !watch_enable) windows_failed <= '0;
        else if (windows_failed != 4'd15) windows_failed <= windows_failed + 4'd1;
        if (watch_enable && !window_pass && loss_windows != 4'd0
            && 5'(windows_failed) + 5'd1 >= 5'(loss_windows))
          lock_lost <= 1'b1;
      end
    end

  // PROBE
  always_comb begin
    early_next = early_sum + 12'(early_count);
    late_next  = late_sum + 12'(late_count);
    count_end  = 9'(probe_words) + 9'd1 >= 9'(probe_window);
    offset_up  = 5'(probe_offset);
    up_pass    = leans(up_late, up_early, probe_fraction, probe_window);
    down_pass  = leans(down_early, down_late, probe_fraction, probe_window);

    case (probe_step)
      WALK_UP, COUNT_UP:     edge_target = offset_up;
      WALK_DOWN, COUNT_DOWN: edge_target = -offset_up;
      default:               edge_target = '0;
    endcase
    hold_votes = probe_step != ACQUIRE && probe_step != LOCKED;
    locked     = probe_step == LOCKED && !lock_lost;
  end

  // With the edge code above data + 16 the edge samples fall after a centred crossing and the
  // votes turn late, below it they turn early. On the crossings the edge samples stay inside
  // the eye and the votes barely move.
  always_ff @(posedge clk_word or negedge reset_n)
    if (!reset_n) begin
      probe_step   <= ACQUIRE;
      settle       <= '0;
      probe_words  <= '0;
      early_sum    <= '0;
      late_sum     <= '0;
      probe_passed <= 1'b0;
      probe_count  <= '0;
      up_early     <= '0;
      up_late      <= '0;
      down_early   <= '0;
      down_late    <= '0;
    end else if (!enable) begin
      probe_step   <= ACQUIRE;
      settle       <= '0;
      probe_words  <= '0;
      early_sum    <= '0;
      late_sum     <= '0;
      probe_passed <= 1'b0;
      probe_count  <= '0;
      up_early     <= '0;
      up_late      <= '0;
      down_early   <= '0;
      down_late    <= '0;
    end else begin
      case (probe_step)
        ACQUIRE:
          if (probe_enable && judge && window_pass) begin
            probe_step <= WALK_UP;
            settle     <= '0;
            if (probe_count != 4'd15) probe_count <= probe_count + 4'd1;
          end

        WALK_UP, WALK_DOWN:
          if (!probe_enable) begin
            probe_step <= RETURN;
            settle     <= '0;
          end else if (edge_offset != edge_target) begin
            settle <= '0;
          end else if (settle + 4'd1 < LATENCY) begin
            settle <= settle + 4'd1;
          end else begin
            probe_step  <= probe_step + 3'd1;
            probe_words <= '0;
            early_sum   <= '0;
            late_sum    <= '0;
          end

        COUNT_UP, COUNT_DOWN:
          if (!probe_enable) begin
            probe_step <= RETURN;
            settle     <= '0;
          end else if (count_end) begin
            probe_step <= probe_step + 3'd1;
            settle     <= '0;
            if (probe_step == COUNT_UP) begin
              up_early <= early_next;
              up_late  <= late_next;
            end else begin
              down_early <= early_next;
              down_late  <= late_next;
            end
          end else begin
            probe_words <= probe_words + 8'd1;
            early_sum   <= early_next;
            late_sum    <= late_next;
          end

        // A probe cut short by a failure is judged as failed.
        RETURN:
          if (edge_offset != 5'sd0) begin
            settle <= '0;
          end else if (settle + 4'd1 < LATENCY) begin
            settle <= settle + 4'd1;
          end else begin
            probe_passed <= probe_enable && up_pass && down_pass;
            probe_step   <= probe_enable && up_pass && down_pass ? LOCKED : ACQUIRE;
          end

        default: ;
      endcase
    end

endmodule
