// Lock detector on the balance of early and late votes over a window of words.
module girta_lock_detector (
    input  logic       clk_word,
    input  logic       reset_n,
    input  logic       enable,
    input  logic [4:0] early_count,
    input  logic [4:0] late_count,
    input  logic [4:0] disagree_count,
    input  logic [7:0] window_words,
    input  logic [7:0] threshold,
    output logic       locked
);

  logic [7:0]         words;
  logic signed [13:0] balance;
  logic [12:0]        votes;
  logic signed [13:0] balance_next;
  logic [12:0]        votes_next;
  logic [12:0]        disagreements;
  logic [12:0]        disagreements_next;
  logic [13:0]        balance_size;
  logic               window_end;

  always_comb begin
    balance_next       = balance + 14'(early_count) - 14'(late_count);
    votes_next         = votes + 13'(early_count) + 13'(late_count);
    disagreements_next = disagreements + 13'(disagree_count);
    balance_size       = balance_next[13] ? 14'(-balance_next) : 14'(balance_next);
    window_end         = 9'(words) + 9'd1 >= 9'(window_words);
  end

  // Balanced votes alone also appear when the data samples sit on the crossings or the slicers
  // see only noise. A window therefore needs one vote a word, and at most one edge sample in
  // eight votes that differs from two equal neighbours, which only a centred clock gives.
  always_ff @(posedge clk_word or negedge reset_n)
    if (!reset_n) begin
      words         <= '0;
      balance       <= '0;
      votes         <= '0;
      disagreements <= '0;
      locked        <= 1'b0;
    end else if (!enable) begin
      words         <= '0;
      balance       <= '0;
      votes         <= '0;
      disagreements <= '0;
      locked        <= 1'b0;
    end else if (window_end) begin
      words         <= '0;
      balance       <= '0;
      votes         <= '0;
      disagreements <= '0;
      locked        <= balance_size <= 14'(threshold) && votes_next >= 13'(window_words)
                       && {disagreements_next, 3'b000} <= 16'(votes_next);
    end else begin
      words         <= words + 8'd1;
      balance       <= balance_next;
      votes         <= votes_next;
      disagreements <= disagreements_next;
    end

endmodule
