`timescale 1ns/1ps

module adc_logic_tb;

  parameter int CHANNELS = 15;
  parameter int RUNS     = 8;

  localparam int INPUTS  = 3 + CHANNELS + 7*CHANNELS;
  localparam int OUTPUTS = 6 + 7*CHANNELS + CHANNELS;

  // sequence of a search, in clock edges after reset release
  localparam int CAL_RISE   = 3;
  localparam int CAL_CYCLES = 22;
  localparam int DONE_DELAY = 4;
  localparam int LOAD_DONE  = CAL_RISE + DONE_DELAY;
  localparam int FIRST_STEP = CAL_RISE + 4;
  localparam int CAL_FALL   = CAL_RISE + CAL_CYCLES;
  localparam int SEARCH_END = CAL_FALL + DONE_DELAY;
  localparam int LIMIT      = 50;
  localparam int CONVERSIONS = 120;

  // comparator model in millivolts, trim weights in units of the nominal step
  localparam real LSB        = 12.5;
  localparam real NOISE      = 0.3;
  localparam real RAIL       = 60.0;
  localparam real UNIT_SIGMA = 0.085;
  localparam real MIDDLE     = 35.5;
  localparam real BOW        = 0.1 / 36.0;
  localparam real SLOPE_MIN  = 0.8;

  localparam logic [6:0] START_PATTERN = 7'b1000000;
  localparam logic [6:0] LOW_RAIL      = 7'b0000000;
  localparam logic [6:0] HIGH_RAIL     = 7'b1111111;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               trim_load = 1'b0;
  wire  [0:INPUTS-1]  din;
  wire  [0:OUTPUTS-1] dout;
  logic [CHANNELS-1:0] q = '0;
  logic [6:0]         trim_in  [CHANNELS];

  wire                cal;
  wire                cal_done;
  wire  [3:0]         code;
  wire  [6:0]         trim     [CHANNELS];
  wire  [CHANNELS-1:0] range_flag;

  real  offset [CHANNELS];
  real  step   [CHANNELS];
  real  weight [CHANNELS][7];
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
    assign range_flag[k] = dout[6 + 7*CHANNELS + k];
    for (genvar b = 0; b < 7; b++) begin : trim_bits
      assign din[3 + CHANNELS + 7*k + b] = trim_in[k][b];
      assign trim[k][b] = dout[6 + 7*k + b];
    end
  end

  adc_logic_cosim #(.CHANNELS(CHANNELS)) dut (
    .control    (din[0:2]),
    .q          (din[3 +: CHANNELS]),
    .trim_in_0  (din[3 + CHANNELS +: CHANNELS]),
    .trim_in_1  (din[3 + 2*CHANNELS +: CHANNELS]),
    .trim_in_2  (din[3 + 3*CHANNELS +: CHANNELS]),
    .trim_in_3  (din[3 + 4*CHANNELS +: CHANNELS]),
    .trim_in_4  (din[3 + 5*CHANNELS +: CHANNELS]),
    .trim_in_5  (din[3 + 6*CHANNELS +: CHANNELS]),
    .trim_in_6  (din[3 + 7*CHANNELS +: CHANNELS]),
    .status     (dout[0:5]),
    .trim_0     (dout[6 +: CHANNELS]),
    .trim_1     (dout[6 + CHANNELS +: CHANNELS]),
    .trim_2     (dout[6 + 2*CHANNELS +: CHANNELS]),
    .trim_3     (dout[6 + 3*CHANNELS +: CHANNELS]),
    .trim_4     (dout[6 + 4*CHANNELS +: CHANNELS]),
    .trim_5     (dout[6 + 5*CHANNELS +: CHANNELS]),
    .trim_6     (dout[6 + 6*CHANNELS +: CHANNELS]),
    .range_flag (dout[6 + 7*CHANNELS +: CHANNELS])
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

  function automatic int units(input int b);
    case (b)
      6:       units = 32;
      5:       units = 16;
      3, 4:    units = 8;
      2:       units = 4;
      1:       units = 2;
      default: units = 1;
    endcase
  endfunction

  // nominal value of a pattern, for messages only
  function automatic int nominal(input logic [6:0] pattern);
    nominal = 0;
    for (int b = 0; b < 7; b++)
      if (pattern[b]) nominal += units(b);
  endfunction

  // value of a pattern with the channel's own weights
  function automatic real value(input int k, input logic [6:0] pattern);
    value = 0.0;
    for (int b = 0; b < 7; b++)
      if (pattern[b]) value += weight[k][b];
  endfunction

  // threshold shift, monotonic, its slope bowed by up to 20 % about the middle of the range
  function automatic real trim_shift(input int k, input logic [6:0] pattern);
    real x;
    x = value(k, pattern) - MIDDLE;
    trim_shift = step[k] * x * (1.0 + BOW * x);
  endfunction

  // value at which the shift cancels the offset, held to the trim range
  function automatic real target(input int k);
    real discriminant;
    real root;
    discriminant = 1.0 + 4.0 * BOW * offset[k] / step[k];
    if (discriminant <= 0.0)
      target = 0.0;
    else begin
      root = MIDDLE + (-1.0 + $sqrt(discriminant)) / (2.0 * BOW);
      target = root < 0.0 ? 0.0 : root;
    end
    if (target > value(k, HIGH_RAIL)) target = value(k, HIGH_RAIL);
  endfunction

  // a search that is right to within the noise ends short of its target by at most the largest
  // excess of a weight over the bits below it, plus that noise seen through the flattest slope
  function automatic real excess(input int k);
    real below;
    below = 0.0;
    excess = 0.0;
    for (int b = 0; b < 7; b++) begin
      if (weight[k][b] - below > excess) excess = weight[k][b] - below;
      below += weight[k][b];
    end
  endfunction

  function automatic real gaussian();
    gaussian = $dist_normal(seed, 0, 100000) / 100000.0;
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
      if (trim[k] !== START_PATTERN)
        fail($sformatf("channel %0d trim %b in reset %s", k, trim[k], when));
  endtask

  task automatic draw_model(input int run);
    for (int k = 0; k < CHANNELS; k++) begin
      step[k]   = uniform(0.85, 1.25);
      offset[k] = uniform(-28.0, 28.0);
      for (int b = 0; b < 7; b++) begin
        weight[k][b] = units(b);
        for (int unit = 0; unit < units(b); unit++)
          weight[k][b] += UNIT_SIGMA * gaussian();
      end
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
          if (trim[k] !== START_PATTERN)
            fail($sformatf("channel %0d trim %b before the search", k, trim[k]));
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
      logic [6:0] found;
      real        noise;
      real        residual;
      found    = trim[k];
      noise    = NOISE / (SLOPE_MIN * step[k]);
      residual = target(k) - value(k, found);
      if (residual < -noise || residual > excess(k) + noise)
        fail($sformatf("run %0d channel %0d trim %b (%0d), residual %.2f steps, limits %.2f and %.2f",
                       run, k, found, nominal(found), residual, -noise, excess(k) + noise));
      if ((offset[k] >= RAIL && found !== HIGH_RAIL) || (offset[k] <= -RAIL && found !== LOW_RAIL))
        fail($sformatf("run %0d channel %0d trim %b off the rail", run, k, found));
      if (range_flag[k] !== (found === LOW_RAIL || found === HIGH_RAIL))
        fail($sformatf("run %0d channel %0d trim %b flag %b", run, k, found, range_flag[k]));
    end
  endtask

  // codes from trim_in, no search
  task automatic override(input int run);
    int done;
    done = 0;
    draw_model(run);
    trim_in[0] = LOW_RAIL;
    if (CHANNELS > 1) trim_in[CHANNELS-1] = HIGH_RAIL;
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
          fail($sformatf("channel %0d trim %b, trim_in %b", k, trim[k], trim_in[k]));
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
      trim_in[k] = LOW_RAIL;
      for (int b = 0; b < 7; b++)
        weight[k][b] = units(b);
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
