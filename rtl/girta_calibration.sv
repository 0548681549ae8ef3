// Successive-approximation offset calibration of the four slicers in parallel.
module girta_calibration (
    input  logic        clk_word,
    input  logic        reset_n,
    input  logic        start,
    input  logic [7:0]  settle_words,
    input  logic [15:0] data_word,
    input  logic [15:0] edge_word,
    output logic [5:0]  trim_d0,
    output logic [5:0]  trim_d1,
    output logic [5:0]  trim_e0,
    output logic [5:0]  trim_e1,
    output logic        done,
    output logic        fail          // a trim at its end with its slicer still one-sided
);

  localparam int STEPS       = 6;     // sign, then magnitude bits 4 to 0
  localparam int STEP_WORDS  = 8;     // 64 samples of each slicer
  localparam int HALF_COUNT  = 32;
  localparam int SIDED_COUNT = 56;    // 7 in 8 samples on the side the trim corrects

  logic [2:0] step;
  logic [7:0] wait_words;
  logic [2:0] word_index;
  logic [6:0] ones [4];
  logic [6:0] ones_total [4];
  logic [5:0] trim [4];
  logic [5:0] trim_next [4];
  logic [3:0] one_sided;
  logic       busy;

  // SAMPLES OF THIS WORD
  always_comb
    for (int slicer = 0; slicer < 4; slicer++) begin
      ones_total[slicer] = ones[slicer];
      for (int k = 0; k < 8; k++)
        case (slicer)
          0:       ones_total[slicer] = ones_total[slicer] + 7'(data_word[2*k]);
          1:       ones_total[slicer] = ones_total[slicer] + 7'(data_word[2*k+1]);
          2:       ones_total[slicer] = ones_total[slicer] + 7'(edge_word[2*k]);
          default: ones_total[slicer] = ones_total[slicer] + 7'(edge_word[2*k+1]);
        endcase
    end

  // STEP DECISION
  // Mostly ones means the threshold sits low, so the sign bit (which raises it) is set. A
  // magnitude bit stays while the slicer still leans the way the sign corrects.
  always_comb
    for (int slicer = 0; slicer < 4; slicer++) begin
      trim_next[slicer] = trim[slicer];
      one_sided[slicer] = 1'b0;
      if (step == 3'd0) begin
        trim_next[slicer] = {ones_total[slicer] > 7'(HALF_COUNT), 5'b10000};
      end else begin
        if (!(trim[slicer][5] ? ones_total[slicer] > 7'(HALF_COUNT) : ones_total[slicer] < 7'(HALF_COUNT)))
          trim_next[slicer][3'd5 - step] = 1'b0;
        if (step != 3'(STEPS - 1))
          trim_next[slicer][3'd4 - step] = 1'b1;
        else
          // Noise dithers a slicer left a few mV off, so "one-sided" is 7 in 8, not 64 in 64.
          one_sided[slicer] = trim_next[slicer][4:0] == 5'd31
                              && (trim[slicer][5] ? ones_total[slicer] >= 7'(SIDED_COUNT)
                                                  : ones_total[slicer] <= 7'(64 - SIDED_COUNT));
      end
    end

  // SEARCH
  always_ff @(posedge clk_word or negedge reset_n)
    if (!reset_n) begin
      step       <= '0;
      wait_words <= '0;
      word_index <= '0;
      busy       <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
      for (int slicer = 0; slicer < 4; slicer++) begin
        ones[slicer] <= '0;
        trim[slicer] <= '0;
      end
    end else if (start) begin
      step       <= '0;
      wait_words <= settle_words;
      word_index <= '0;
      busy       <= 1'b1;
      done       <= 1'b0;
      fail       <= 1'b0;
      for (int slicer = 0; slicer < 4; slicer++) begin
        ones[slicer] <= '0;
        trim[slicer] <= '0;
      end
    end else if (busy) begin
      if (wait_words != 8'd0) begin
        wait_words <= wait_words - 8'd1;
      end else if (word_index != 3'(STEP_WORDS - 1)) begin
        word_index <= word_index + 3'd1;
        for (int slicer = 0; slicer < 4; slicer++) ones[slicer] <= ones_total[slicer];
      end else begin
        word_index <= '0;
        wait_words <= settle_words;
        step       <= step + 3'd1;
        for (int slicer = 0; slicer < 4; slicer++) begin
          ones[slicer] <= '0;
          trim[slicer] <= trim_next[slicer];
        end
        if (step == 3'(STEPS - 1)) begin
          busy <= 1'b0;
          done <= 1'b1;
          fail <= |one_sided;
        end
      end
    end

  assign trim_d0 = trim[0];
  assign trim_d1 = trim[1];
  assign trim_e0 = trim[2];
  assign trim_e1 = trim[3];

endmodule
