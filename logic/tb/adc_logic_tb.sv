`timescale 1ns/1ps

module adc_logic_tb;

  parameter int CHANNELS = 15;
  parameter int RUNS     = 8;

  localparam int INPUTS  = 3 + CHANNELS + 6*CHANNELS;
  localparam int OUTPUTS = 6 + 6*CHANNELS + CHANNELS;

  // sequence of a search, in clock edges after reset release
  localparam int CAL_RISE   = 3;
  localparam int CAL_CYCLES = 20;
  localparam int DONE_DELAY = 4;
  localparam int LOAD_DONE  = CAL_RISE + DONE_DELAY;
  localparam int FIRST_STEP = CAL_RISE + 4;
  localparam int CAL_FALL   = CAL_RISE + CAL_CYCLES;
  localparam int SEARCH_END = CAL_FALL + DONE_DELAY;
  localparam int LIMIT      = 50;
  localparam int CONVERSIONS = 120;

  // comparator model in millivolts
  localparam real LSB      = 12.5;
  localparam real NOISE    = 0.3;
  localparam real RAIL     = 50.0;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               trim_load = 1'b0;
  wire  [0:INPUTS-1]  din;
  wire  [0:OUTPUTS-1] dout;
  logic [CHANNELS-1:0] q = '0;
  logic [5:0]         trim_in  [CHANNELS];

  wire                cal;
  wire                cal_done;
  wire  [3:0]         code;
  wire  [5:0]         trim     [CHANNELS];
  wire  [CHANNELS-1:0] range_flag;

  real  offset [CHANNELS];
  real  step   [CHANNELS];
  real  vin = 900.0;
  int   seed = 20250101;
  int   failures = 0;
  int   unknown_outputs = 0;
  int   messages = 0;

  // contract bit order
  assign din[0] = clk;
  assign din[1] = rst_n;
  assign din[2] = trim_load;
  assign cal      = dout[0];
  assign cal_done = dout[1];

  for (genvar j = 0; j < 4; j++) begin : code_bits
    assign code[j] = dout[2 + j];
  end

  for (genvar k = 0; k < CHANNELS; k++) begin : channel_bits
    assign din[3 + k] = q[k];
    assign range_flag[k] = dout[6 + 6*CHANNELS + k];
    for (genvar b = 0; b < 6; b++) begin : trim_bits
      assign din[3 + CHANNELS + 6*k + b] = trim_in[k][b];
      assign trim[k][b] = dout[6 + 6*k + b];
    end
  end

  adc_logic_cosim #(.CHANNELS(CHANNELS)) dut (
    .control        (din[0:2]),
    .q              (din[3 +: CHANNELS]),
    .trim_in_low    (din[3 + CHANNELS +: 2*CHANNELS]),
    .trim_in_middle (din[3 + 3*CHANNELS +: 2*CHANNELS]),
    .trim_in_high   (din[3 + 5*CHANNELS +: 2*CHANNELS]),
    .status         (dout[0:5]),
    .trim_low       (dout[6 +: 2*CHANNELS]),
    .trim_middle    (dout[6 + 2*CHANNELS +: 2*CHANNELS]),
    .trim_high      (dout[6 + 4*CHANNELS +: 2*CHANNELS]),
    .range_flag     (dout[6 + 6*CHANNELS +: CHANNELS])
  );

  always #5 clk = ~clk;

  task automatic fail(input string text);
    failures++;
    if (messages < 40) begin
      messages++;
      $display("%0t ns: %s", $time, text);
    end
  endtask

  function automatic real uniform(input real low, input real high);
    uniform = low + (high - low) * ($unsigned($random(seed)) % 1000000) / 1000000.0;
  endfunction

  function automatic real tap(input int k);
    tap = 800.0 + (k + 1) * LSB;
  endfunction

  // threshold shift of a code, monotonic and bowed by up to 20 % of the step
  function automatic real trim_shift(input int k, input int value);
    real x;
    x = value - 31.5;
    trim_shift = step[k] * x * (1.0 + 0.1 * x / 32.0);
  endfunction

  function automatic int predicted(input int k);
    predicted = 0;
    for (int value = 0; value < 64; value++)
      if (trim_shift(k, value) <= offset[k])
        predicted = value;
  endfunction

  function automatic int encode(input logic [CHANNELS-1:0] levels);
    logic [CHANNELS+1:0] padded;
    padded = {1'b0, levels, 1'b1};
    encode = 0;
    for (int k = 0; k < CHANNELS; k++)
      encode += (padded[k] + padded[k+1] + padded[k+2]) >= 2;
  endfunction

  // comparators: the input needs two cycles after a cal change, the trim one
  logic                cal_seen [2];
  logic [CHANNELS-1:0] decided  [3];
  logic                from_vin [3];

  always @(negedge clk) begin
    cal_seen[1] <= cal_seen[0];
    cal_seen[0] <= cal;
  end

  always @(posedge clk) begin
    logic [CHANNELS-1:0] levels;
    logic                settled_tap;
    logic                settled_vin;
    real                 input_mv;
    settled_tap = cal_seen[0] === 1'b1 && cal_seen[1] === 1'b1;
    settled_vin = cal_seen[0] === 1'b0 && cal_seen[1] === 1'b0;
    for (int k = 0; k < CHANNELS; k++) begin
      input_mv = settled_tap ? tap(k) : vin;
      if (!settled_tap && !settled_vin)
        levels[k] = $random(seed);
      else
        levels[k] = input_mv + uniform(-NOISE, NOISE) > tap(k) + offset[k] - trim_shift(k, trim[k]);
    end
    decided[2]  <= decided[1];
    decided[1]  <= decided[0];
    decided[0]  <= levels;
    from_vin[2] <= from_vin[1];
    from_vin[1] <= from_vin[0];
    from_vin[0] <= settled_vin;
    q <= #2.5 levels;
  end

  // unknown outputs
  always @(negedge clk)
    for (int i = 0; i < OUTPUTS; i++)
      if (dout[i] !== 1'b0 && dout[i] !== 1'b1)
        unknown_outputs++;

  // converted code, from the first cycle with cal_done high
  always @(negedge clk)
    if (rst_n === 1'b1 && cal_done === 1'b1) begin
      if (from_vin[2] !== 1'b1)
        fail("code marked valid before the inputs settled on vin");
      else if (code !== encode(decided[2]))
        fail($sformatf("code %0d, model %0d", code, encode(decided[2])));
    end else if (code !== 4'd0) begin
      fail($sformatf("code %0d before cal_done", code));
    end

  task automatic check_reset_state(input string when);
    if (cal !== 1'b0 || cal_done !== 1'b0 || code !== 4'd0 || range_flag !== '0)
      fail({"outputs not at reset values ", when});
    for (int k = 0; k < CHANNELS; k++)
      if (trim[k] !== 6'd32)
        fail($sformatf("channel %0d trim %0d in reset %s", k, trim[k], when));
  endtask

  task automatic draw_model(input int run);
    for (int k = 0; k < CHANNELS; k++) begin
      step[k]   = uniform(0.85, 1.25);
      offset[k] = uniform(-28.0, 28.0);
      if ((k + run) % 7 == 3) offset[k] = RAIL;
      if ((k + run) % 7 == 5) offset[k] = -RAIL;
      trim_in[k] = $random(seed);
    end
  endtask

  task automatic start(input logic load);
    @(posedge clk);
    #3;
    rst_n = 1'b0;
    trim_load = load;
    #1;
    check_reset_state("after reset assertion");
    repeat (3) @(posedge clk);
    #3;
    check_reset_state("before release");
    rst_n = 1'b1;
  endtask

  // a search with its sequence, codes and flags, then conversions
  task automatic search(input int run, input int stop_at);
    int edge_count;
    int rise;
    int fall;
    int done;
    rise = 0;
    fall = 0;
    done = 0;
    draw_model(run);
    start(1'b0);
    for (edge_count = 1; edge_count <= LIMIT + CONVERSIONS; edge_count++) begin
      @(posedge clk);
      vin = uniform(780.0, 1020.0);
      #1;
      if (stop_at != 0 && edge_count == stop_at) begin
        #2;
        rst_n = 1'b0;
        #1;
        check_reset_state("after reset in a search");
        return;
      end
      if (cal === 1'b1 && rise == 0) rise = edge_count;
      if (cal === 1'b0 && rise != 0 && fall == 0) fall = edge_count;
      if (cal_done === 1'b1 && done == 0) done = edge_count;
      if (edge_count < FIRST_STEP)
        for (int k = 0; k < CHANNELS; k++)
          if (trim[k] !== 6'd32)
            fail($sformatf("channel %0d trim %0d before the search", k, trim[k]));
      if (fall != 0 && cal === 1'b1)
        fail("cal high again after the search");
    end
    if (rise != CAL_RISE)
      fail($sformatf("cal rose at edge %0d, expected %0d", rise, CAL_RISE));
    if (fall - rise != CAL_CYCLES)
      fail($sformatf("cal high for %0d cycles, expected %0d", fall - rise, CAL_CYCLES));
    if (done - fall != DONE_DELAY)
      fail($sformatf("cal_done %0d cycles after cal fell, expected %0d", done - fall, DONE_DELAY));
    if (done == 0 || done > LIMIT)
      fail($sformatf("cal_done at edge %0d, limit %0d", done, LIMIT));
    for (int k = 0; k < CHANNELS; k++) begin
      int expected;
      int found;
      expected = predicted(k);
      found = trim[k];
      if (found > expected + 1 || found < expected - 1)
        fail($sformatf("run %0d channel %0d code %0d, model %0d", run, k, found, expected));
      if ((offset[k] >= RAIL && found != 63) || (offset[k] <= -RAIL && found != 0))
        fail($sformatf("run %0d channel %0d code %0d off the rail", run, k, found));
      if (range_flag[k] !== (found == 0 || found == 63))
        fail($sformatf("run %0d channel %0d code %0d flag %b", run, k, found, range_flag[k]));
    end
  endtask

  // codes from trim_in, no search
  task automatic override(input int run);
    int done;
    done = 0;
    draw_model(run);
    trim_in[0] = 6'd0;
    if (CHANNELS > 1) trim_in[CHANNELS-1] = 6'd63;
    start(1'b1);
    for (int edge_count = 1; edge_count <= LIMIT + CONVERSIONS; edge_count++) begin
      @(posedge clk);
      vin = uniform(780.0, 1020.0);
      #1;
      if (cal !== 1'b0)
        fail("cal high with trim_load");
      if (cal_done === 1'b1 && done == 0) done = edge_count;
      for (int k = 0; k < CHANNELS; k++)
        if (edge_count >= CAL_RISE && trim[k] !== trim_in[k])
          fail($sformatf("channel %0d trim %0d, trim_in %0d", k, trim[k], trim_in[k]));
      if (range_flag !== '0)
        fail("range flag without a search");
    end
    if (done != LOAD_DONE)
      fail($sformatf("cal_done at edge %0d with trim_load, expected %0d", done, LOAD_DONE));
    trim_load = 1'b0;
  endtask

  initial begin
    void'($value$plusargs("seed=%d", seed));
    for (int k = 0; k < CHANNELS; k++) begin
      offset[k] = 0.0;
      step[k] = 1.0;
      trim_in[k] = 6'd0;
    end
    search(0, 0);
    search(1, CAL_RISE + 9);
    for (int run = 2; run < RUNS; run++)
      search(run, 0);
    override(RUNS);
    search(RUNS + 1, 0);
    $display("channels = %0d", CHANNELS);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
