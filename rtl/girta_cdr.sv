// Bang-bang CDR loop filter driving the interpolator codes in Gray form.
module girta_cdr (
    input  logic               clk_word,
    input  logic               reset_n,
    input  logic               enable,
    input  logic               freeze,
    input  logic               code_override,
    input  logic [5:0]         code_manual,
    input  logic               clear_integral,
    input  logic               hold_votes,         // stored frequency alone moves the phase
    input  logic signed [4:0]  edge_target,        // codes from data + 16
    input  logic [4:0]         early_count,
    input  logic [4:0]         late_count,
    input  logic [3:0]         proportional_shift,
    input  logic [3:0]         integral_shift,
    output logic [5:0]         code,
    output logic [5:0]         pi_code_data,
    output logic [5:0]         pi_code_edge,
    output logic signed [4:0]  edge_offset,
    output logic signed [15:0] frequency
);

  localparam int FRACTION = 16;

  logic [21:0]        phase;             // code in [21:16], fraction below
  logic [21:0]        phase_next;
  logic signed [15:0] integral_next;
  logic signed [1:0]  vote;
  logic               transitions;       // at least one vote in this word
  logic signed [23:0] proportional_step;
  logic signed [23:0] integral_step;
  logic signed [23:0] integral_sum;
  logic signed [23:0] delta;
  logic [5:0]         code_next;
  logic [5:0]         manual_distance;
  logic [5:0]         code_change;
  logic signed [4:0]  edge_offset_next;

  function automatic logic [5:0] gray(input logic [5:0] binary);
    return binary ^ (binary >> 1);
  endfunction

  // VOTE AND GAINS
  always_comb begin
    if (hold_votes)                    vote = 2'sd0;
    else if (early_count > late_count) vote = 2'sd1;
    else if (late_count > early_count) vote = -2'sd1;
    else                               vote = 2'sd0;
    transitions = (early_count != 5'd0) || (late_count != 5'd0);

    proportional_step = (proportional_shift == 4'd0) ? 24'sd0 : 24'sd1 <<< (FRACTION - int'(proportional_shift));
    integral_step     = (integral_shift == 4'd0)     ? 24'sd0 : 24'sd1 <<< (FRACTION - int'(integral_shift));
  end

  // INTEGRAL PATH
  always_comb begin
    integral_sum = 24'(frequency);
    if (vote > 0)      integral_sum = integral_sum + integral_step;
    else if (vote < 0) integral_sum = integral_sum - integral_step;

    if (integral_sum > 24'sd32767)       integral_next = 16'sd32767;
    else if (integral_sum < -24'sd32767) integral_next = -16'sd32767;
    else                                 integral_next = 16'(integral_sum);
  end

  // PHASE ACCUMULATOR
  // Both paths together stay under one code a word, so the code moves at most one step. A word
  // without a transition leaves the phase alone, so the stored frequency cannot walk the code
  // while the data stop.
  always_comb begin
    delta = 24'(integral_next);
    if (vote > 0)      delta = delta + proportional_step;
    else if (vote < 0) delta = delta - proportional_step;
    if (delta > 24'sd65535)       delta = 24'sd65535;
    else if (delta < -24'sd65535) delta = -24'sd65535;

    manual_distance = code_manual - code;
    phase_next      = phase;
    if (code_override) begin
      if (manual_distance != 6'd0 && !manual_distance[5]) phase_next = phase + 22'(1 << FRACTION);
      else if (manual_distance[5])                         phase_next = phase - 22'(1 << FRACTION);
    end else if (enable && !freeze && transitions) begin
      phase_next = phase + 22'(delta);
    end
    code_next = phase_next[21:16];
  end

  // EDGE OFFSET
  // The offset steps only on a word where the data code does not step the same way, so the
  // edge code too moves at most one code a word.
  always_comb begin
    code_change      = code_next - code;
    edge_offset_next = edge_offset;
    if (edge_offset < edge_target && code_change != 6'd1)       edge_offset_next = edge_offset + 5'sd1;
    else if (edge_offset > edge_target && code_change != 6'd63) edge_offset_next = edge_offset - 5'sd1;
  end

  // REGISTERS
  always_ff @(posedge clk_word or negedge reset_n)
    if (!reset_n) begin
      phase        <= '0;
      frequency    <= '0;
      pi_code_data <= gray(6'd0);
      pi_code_edge <= gray(6'd16);
      edge_offset  <= '0;
    end else begin
      phase        <= phase_next;
      edge_offset  <= edge_offset_next;
      pi_code_data <= gray(code_next);
      pi_code_edge <= gray(code_next + 6'd16 + 6'(edge_offset_next));
      if (clear_integral)                           frequency <= '0;
      else if (enable && !freeze && !code_override) frequency <= integral_next;
    end

  assign code = phase[21:16];

endmodule
