`timescale 1ns/1ps

module adc_model_sine_tb;

  localparam real CENTRE_V     = 0.9;
  localparam real FULL_SCALE_V = 0.1;
  localparam real PI           = 3.141592653589793;
  localparam int  LATENCY      = 2;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  real         vin = 0.0;
  real         refp = 1.0;
  real         refn = 0.8;

  wire         cal_done;
  wire  [3:0]  code;
  wire  [14:0] range_flag;

  string       params = "";
  string       record = "";
  int          seed = 1;
  real         dbfs = -0.5;
  longint      cycles = 123;
  longint      samples = 4096;
  int          cal_limit = 100;
  int          codes [];

  adc_model dut (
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

  always #5 clk = ~clk;

  function automatic longint common_divisor(input longint a, input longint b);
    while (b != 0) begin
      longint rest;
      rest = a % b;
      a = b;
      b = rest;
    end
    common_divisor = a;
  endfunction

  // the phase is reduced first, as in the SNDR measurement's own ideal records
  function automatic real sine(input longint n);
    real amplitude;
    amplitude = FULL_SCALE_V * $pow(10.0, dbfs / 20.0);
    sine = CENTRE_V + amplitude * $sin(2.0 * PI * ((cycles * n) % samples) / samples);
  endfunction

  initial begin
    int file;
    int done_edge;
    int lowest;
    int highest;

    void'($value$plusargs("params=%s", params));
    void'($value$plusargs("record=%s", record));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("dbfs=%f", dbfs));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("cal_limit=%d", cal_limit));
    if (samples < 2 || samples > 1048576)
      $fatal(1, "+samples=%0d is outside 2 to 1048576", samples);
    if (cycles < 1 || 2 * cycles >= samples || common_divisor(cycles, samples) != 1)
      $fatal(1, "+cycles=%0d is not coprime with %0d samples below half of them", cycles, samples);
    if (!(dbfs <= 0.0 && dbfs > -200.0))
      $fatal(1, "+dbfs=%g is outside -200 to 0", dbfs);
    dut.params = params;
    dut.seed = seed;
    codes = new[samples];

    // calibration with vin at 0 V, as at power-up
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

    // one sample a cycle, set at the falling edge; the code read at a falling edge comes from the
    // rising edge LATENCY edges before the last one
    for (longint i = 0; i < samples + LATENCY + 1; i++) begin
      @(negedge clk);
      if (cal_done !== 1'b1)
        $fatal(1, "cal_done fell at sample %0d", i);
      if ((^code) === 1'bx)
        $fatal(1, "unknown code at sample %0d", i);
      if (i > LATENCY) codes[i - LATENCY - 1] = code;
      if (i < samples) vin = sine(i);
    end

    lowest = 15;
    highest = 0;
    foreach (codes[n]) begin
      if (codes[n] < lowest) lowest = codes[n];
      if (codes[n] > highest) highest = codes[n];
    end

    if (record != "") begin
      file = $fopen(record, "w");
      if (file == 0)
        $fatal(1, "cannot write %s", record);
      $fdisplay(file, "samples %0d cycles %0d", samples, cycles);
      foreach (codes[n]) $fdisplay(file, "%0d", codes[n]);
      $fclose(file);
    end

    if (dut.corner != "") $display("corner = %s", dut.corner);
    $display("seed = %0d", seed);
    $display("samples = %0d", samples);
    $display("cycles = %0d", cycles);
    $display("dbfs = %g", dbfs);
    $display("cal_done_edge = %0d", done_edge);
    $display("range_flags = %0d", $countones(range_flag));
    for (int k = 0; k < 15; k++)
      $display("trim_value_%0d = %0d", k + 1, adc_model_units::units(dut.trim[7*k +: 7]));
    $display("code_min = %0d", lowest);
    $display("code_max = %0d", highest);
    $display("failures = 0");
    $finish(0);
  end

endmodule
