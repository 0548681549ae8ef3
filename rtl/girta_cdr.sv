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
  logic               tracking;          // the votes move the phase
  logic signed [23:0] proportional_step;
  logic signed [23:0] proportional_step_next;
  logic signed [23:0] integral_step_next;
  logic signed [15:0] frequency_next;
  logic signed [15:0] frequency_raised;  // frequency plus one integral step, saturated
  logic signed [15:0] frequency_lowered; // frequency less one integral step, saturated
  logic [5:0]         manual_distance;
  logic [21:0]        phase_still;
  logic signed [15:0] integral_up;
  logic signed [15:0] integral_zero;
  logic signed [15:0] integral_down;
  logic [21:0]        phase_up;
  logic [21:0]        phase_zero;
  logic [21:0]        phase_down;
  logic signed [4:0]  offset_still;
  logic signed [4:0]  offset_up;
  logic signed [4:0]  offset_zero;
  logic signed [4:0]  offset_down;
  logic signed [4:0]  edge_offset_next;
  logic [5:0]         edge_still;        // binary edge codes
  logic [5:0]         edge_up;
  logic [5:0]         edge_zero;
  logic [5:0]         edge_down;
  logic [5:0]         edge_code_next;

  function automatic logic [5:0] gray(input logic [5:0] binary);
    return binary ^ (binary >> 1);
  endfunction

  // INTEGRAL PATH
  function automatic logic signed [15:0] integrate(input logic signed [15:0] stored,
                                                   input logic signed [1:0] step_vote,
                                                   input logic signed [23:0] step);
    logic signed [23:0] sum;
    sum = 24'(stored);
    if (step_vote > 0)      sum = sum + step;
    else if (step_vote < 0) sum = sum - step;
    if (sum > 24'sd32767)       return 16'sd32767;
    else if (sum < -24'sd32767) return -16'sd32767;
    return 16'(sum);
  endfunction

  // PHASE ACCUMULATOR
  // Both paths together stay under one code a word, so the code moves at most one step. The
  // integral is saturated at 32767 and a step is at most 32768, so delta needs no clamp.
  function automatic logic [21:0] advance(input logic [21:0] from, input logic signed [15:0] integral,
                                          input logic signed [1:0] step_vote,
                                          input logic signed [23:0] step);
    logic signed [23:0] delta;
    delta = 24'(integral);
    if (step_vote > 0)      delta = delta + step;
    else if (step_vote < 0) delta = delta - step;
    return from + 22'(delta);
  endfunction

  // EDGE OFFSET
  // The offset steps only on a word where the data code does not step the same way, so the
  // edge code too moves at most one code a word.
  function automatic logic signed [4:0] walk(input logic [5:0] code_next, input logic [5:0] code_now,
                                             input logic signed [4:0] offset,
                                             input logic signed [4:0] target);
    logic [5:0] change;
    change = code_next - code_now;
    if (offset < target && change != 6'd1)       return offset + 5'sd1;
    else if (offset > target && change != 6'd63) return offset - 5'sd1;
    return offset;
  endfunction

  // VOTE AND GAINS
  always_comb begin
    if (hold_votes)                    vote = 2'sd0;
    else if (early_count > late_count) vote = 2'sd1;
    else if (late_count > early_count) vote = -2'sd1;
    else                               vote = 2'sd0;
    transitions = (early_count != 5'd0) || (late_count != 5'd0);
  end

  // The gains are static register fields. Their steps are taken a word ahead, the proportional
  // step into its register and the integral step into the integral's candidates, so the shifter
  // stays out of the loop filter's path. A gain write takes effect a word later.
  always_comb begin
    proportional_step_next = (proportional_shift == 4'd0) ? 24'sd0 : 24'sd1 <<< (FRACTION - int'(proportional_shift));
    integral_step_next     = (integral_shift == 4'd0)     ? 24'sd0 : 24'sd1 <<< (FRACTION - int'(integral_shift));
  end

  // CANDIDATES
  // The next state is formed for each of the three votes while the votes are counted, and the
  // vote only selects among them, because the count and the loop filter in series do not fit in
  // one word at the slow corner. A word without a transition leaves the phase alone, so the
  // stored frequency cannot walk the code while the data stop.
  always_comb begin
    manual_distance = code_manual - code;
    phase_still     = phase;
    if (code_override) begin
      if (manual_distance != 6'd0 && !manual_distance[5]) phase_still = phase + 22'(1 << FRACTION);
      else if (manual_distance[5])                         phase_still = phase - 22'(1 << FRACTION);
    end

    integral_up   = frequency_raised;
    integral_zero = frequency;
    integral_down = frequency_lowered;
    phase_up      = advance(phase, integral_up, 2'sd1, proportional_step);
    phase_zero    = advance(phase, integral_zero, 2'sd0, proportional_step);
    phase_down    = advance(phase, integral_down, -2'sd1, proportional_step);

    offset_still = walk(phase_still[21:16], code, edge_offset, edge_target);
    offset_up    = walk(phase_up[21:16], code, edge_offset, edge_target);
    offset_zero  = walk(phase_zero[21:16], code, edge_offset, edge_target);
    offset_down  = walk(phase_down[21:16], code, edge_offset, edge_target);

    edge_still = phase_still[21:16] + 6'd16 + 6'(offset_still);
    edge_up    = phase_up[21:16] + 6'd16 + 6'(offset_up);
    edge_zero  = phase_zero[21:16] + 6'd16 + 6'(offset_zero);
    edge_down  = phase_down[21:16] + 6'd16 + 6'(offset_down);
  end

  // SELECTION BY THE VOTE
  always_comb begin
    tracking = !code_override && enable && !freeze && transitions;
    if (vote > 0)      integral_next = integral_up;
    else if (vote < 0) integral_next = integral_down;
    else               integral_next = integral_zero;

    if (tracking && vote > 0) begin
      phase_next       = phase_up;
      edge_offset_next = offset_up;
      edge_code_next   = edge_up;
    end else if (tracking && vote < 0) begin
      phase_next       = phase_down;
      edge_offset_next = offset_down;
      edge_code_next   = edge_down;
    end else if (tracking) begin
      phase_next       = phase_zero;
      edge_offset_next = offset_zero;
      edge_code_next   = edge_zero;
    end else begin
      phase_next       = phase_still;
      edge_offset_next = offset_still;
      edge_code_next   = edge_still;
    end
  end

  // REGISTERS
  // The integral's next values one step up and down are formed from the value that frequency
  // takes, with the step that the step register takes, so the loop filter's path starts at them.
  always_comb begin
    if (clear_integral)                           frequency_next = '0;
    else if (enable && !freeze && !code_override) frequency_next = integral_next;
    else                                          frequency_next = frequency;
  end

  always_ff @(posedge clk_word or negedge reset_n)
    if (!reset_n) begin
      phase             <= '0;
      frequency         <= '0;
      frequency_raised  <= '0;
      frequency_lowered <= '0;
      proportional_step <= '0;
      pi_code_data      <= gray(6'd0);
      pi_code_edge      <= gray(6'd16);
      edge_offset       <= '0;
    end else begin
      phase             <= phase_next;
      edge_offset       <= edge_offset_next;
      pi_code_data      <= gray(phase_next[21:16]);
      pi_code_edge      <= gray(edge_code_next);
      frequency         <= frequency_next;
      frequency_raised  <= integrate(frequency_next, 2'sd1, integral_step_next);
      frequency_lowered <= integrate(frequency_next, -2'sd1, integral_step_next);
      proportional_step <= proportional_step_next;
    end

  assign code = phase[21:16];

endmodule
