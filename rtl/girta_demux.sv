// Eight-to-sixteen demultiplexer whose first stage runs on clk_hs.
module girta_demux (
    input  logic        clk_hs,
    input  logic        reset_hs_n,
    input  logic        clk_word,
    input  logic        reset_word_n,
    input  logic        word_phase,
    input  logic [7:0]  data_in,
    input  logic [7:0]  edge_in,
    output logic [15:0] data_word,
    output logic [15:0] edge_word,
    output logic        data_last,     // bit 15 of the previous word
    output logic        edge_last
);

  logic [7:0]  data_first;
  logic [7:0]  edge_first;
  logic [15:0] data_pair;
  logic [15:0] edge_pair;

  // CLK_HS STAGE
  // The pair loads only on the clk_hs edge where clk_word falls, so it is stable a full clk_hs
  // period before clk_word rises and the word register never races the first stage.
  always_ff @(posedge clk_hs or negedge reset_hs_n)
    if (!reset_hs_n) begin
      data_first <= '0;
      edge_first <= '0;
      data_pair  <= '0;
      edge_pair  <= '0;
    end else begin
      data_first <= data_in;
      edge_first <= edge_in;
      if (word_phase) begin
        data_pair <= {data_in, data_first};
        edge_pair <= {edge_in, edge_first};
      end
    end

  // WORD STAGE
  always_ff @(posedge clk_word or negedge reset_word_n)
    if (!reset_word_n) begin
      data_word <= '0;
      edge_word <= '0;
      data_last <= 1'b0;
      edge_last <= 1'b0;
    end else begin
      data_word <= data_pair;
      edge_word <= edge_pair;
      data_last <= data_word[15];
      edge_last <= edge_word[15];
    end

endmodule
