`timescale 1ns/1ps

module adc_model_tb;
  import adc_model_units::*;

  parameter int SEED = 1;

  // the parameter files beside this bench hold the log law at the settings of dut and planted
  localparam string HERE = `__FILE__;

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
  localparam real LAW_ID_GM   = 64.2e-3;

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

  wire         cal_done;
  wire  [3:0]  code;
  wire  [14:0] range_flag;
  wire         planted_done;
  wire  [3:0]  planted_code;
  wire  [14:0] planted_flag;
  wire         twin_done;
  wire  [3:0]  twin_code;
  wire  [14:0] twin_flag;
  wire         planted_twin_done;
  wire  [3:0]  planted_twin_code;
  wire  [14:0] planted_twin_flag;

  real         offset [CHANNELS];
  real         model_residual [CHANNELS];
  int          codes [STEPS];
  int          failures = 0;
  int          messages = 0;
  int          unknown_outputs = 0;
  int          twin_differences = 0;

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
    .cal_done   (planted_done),
    .code       (planted_code),
    .range_flag (planted_flag)
  );

  // the same two converters with their parameters read from files written from the log law,
  // named at time 0
  adc_model #(
    .SEED (SEED)
  ) twin (
    .clk        (clk),
    .rst_n      (rst_n),
    .trim_load  (1'b0),
    .trim_in    (105'd0),
    .vin        (vin),
    .refp       (refp),
    .refn       (refn),
    .cal_done   (twin_done),
    .code       (twin_code),
    .range_flag (twin_flag)
  );

  adc_model #(
    .OFFSET_GIVEN (PLANTED_ENDS),
    .OFFSET_1     (-RAIL_OFFSET),
    .OFFSET_15    (RAIL_OFFSET)
  ) planted_twin (
    .clk        (clk),
    .rst_n      (rst_n),
    .trim_load  (1'b0),
    .trim_in    (105'd0),
    .vin        (vin),
    .refp       (refp),
    .refn       (refn),
    .cal_done   (planted_twin_done),
    .code       (planted_twin_code),
    .range_flag (planted_twin_flag)
  );

  for (genvar k = 0; k < CHANNELS; k++) begin : probe
    assign offset[k] = dut.slice[k].comparator.offset;
    assign model_residual[k] = dut.slice[k].comparator.residual;
  end

  // file beside a source file
  function automatic string folder(input string source, input string name);
    int slash;
    slash = -1;
    for (int i = 0; i < source.len(); i++)
      if (source[i] == "/") slash = i;
    if (slash < 0) folder = name;
    else           folder = {source.substr(0, slash), name};
  endfunction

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

  function automatic real law(input int value, input bit half);
    law = log_balance(LAW_ID_GM, value, half);
  endfunction

  function automatic real step_at(input int value);
    step_at = value < 71 ? law(value, 1'b1) - law(value + 1, 1'b1)
                         : law(70, 1'b1) - law(71, 1'b1);
  endfunction

  function automatic logic [6:0] trim_of(input int k);
    trim_of = dut.digital.trim[7*k +: 7];
  endfunction

  // threshold error left in conversion, with the half-step unit in
  function automatic real residual(input int k);
    residual = offset[k] + law(units(trim_of(k)), 1'b1);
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
    if ((^{dut.cal, cal_done, code, range_flag}) === 1'bx)
      unknown_outputs++;

  // the twins must decide exactly as the law does on every edge
  always @(negedge clk)
    if ({dut.q, dut.trim, dut.cal, cal_done, code, range_flag}
        !== {twin.q, twin.trim, twin.cal, twin_done, twin_code, twin_flag}
        || {planted.q, planted.trim, planted.cal, planted_done, planted_code, planted_flag}
        !== {planted_twin.q, planted_twin.trim, planted_twin.cal, planted_twin_done,
             planted_twin_code, planted_twin_flag})
      twin_differences++;

  task automatic check_ladder();
    for (int k = 0; k < CHANNELS; k++)
      expect_near($sformatf("tap %0d", k + 1), dut.tap[k], 0.8 + (k + 1) * 0.0125, TAP_ERROR);
    expect_near("tap 1, half bottom segment", planted.tap[0], 0.8301075, TAP_ERROR);
    expect_near("tap 8, half bottom segment", planted.tap[7], 0.9053763, TAP_ERROR);
    expect_near("tap 15, half bottom segment", planted.tap[14], 0.9806452, TAP_ERROR);
  endtask

  // known answers of the log law at Id/gm = 64.2 mV; a higher value puts more units on outp and
  // balances at a lower input difference
  task automatic check_law();
    if (units(7'b0010000) != 8 || units(7'b0001000) != 8 || units(7'b0100000) != 16)
      fail("weights of bits 5, 4 and 3 are not 16, 8 and 8 units");
    if (units(HIGH_RAIL) != 71 || units(ZERO_OFFSET) != 35)
      fail("patterns 1111111 and 1000011 do not weigh 71 and 35 units");
    expect_near("balance at 35 in calibration", law(35, 1'b0), 0.7254314e-3, LAW_ERROR);
    expect_near("balance at 36 in calibration", law(36, 1'b0), -0.7254314e-3, LAW_ERROR);
    expect_near("balance at 35 in conversion", law(35, 1'b1), 0.0, LAW_ERROR);
    expect_near("balance at 0 in calibration", law(0, 1'b0), 54.56934e-3, LAW_ERROR);
    expect_near("balance at 71 in calibration", law(71, 1'b0), -54.56934e-3, LAW_ERROR);
    expect_near("step at mid code", law(35, 1'b0) - law(36, 1'b0), 1.450863e-3, LAW_ERROR);
    for (int value = 0; value < VALUES; value++)
      if (dut.balance_calibration[value] != law(value, 1'b0)
          || dut.balance_conversion[value] != law(value, 1'b1))
        fail($sformatf("dut's balance at %0d is not the law's", value));
  endtask

  // the files' tables, ladders and settings against the law's, bit for bit
  task automatic check_files();
    if (twin.corner != "law" || planted_twin.corner != "law_planted")
      fail($sformatf("corners read as '%s' and '%s'", twin.corner, planted_twin.corner));
    for (int value = 0; value < VALUES; value++)
      if (twin.balance_calibration[value] != dut.balance_calibration[value]
          || twin.balance_conversion[value] != dut.balance_conversion[value]
          || planted_twin.balance_calibration[value] != planted.balance_calibration[value]
          || planted_twin.balance_conversion[value] != planted.balance_conversion[value])
        fail($sformatf("balance %0d read from file differs from the law", value));
    for (int k = 0; k < CHANNELS; k++)
      if (twin.tap[k] != dut.tap[k] || planted_twin.tap[k] != planted.tap[k])
        fail($sformatf("tap %0d from file differs", k + 1));
    if (twin.noise_rms != NOISE_RMS || twin.offset_sigma != dut.offset_sigma
        || twin.source_ohms != 0.0 || planted_twin.source_ohms != 50.0
        || planted_twin.noise_rms != 0.0 || twin.unit_sigma != 0.0)
      fail("scalars read from file differ");
    expect_near("Id/gm from the table's span", twin.id_gm, LAW_ID_GM, 1e-12);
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
      expect_near($sformatf("slice %0d residual of the model", k + 1), model_residual[k], error, 1e-12);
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
    twin.params = folder(HERE, "law.txt");
    planted_twin.params = folder(HERE, "law_planted.txt");
    #1;
    check_ladder();
    check_law();
    check_files();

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
    $display("twin_differences = %0d", twin_differences);
    if (twin_differences != 0) fail("the converters read from file decided otherwise than the law");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
