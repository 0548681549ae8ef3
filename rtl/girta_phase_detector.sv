// Alexander phase detector counting early and late votes over one word.
module girta_phase_detector (
    input  logic [15:0] data_word,
    input  logic [14:0] edge_within,   // edges between the bits of this word
    input  logic        data_last,
    input  logic        edge_last,
    output logic [4:0]  early_count,
    output logic [4:0]  late_count,
    output logic [4:0]  disagree_count    // edge unlike two equal neighbours
);

  logic [16:0] data_bits;
  logic [15:0] edge_bits;
  logic [15:0] early;
  logic [15:0] late;
  logic [15:0] disagree;

  assign data_bits = {data_word, data_last};
  assign edge_bits = {edge_within, edge_last};

  // An edge sample equal to the earlier bit means the transition came after it, so the
  // clock is early and the code must rise.
  always_comb
    for (int k = 0; k < 16; k++) begin
      early[k] = (data_bits[k] != data_bits[k+1]) && (edge_bits[k] == data_bits[k]);
      late[k]  = (data_bits[k] != data_bits[k+1]) && (edge_bits[k] == data_bits[k+1]);
      disagree[k] = (data_bits[k] == data_bits[k+1]) && (edge_bits[k] != data_bits[k]);
    end

  always_comb begin
    early_count    = '0;
    late_count     = '0;
    disagree_count = '0;
    for (int k = 0; k < 16; k++) begin
      early_count    = early_count + 5'(early[k]);
      late_count     = late_count + 5'(late[k]);
      disagree_count = disagree_count + 5'(disagree[k]);
    end
  end

endmodule
