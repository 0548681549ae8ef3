// Word clock divider and reset synchronisers for both clocks.
module girta_clock (
    input  logic clk_hs,
    input  logic rst_n,
    output logic clk_word,
    output logic word_phase,    // clk_word level ahead of the next clk_hs edge
    output logic reset_hs_n,
    output logic reset_word_n
);

  logic [1:0] hs_sync;
  logic [1:0] word_sync;
  logic       toggle;

  // RESET RELEASE ON CLK_HS
  always_ff @(posedge clk_hs or negedge rst_n)
    if (!rst_n) hs_sync <= 2'b00;
    else        hs_sync <= {hs_sync[0], 1'b1};

  assign reset_hs_n = hs_sync[1];

  // DIVIDE BY TWO
  always_ff @(posedge clk_hs or negedge reset_hs_n)
    if (!reset_hs_n) toggle <= 1'b0;
    else             toggle <= ~toggle;

  assign word_phase = toggle;

  // CLOCK DRIVER
  // clk_word leaves the divider through a buffer cell of its own, because the clock-tree builder
  // crashes on a generated clock at a register output.
`ifdef SYNTHESIS
  BUFx4_ASAP7_75t_L word_driver (.A(toggle), .Y(clk_word));
`else
  assign clk_word = toggle;
`endif

  // RESET RELEASE ON CLK_WORD
  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) word_sync <= 2'b00;
    else        word_sync <= {word_sync[0], 1'b1};

  assign reset_word_n = word_sync[1];

endmodule
