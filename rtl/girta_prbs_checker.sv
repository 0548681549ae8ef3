// Self-seeding PRBS checker for bit[n] = bit[n-TAP] xor bit[n-LENGTH].
module girta_prbs_checker #(
    parameter int LENGTH = 7,
    parameter int TAP    = 6
) (
    input  logic        clk_word,
    input  logic        reset_n,
    input  logic [15:0] data_word,
    input  logic        clear_errors,
    output logic        synced,
    output logic        word_clean,   // last word synced and free of errors
    output logic [15:0] error_count
);

  localparam int SYNC_WORDS = 4;      // error-free words before sync
  localparam int LOSS_WORDS = 4;      // bad words in a row before sync is dropped
  localparam int BAD_BITS   = 4;      // more errors than this make a bad word

  logic [LENGTH-1:0]    history;      // bit 0 the oldest
  logic [LENGTH-1:0]    history_next;
  logic [LENGTH+15:0]   sequence_bits;
  logic [15:0]          mismatch;
  logic [4:0]           errors;
  logic [2:0]           run;
  logic [2:0]           bad_run;
  logic [16:0]          error_sum;

  // PREDICTION
  // Before sync the history is loaded from the received bits, after sync it runs on its own,
  // so that one bit error counts once.
  always_comb begin
    sequence_bits               = '0;
    sequence_bits[LENGTH-1:0]   = history;
    for (int k = 0; k < 16; k++) begin
      mismatch[k] = sequence_bits[k] ^ sequence_bits[k+LENGTH-TAP] ^ data_word[k];
      sequence_bits[LENGTH+k] = synced ? sequence_bits[k] ^ sequence_bits[k+LENGTH-TAP] : data_word[k];
    end
    history_next = sequence_bits[LENGTH+15:16];

    errors = '0;
    for (int k = 0; k < 16; k++) errors = errors + 5'(mismatch[k]);
    error_sum = 17'(error_count) + 17'(errors);
  end

  // SYNC AND COUNT
  always_ff @(posedge clk_word or negedge reset_n)
    if (!reset_n) begin
      history     <= '0;
      synced      <= 1'b0;
      run         <= '0;
      bad_run     <= '0;
      word_clean  <= 1'b0;
      error_count <= '0;
    end else begin
      history    <= history_next;
      word_clean <= synced && errors == 5'd0;

      if (!synced) begin
        bad_run <= '0;
        if (errors != 5'd0 || history_next == '0) begin
          run <= '0;
        end else if (run == 3'(SYNC_WORDS - 1)) begin
          run         <= '0;
          synced      <= 1'b1;
          error_count <= '0;
        end else begin
          run <= run + 3'd1;
        end
      end else begin
        if (errors > 5'(BAD_BITS)) begin
          if (bad_run == 3'(LOSS_WORDS - 1)) begin
            synced  <= 1'b0;
            bad_run <= '0;
          end else begin
            bad_run <= bad_run + 3'd1;
          end
        end else begin
          bad_run <= '0;
        end
        error_count <= error_sum[16] ? 16'hffff : error_sum[15:0];
      end

      if (clear_errors) error_count <= '0;
    end

endmodule
