`timescale 1ns/1ps

module adc_model_ramp_tb;
  import adc_model_units::*;

  localparam int CHANNELS = 15;
  localparam int LATENCY  = 2;

  logic         clk = 1'b0;
  logic         rst_n = 1'b0;
  logic         trim_load = 1'b0;
  logic [104:0] trim_in = '0;
  real          vin = 0.0;
  real          refp = 1.0;
  real          refn = 0.8;

  wire          cal_done;
  wire  [3:0]   code;
  wire  [14:0]  range_flag;

  string        params = "";
  string        codes_file = "";
  int           seed = 1;
  int           noise = 1;
  real          start = 0.79;
  real          step = 1.25e-3;
  int           steps = 177;
  int           cal_limit = 100;

  // per level: the comparators' decisions and the output code
  logic [CHANNELS-1:0] decisions [];
  int                  codes [];

  adc_model dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .trim_load  (trim_load),
    .trim_in    (trim_in),
    .vin        (vin),
    .refp       (refp),
    .refn       (refn),
    .cal_done   (cal_done),
    .code       (code),
    .range_flag (range_flag)
  );

  // each slice's threshold in conversion without noise, less its tap
  real residual [CHANNELS];

  for (genvar k = 0; k < CHANNELS; k++) begin : probe
    assign residual[k] = dut.slice[k].comparator.residual;
  end

  always #5 clk = ~clk;

  function automatic real level(input int index);
    level = start + index * step;
  endfunction

  // one 7-bit pattern a line, slice 1 first
  task automatic read_codes(input string path);
    int    file;
    int    number;
    string line;
    string pattern;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "%s: cannot open", path);
    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      pattern = "";
      for (int i = 0; i < line.len(); i++)
        if (line[i] != " " && line[i] != 8'd9 && line[i] != 8'd10 && line[i] != 8'd13)
          pattern = {pattern, line.substr(i, i)};
      if (number > CHANNELS)
        $fatal(1, "%s line %0d: more than %0d patterns", path, number, CHANNELS);
      if (pattern.len() != 7)
        $fatal(1, "%s line %0d: expected a 7-bit pattern, got '%s'", path, number, pattern);
      for (int i = 0; i < 7; i++) begin
        if (pattern[i] != "0" && pattern[i] != "1")
          $fatal(1, "%s line %0d: expected a 7-bit pattern, got '%s'", path, number, pattern);
        trim_in[7*(number - 1) + 6 - i] = pattern[i] == "1";
      end
    end
    $fclose(file);
    if (number != CHANNELS)
      $fatal(1, "%s holds %0d patterns, expected %0d", path, number, CHANNELS);
  endtask

  // midpoint between the last level that reads 0 and the first that reads 1, where the reading
  // must rise once and stay high
  function automatic real transition(input string name, input bit reading []);
    int first_one;
    first_one = -1;
    foreach (reading[i]) begin
      if (reading[i] && first_one < 0) first_one = i;
      if (!reading[i] && first_one >= 0)
        $fatal(1, "%s falls back to 0 at %.6f V after rising at %.6f V", name, level(i),
               level(first_one));
    end
    if (first_one < 0)
      $fatal(1, "%s never reads 1 up to %.6f V", name, level(steps - 1));
    if (first_one == 0)
      $fatal(1, "%s already reads 1 at the first level, %.6f V", name, level(0));
    transition = (level(first_one - 1) + level(first_one)) / 2.0;
  endfunction

  initial begin
    int done_edge;
    bit reading [];

    void'($value$plusargs("params=%s", params));
    void'($value$plusargs("codes=%s", codes_file));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("noise=%d", noise));
    void'($value$plusargs("start=%f", start));
    void'($value$plusargs("step=%f", step));
    void'($value$plusargs("steps=%d", steps));
    void'($value$plusargs("cal_limit=%d", cal_limit));
    if (steps < 2 || steps > 1048576)
      $fatal(1, "+steps=%0d is outside 2 to 1048576", steps);
    if (!(step > 0.0))
      $fatal(1, "+step=%g is not above 0", step);
    if (noise != 0 && noise != 1)
      $fatal(1, "+noise=%0d is neither 0 nor 1", noise);
    dut.params = params;
    dut.seed = seed;
    dut.noise_on = noise;
    decisions = new[steps];
    codes = new[steps];
    reading = new[steps];

    // codes loaded through trim_load in place of the search
    if (codes_file != "") begin
      read_codes(codes_file);
      trim_load = 1'b1;
    end

    repeat (3) @(posedge clk);
    #3;
    rst_n = 1'b1;
    done_edge = 0;
    for (int edge_count = 1; edge_count <= cal_limit && done_edge == 0; edge_count++) begin
      @(posedge clk);
      #1;
      if (cal_done === 1'b1) done_edge = edge_count;
    end
    if (done_edge == 0)
      $fatal(1, "cal_done not high within %0d edges of reset release", cal_limit);
    trim_load = 1'b0;
    if (codes_file != "" && dut.trim !== trim_in)
      $fatal(1, "the loaded patterns did not reach the slices");

    // one level a cycle, set at the falling edge; q of a level is read at the next falling edge and
    // its code LATENCY edges later
    for (int i = 0; i < steps + LATENCY + 1; i++) begin
      @(negedge clk);
      if (cal_done !== 1'b1)
        $fatal(1, "cal_done fell at level %0d", i);
      if ((^{dut.q, code}) === 1'bx)
        $fatal(1, "unknown decision or code at level %0d", i);
      if (i > 0 && i <= steps) decisions[i - 1] = dut.q;
      if (i > LATENCY) codes[i - LATENCY - 1] = code;
      if (i < steps) vin = level(i);
    end

    if (dut.corner != "") $display("corner = %s", dut.corner);
    $display("seed = %0d", seed);
    $display("noise = %0d", noise);
    $display("loaded = %0d", codes_file != "");
    $display("cal_done_edge = %0d", done_edge);
    $display("range_flags = %0d", $countones(range_flag));
    for (int k = 0; k < CHANNELS; k++) begin
      foreach (reading[i]) begin
        logic [CHANNELS-1:0] word;
        word = decisions[i];
        reading[i] = word[k];
      end
      $display("transition_%0d = %.9f", k + 1, transition($sformatf("comparator %0d", k + 1), reading));
    end
    for (int j = 1; j <= CHANNELS; j++) begin
      foreach (reading[i]) reading[i] = codes[i] >= j;
      $display("code_transition_%0d = %.9f", j, transition($sformatf("code %0d", j), reading));
    end
    for (int k = 0; k < CHANNELS; k++)
      $display("trim_value_%0d = %0d", k + 1, units(dut.trim[7*k +: 7]));
    for (int k = 0; k < CHANNELS; k++)
      $display("threshold_%0d = %.9f", k + 1, dut.tap[k] + residual[k]);
    $display("failures = 0");
    $finish(0);
  end

endmodule
