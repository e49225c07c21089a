`timescale 1ns/1ps

module adc_logic_cosim_tb;

  parameter int CHANNELS = 15;

  localparam int TRIM_BITS = 7*CHANNELS;
  localparam int INPUTS    = 3 + CHANNELS + TRIM_BITS;
  localparam int OUTPUTS   = 6 + TRIM_BITS + CHANNELS;
  localparam int TRIM_IN   = 3 + CHANNELS;
  localparam int TRIM_OUT  = 6;

  logic [0:INPUTS-1]  din = '0;
  wire  [0:OUTPUTS-1] dout;
  int                 failures = 0;
  int                 messages = 0;

  // ports by position, as d_cosim numbers them
  adc_logic_cosim #(.CHANNELS(CHANNELS)) dut (
    din[0:2],
    din[3 +: CHANNELS],
    din[TRIM_IN +: CHANNELS],
    din[TRIM_IN + CHANNELS +: CHANNELS],
    din[TRIM_IN + 2*CHANNELS +: CHANNELS],
    din[TRIM_IN + 3*CHANNELS +: CHANNELS],
    din[TRIM_IN + 4*CHANNELS +: CHANNELS],
    din[TRIM_IN + 5*CHANNELS +: CHANNELS],
    din[TRIM_IN + 6*CHANNELS +: CHANNELS],
    dout[0:5],
    dout[TRIM_OUT +: CHANNELS],
    dout[TRIM_OUT + CHANNELS +: CHANNELS],
    dout[TRIM_OUT + 2*CHANNELS +: CHANNELS],
    dout[TRIM_OUT + 3*CHANNELS +: CHANNELS],
    dout[TRIM_OUT + 4*CHANNELS +: CHANNELS],
    dout[TRIM_OUT + 5*CHANNELS +: CHANNELS],
    dout[TRIM_OUT + 6*CHANNELS +: CHANNELS],
    dout[TRIM_OUT + TRIM_BITS +: CHANNELS]
  );

  always #5 din[0] = ~din[0];

  task automatic fail(input string text);
    failures++;
    if (messages < 40) begin
      messages++;
      $display("%0t ns: %s", $time, text);
    end
  endtask

  // reset with trim_load high, then three edges to the load
  task automatic load(input logic [TRIM_BITS-1:0] pattern);
    @(posedge din[0]);
    #3;
    din[1] = 1'b0;
    din[2] = 1'b1;
    for (int i = 0; i < TRIM_BITS; i++)
      din[TRIM_IN + i] = pattern[i];
    repeat (2) @(posedge din[0]);
    #3;
    din[1] = 1'b1;
    repeat (3) @(posedge din[0]);
    #1;
  endtask

  task automatic check_trim(input logic [TRIM_BITS-1:0] pattern, input string walk, input int position);
    logic [TRIM_BITS-1:0] flat_out;
    for (int i = 0; i < TRIM_BITS; i++)
      flat_out[i] = dout[TRIM_OUT + i];
    if (dut.logic_top.trim_in !== pattern)
      fail($sformatf("%s at trim_in[%0d]: din[%0d] reaches trim_in as %h", walk, position,
                     TRIM_IN + position, dut.logic_top.trim_in));
    if (dut.logic_top.trim !== pattern)
      fail($sformatf("%s at trim_in[%0d]: trim %h", walk, position, dut.logic_top.trim));
    if (flat_out !== pattern)
      fail($sformatf("%s at trim[%0d]: dout[%0d] holds %h", walk, position, TRIM_OUT + position,
                     flat_out));
    if (dout[0] !== 1'b0 || dout[TRIM_OUT + TRIM_BITS +: CHANNELS] !== '0)
      fail($sformatf("%s at trim_in[%0d]: cal or range_flag high", walk, position));
  endtask

  initial begin
    logic [TRIM_BITS-1:0] pattern;

    // a one and a zero through every trim bit
    for (int i = 0; i < TRIM_BITS; i++) begin
      pattern = '0;
      pattern[i] = 1'b1;
      load(pattern);
      check_trim(pattern, "walking one", i);
      load(~pattern);
      check_trim(~pattern, "walking zero", i);
    end

    // code bits from a thermometer on q
    load('0);
    repeat (4) @(posedge din[0]);
    for (int level = 0; level <= CHANNELS; level++) begin
      logic [3:0] found;
      @(posedge din[0]);
      #1;
      for (int k = 0; k < CHANNELS; k++)
        din[3 + k] = k < level;
      repeat (3) @(posedge din[0]);
      #1;
      for (int j = 0; j < 4; j++)
        found[j] = dout[2 + j];
      if (dout[1] !== 1'b1 || found !== 4'(level))
        fail($sformatf("%0d of %0d q bits high: cal_done %b, code %b", level, CHANNELS, dout[1], found));
    end

    $display("channels = %0d", CHANNELS);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
