`timescale 1ps/1ps
module logic_reset_tb;

  localparam int HALF_PERIOD = 320;      // clk_hs at 1.5625 GHz
  localparam int PRESET_WORDS_ADDRESS = 6'h01;
  localparam int PRESET_WORDS_RESET   = 32;
  localparam int FAST_WORDS_ADDRESS   = 6'h02;
  localparam int ANALOG_ADDRESS       = 6'h0d;
  localparam int MID_WORDS_ADDRESS    = 6'h0f;
  localparam int MID_WORDS_TEST       = 9;
  localparam int MID_STATE            = 3;

  logic        clk_hs;
  logic        rst_n;
  logic [7:0]  data_in;
  logic [7:0]  edge_in;
  logic [5:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_write;
  logic        reg_read;
  logic [15:0] reg_rdata;
  logic [5:0]  pi_code_data;
  logic [5:0]  pi_code_edge;
  logic [5:0]  trim_d0;
  logic [5:0]  trim_d1;
  logic [5:0]  trim_e0;
  logic [5:0]  trim_e1;
  logic        dc_preset;
  logic        dc_fast;
  logic        dc_mid;
  logic        mute;
  logic [15:0] word;
  logic        word_valid;
  logic [3:0]  state;
  logic [2:0]  fail;
  logic        clk_word;

  integer seed = 7;
  integer unknown_bits = 0;
  integer word_edges = 0;
  integer preset_words_read = -1;
  integer mid_high = 0;
  integer mid_state_words = 0;
  logic   running = 1'b0;

  girta_logic dut (.*);

  function automatic integer count_unknown(input logic [127:0] bits, input integer width);
    integer count = 0;
    for (int k = 0; k < width; k++)
      if (bits[k] !== 1'b0 && bits[k] !== 1'b1) count++;
    return count;
  endfunction

  function automatic integer outputs_unknown();
    return count_unknown(128'(reg_rdata), 16) + count_unknown(128'(pi_code_data), 6)
           + count_unknown(128'(pi_code_edge), 6) + count_unknown(128'(trim_d0), 6)
           + count_unknown(128'(trim_d1), 6) + count_unknown(128'(trim_e0), 6)
           + count_unknown(128'(trim_e1), 6) + count_unknown(128'(dc_preset), 1)
           + count_unknown(128'(dc_fast), 1) + count_unknown(128'(dc_mid), 1)
           + count_unknown(128'(mute), 1)
           + count_unknown(128'(word), 16) + count_unknown(128'(word_valid), 1)
           + count_unknown(128'(state), 4) + count_unknown(128'(fail), 3)
           + count_unknown(128'(clk_word), 1);
  endfunction

  // CLOCK AND DATA
  always #HALF_PERIOD if (running) clk_hs = ~clk_hs;

  always @(negedge clk_hs) begin
    data_in <= 8'($random(seed));
    edge_in <= 8'($random(seed));
  end

  always @(posedge clk_word) word_edges++;

  task automatic word_cycles(input integer count);
    repeat (count) @(negedge clk_word);
  endtask

  task automatic write_register(input logic [5:0] address, input logic [15:0] value);
    @(negedge clk_hs);
    while (clk_word !== 1'b0) @(negedge clk_hs);
    reg_addr  = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(posedge clk_word);
    @(negedge clk_hs);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [5:0] address);
    @(negedge clk_hs);
    while (clk_word !== 1'b0) @(negedge clk_hs);
    reg_addr = address;
    reg_read = 1'b1;
    @(posedge clk_word);
    @(negedge clk_hs);
    reg_read = 1'b0;
  endtask

  initial begin
    // UNKNOWN START
    clk_hs    = 1'bx;
    rst_n     = 1'bx;
    data_in   = 'x;
    edge_in   = 'x;
    reg_addr  = 'x;
    reg_wdata = 'x;
    reg_write = 1'bx;
    reg_read  = 1'bx;
    #1000;

    // RESET WITH RANDOM INPUTS
    rst_n     = 1'b0;
    reg_addr  = 6'($random(seed));
    reg_wdata = 16'($random(seed));
    reg_write = 1'bx;
    reg_read  = 1'bx;
    #500;
    clk_hs  = 1'b0;
    running = 1'b1;
    repeat (20) @(posedge clk_hs);
    reg_write = 1'b0;
    reg_read  = 1'b0;
    reg_wdata = '0;
    #100;
    rst_n = 1'b1;

    // AFTER RELEASE
    repeat (8) @(posedge clk_hs);
    word_cycles(4);
    if (word_edges < 4) $fatal(1, "reset test: clk_word does not toggle after reset");

    read_register(6'(PRESET_WORDS_ADDRESS));
    word_cycles(1);
    preset_words_read = reg_rdata;
    unknown_bits += outputs_unknown();

    for (int address = 0; address < 64; address++) begin
      read_register(6'(address));
      word_cycles(1);
      unknown_bits += count_unknown(128'(reg_rdata), 16);
    end
    word_cycles(2);
    unknown_bits += outputs_unknown();

    if (preset_words_read !== PRESET_WORDS_RESET)
      $fatal(1, "reset test: PRESET_WORDS read %0d, expected %0d", preset_words_read, PRESET_WORDS_RESET);

    // MID STEP
    write_register(6'(PRESET_WORDS_ADDRESS), 16'd2);
    write_register(6'(FAST_WORDS_ADDRESS), 16'd2);
    write_register(6'(MID_WORDS_ADDRESS), 16'(MID_WORDS_TEST));
    write_register(6'h00, 16'h0001);
    repeat (MID_WORDS_TEST + 20) begin
      @(posedge clk_word);
      #1;
      if (state == 4'(MID_STATE)) mid_state_words++;
      if (dc_mid === 1'b1) mid_high++;
      if (dc_mid === 1'b1 && (dc_fast !== 1'b0 || dc_preset !== 1'b0 || mute !== 1'b0))
        $fatal(1, "reset test: dc_mid high with another DC-loop control");
    end
    if (mid_state_words != MID_WORDS_TEST || mid_high != MID_WORDS_TEST)
      $fatal(1, "reset test: MID lasted %0d words with dc_mid high for %0d, expected %0d",
             mid_state_words, mid_high, MID_WORDS_TEST);

    // MID UNDER ANALOG OVERRIDE
    write_register(6'h00, 16'h0000);
    write_register(6'(ANALOG_ADDRESS), 16'h0008);
    write_register(6'h00, 16'h0008);
    word_cycles(2);
    if ({dc_mid, mute, dc_fast, dc_preset} !== 4'b1000)
      $fatal(1, "reset test: ANALOG_MANUAL 0x8 drives dc_mid %b mute %b dc_fast %b dc_preset %b",
             dc_mid, mute, dc_fast, dc_preset);
    unknown_bits += outputs_unknown();

    $display("unknown_bits = %0d", unknown_bits);
    $finish;
  end

  initial begin
    #2000000;
    $fatal(1, "reset test: time limit reached");
  end

endmodule
