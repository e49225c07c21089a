`timescale 1ns/1ps

module adc_model_tb;

  parameter int SEED = 1;

  localparam int  CHANNELS    = 15;
  localparam int  LATENCY     = 2;
  localparam int  DONE_LIMIT  = 50;
  localparam int  STEPS       = 177;
  localparam real RAMP_START  = 0.79;
  localparam real RAMP_STEP   = 1.25e-3;
  localparam real NOISE_RMS   = 0.25e-3;
  localparam real RAIL_OFFSET = 70e-3;
  localparam real PROBE       = 0.3e-3;
  localparam real TAP_ERROR   = 1e-6;
  localparam real LAW_ERROR   = 1e-5;

  // transition against its slice's threshold: half a ramp step plus four sigma of noise
  localparam real TRANSITION_ERROR = RAMP_STEP / 2 + 4 * NOISE_RMS;

  localparam logic [6:0]  LOW_RAIL     = 7'b0000000;
  localparam logic [6:0]  HIGH_RAIL    = 7'b1111111;
  localparam logic [6:0]  ZERO_OFFSET  = 7'b1000011;
  localparam logic [14:0] PLANTED_ENDS = 15'h4001;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  real         vin = 0.0;
  real         refp = 1.0;
  real         refn = 0.8;

  wire         cal;
  wire         cal_done;
  wire  [3:0]  code;
  wire  [14:0] range_flag;
  wire         planted_cal;
  wire         planted_done;
  wire  [3:0]  planted_code;
  wire  [14:0] planted_flag;

  real         offset [CHANNELS];
  int          codes [STEPS];
  int          failures = 0;
  int          messages = 0;
  int          unknown_outputs = 0;

  adc_model #(
    .SEED      (SEED),
    .NOISE_RMS (NOISE_RMS)
  ) dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .trim_load  (1'b0),
    .trim_in    (105'd0),
    .vin        (vin),
    .refp       (refp),
    .refn       (refn),
    .cal        (cal),
    .cal_done   (cal_done),
    .code       (code),
    .range_flag (range_flag)
  );

  // no noise or drawn offsets, the two end slices beyond the trim range, the bottom ladder
  // segment with half its units and 50 ohm reference sources
  adc_model #(
    .NOISE_RMS     (0.0),
    .OFFSET_SIGMA  (0.0),
    .OFFSET_GIVEN  (PLANTED_ENDS),
    .OFFSET_1      (-RAIL_OFFSET),
    .OFFSET_15     (RAIL_OFFSET),
    .SEGMENT_UNITS ({{15{8'd8}}, 8'd4}),
    .SOURCE_OHMS   (50.0)
  ) planted (
    .clk        (clk),
    .rst_n      (rst_n),
    .trim_load  (1'b0),
    .trim_in    (105'd0),
    .vin        (vin),
    .refp       (refp),
    .refn       (refn),
    .cal        (planted_cal),
    .cal_done   (planted_done),
    .code       (planted_code),
    .range_flag (planted_flag)
  );

  for (genvar k = 0; k < CHANNELS; k++) begin : probe
    assign offset[k] = dut.slice[k].comparator.offset;
  end

  always #5 clk = ~clk;

  task automatic fail(input string text);
    failures++;
    if (messages < 40) begin
      messages++;
      $display("%t: %s", $realtime, text);
    end
  endtask

  // a NaN fails as well
  task automatic expect_near(input string name, input real actual, input real expected,
                             input real tolerance);
    if (!(actual >= expected - tolerance && actual <= expected + tolerance))
      fail($sformatf("%s is %.7g, expected %.7g", name, actual, expected));
  endtask

  function automatic int units(input logic [6:0] pattern);
    units = dut.slice[0].comparator.units(pattern);
  endfunction

  function automatic real trim_law(input int value, input bit half);
    trim_law = dut.slice[0].comparator.trim_law(value, half);
  endfunction

  function automatic real step_at(input int value);
    step_at = value < 71 ? trim_law(value + 1, 1'b1) - trim_law(value, 1'b1)
                         : trim_law(71, 1'b1) - trim_law(70, 1'b1);
  endfunction

  function automatic logic [6:0] trim_of(input int k);
    trim_of = dut.digital.trim[7*k +: 7];
  endfunction

  // threshold error left in conversion, with the half-step unit in
  function automatic real residual(input int k);
    residual = offset[k] - trim_law(units(trim_of(k)), 1'b1);
  endfunction

  function automatic real ramp(input int index);
    ramp = RAMP_START + index * RAMP_STEP;
  endfunction

  // the latch output moves 2.5 ns after a rising edge and at no other time
  always @(dut.q) begin
    longint picoseconds;
    picoseconds = longint'($realtime * 1000.0);
    if (picoseconds % 10000 != 7500)
      fail($sformatf("q changed %0d ps after a rising edge", (picoseconds + 5000) % 10000));
  end

  always @(negedge clk)
    if ((^{cal, cal_done, code, range_flag}) === 1'bx)
      unknown_outputs++;

  task automatic check_ladder();
    for (int k = 0; k < CHANNELS; k++)
      expect_near($sformatf("tap %0d", k + 1), dut.tap[k], 0.8 + (k + 1) * 0.0125, TAP_ERROR);
    expect_near("tap 1, half bottom segment", planted.tap[0], 0.8301075, TAP_ERROR);
    expect_near("tap 8, half bottom segment", planted.tap[7], 0.9053763, TAP_ERROR);
    expect_near("tap 15, half bottom segment", planted.tap[14], 0.9806452, TAP_ERROR);
  endtask

  // known answers of the trim law at Id/gm = 64.2 mV
  task automatic check_law();
    if (units(7'b0010000) != 8 || units(7'b0001000) != 8 || units(7'b0100000) != 16)
      fail("weights of bits 5, 4 and 3 are not 16, 8 and 8 units");
    if (units(HIGH_RAIL) != 71 || units(ZERO_OFFSET) != 35)
      fail("patterns 1111111 and 1000011 do not weigh 71 and 35 units");
    expect_near("law at 35 in calibration", trim_law(35, 1'b0), -0.7254314e-3, LAW_ERROR);
    expect_near("law at 36 in calibration", trim_law(36, 1'b0), 0.7254314e-3, LAW_ERROR);
    expect_near("law at 35 in conversion", trim_law(35, 1'b1), 0.0, LAW_ERROR);
    expect_near("law at 0 in calibration", trim_law(0, 1'b0), -54.56934e-3, LAW_ERROR);
    expect_near("law at 71 in calibration", trim_law(71, 1'b0), 54.56934e-3, LAW_ERROR);
    expect_near("step at mid code", trim_law(36, 1'b0) - trim_law(35, 1'b0), 1.450863e-3, LAW_ERROR);
  endtask

  task automatic check_search();
    $display("slice  tap_mv   offset_mv  trim     value  residual_mv  residual_steps");
    for (int k = 0; k < CHANNELS; k++) begin
      logic [6:0] pattern;
      real        error;
      real        step;
      pattern = trim_of(k);
      error   = residual(k);
      step    = step_at(units(pattern));
      $display("%5d  %7.3f  %9.3f  %b  %5d  %11.3f  %14.2f",
               k + 1, dut.tap[k] * 1e3, offset[k] * 1e3, pattern, units(pattern),
               error * 1e3, error / step);
      if (!(error >= -step && error <= step))
        fail($sformatf("slice %0d residual %.3f mV, beyond one step of %.3f mV",
                       k + 1, error * 1e3, step * 1e3));
    end
    if (range_flag !== '0)
      fail($sformatf("range_flag %b", range_flag));

    if (planted_done !== 1'b1)
      fail("planted converter has no cal_done");
    if (planted_flag !== PLANTED_ENDS)
      fail($sformatf("planted range_flag %b, expected %b", planted_flag, PLANTED_ENDS));
    if (planted.digital.trim[6:0] !== LOW_RAIL)
      fail($sformatf("planted slice 1 trim %b, expected %b", planted.digital.trim[6:0], LOW_RAIL));
    if (planted.digital.trim[104:98] !== HIGH_RAIL)
      fail($sformatf("planted slice 15 trim %b, expected %b", planted.digital.trim[104:98], HIGH_RAIL));
    for (int k = 1; k < CHANNELS - 1; k++)
      if (planted.digital.trim[7*k +: 7] !== ZERO_OFFSET)
        fail($sformatf("planted slice %0d trim %b, expected %b", k + 1,
                       planted.digital.trim[7*k +: 7], ZERO_OFFSET));
  endtask

  // code of the planted converter LATENCY cycles after vin is set
  task automatic probe_planted(input real level, input int expected);
    @(negedge clk);
    vin = level;
    repeat (LATENCY + 1) @(negedge clk);
    if (planted_code !== expected)
      fail($sformatf("planted code %0d at %.4f mV, expected %0d", planted_code, level * 1e3, expected));
  endtask

  task automatic check_ramp();
    int wrong_order;
    $display("code  transition_mv  threshold_mv  difference_mv");
    wrong_order = 0;
    for (int i = 1; i < STEPS; i++)
      if (codes[i] < codes[i - 1]) begin
        wrong_order++;
        fail($sformatf("code falls from %0d to %0d at %.4f V", codes[i - 1], codes[i], ramp(i)));
      end
    for (int value = 0; value < 16; value++) begin
      bit seen;
      seen = 1'b0;
      for (int i = 0; i < STEPS; i++)
        if (codes[i] == value) seen = 1'b1;
      if (!seen) fail($sformatf("code %0d never appears", value));
    end
    for (int k = 1; k < 16; k++) begin
      int  below;
      real transition;
      real threshold;
      below = 0;
      for (int i = 0; i < STEPS; i++)
        if (codes[i] < k) below++;
      transition = RAMP_START + (below - 0.5) * RAMP_STEP;
      threshold  = dut.tap[k - 1] + residual(k - 1);
      $display("%4d  %13.3f  %12.3f  %13.3f", k, transition * 1e3, threshold * 1e3,
               (transition - threshold) * 1e3);
      if (!(transition - threshold >= -TRANSITION_ERROR && transition - threshold <= TRANSITION_ERROR))
        fail($sformatf("transition %0d at %.3f mV, %.3f mV from its threshold", k,
                       transition * 1e3, (transition - threshold) * 1e3));
    end
    $display("monotonic = %0d", wrong_order == 0);
  endtask

  initial begin
    int done_edge;

    $timeformat(-9, 1, " ns", 0);
    #1;
    check_ladder();
    check_law();

    // calibration with vin at 0 V, as at power-up
    repeat (3) @(posedge clk);
    #3;
    rst_n = 1'b1;
    done_edge = 0;
    for (int edge_count = 1; edge_count <= DONE_LIMIT && done_edge == 0; edge_count++) begin
      @(posedge clk);
      #1;
      if (cal_done === 1'b1) done_edge = edge_count;
    end
    if (done_edge == 0)
      fail($sformatf("cal_done not high within %0d edges of reset release", DONE_LIMIT));
    else
      $display("cal_done at edge %0d", done_edge);
    check_search();

    // with no offset and no noise the half-step unit puts the threshold of planted slice 8 on its tap
    probe_planted(planted.tap[7] + PROBE, 8);
    probe_planted(planted.tap[7] - PROBE, 7);

    // ramp, one step a cycle; the code read at a falling edge comes from the rising edge
    // LATENCY edges before the last one
    for (int i = 0; i < STEPS + LATENCY + 1; i++) begin
      @(negedge clk);
      if (i > LATENCY) codes[i - LATENCY - 1] = code;
      if (i < STEPS) vin = ramp(i);
    end
    check_ramp();

    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs != 0) fail("unknown outputs");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
