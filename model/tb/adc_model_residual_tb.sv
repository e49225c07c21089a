`timescale 1ns/1ps

module adc_model_residual_tb;
  import adc_model_units::*;

  localparam int CHANNELS = 15;

  // patterns of the trim steps that slice_msb_step measures, bit 6 first
  function automatic logic [6:0] step_pattern(input int index);
    case (index)
      0:       step_pattern = 7'b0101110;
      1:       step_pattern = 7'b0101111;
      2:       step_pattern = 7'b1000000;
      3:       step_pattern = 7'b0001111;
      4:       step_pattern = 7'b0100000;
      5:       step_pattern = 7'b0000111;
      default: step_pattern = 7'b0010000;
    endcase
  endfunction

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  real         vin = 0.0;
  real         refp = 1.0;
  real         refn = 0.8;

  wire         cal_done;
  wire  [3:0]  code;
  wire  [14:0] range_flag;

  string       params = "";
  string       out = "";
  int          first_seed = 1;
  int          converters = 1000;
  int          cal_limit = 100;

  // per slice: the residual and the balance in conversion at each step pattern
  real         residual [CHANNELS];
  real         step_balance [CHANNELS][7];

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

  event probe;

  for (genvar k = 0; k < CHANNELS; k++) begin : slices
    always @(probe) begin
      residual[k] = dut.slice[k].comparator.residual;
      for (int step = 0; step < 7; step++)
        step_balance[k][step] = dut.slice[k].comparator.balance(step_pattern(step), 1'b1);
    end
  end

  initial begin
    int file;
    int flagged;

    void'($value$plusargs("params=%s", params));
    void'($value$plusargs("out=%s", out));
    void'($value$plusargs("first_seed=%d", first_seed));
    void'($value$plusargs("converters=%d", converters));
    void'($value$plusargs("cal_limit=%d", cal_limit));
    if (converters < 1)
      $fatal(1, "+converters=%0d is below 1", converters);
    if (out == "")
      $fatal(1, "no +out=FILE for the residuals");
    dut.params = params;
    file = $fopen(out, "w");
    if (file == 0)
      $fatal(1, "cannot write %s", out);
    $fdisplay(file, "seed slice trim_value residual_v balance_30_v balance_31_v balance_32_v %s",
              "balance_15_v balance_16_v balance_7_v balance_8_v");

    // each converter draws again at its first decision after the seed changes, during reset
    flagged = 0;
    for (int converter = 0; converter < converters; converter++) begin
      int done_edge;
      rst_n = 1'b0;
      dut.seed = first_seed + converter;
      repeat (2) @(posedge clk);
      #3;
      rst_n = 1'b1;
      done_edge = 0;
      for (int edge_count = 1; edge_count <= cal_limit && done_edge == 0; edge_count++) begin
        @(posedge clk);
        #1;
        if (cal_done === 1'b1) done_edge = edge_count;
      end
      if (done_edge == 0)
        $fatal(1, "seed %0d: cal_done not high within %0d edges of reset release",
               first_seed + converter, cal_limit);
      @(negedge clk);
      -> probe;
      #1;
      flagged += $countones(range_flag);
      for (int k = 0; k < CHANNELS; k++) begin
        $fwrite(file, "%0d %0d %0d %.9e", first_seed + converter, k + 1,
                units(dut.trim[7*k +: 7]), residual[k]);
        for (int step = 0; step < 7; step++)
          $fwrite(file, " %.9e", step_balance[k][step]);
        $fwrite(file, "\n");
      end
    end
    $fclose(file);

    if (dut.corner != "") $display("corner = %s", dut.corner);
    $display("unit_sigma = %g", dut.unit_sigma);
    $display("converters = %0d", converters);
    $display("slices = %0d", converters * CHANNELS);
    $display("range_flags = %0d", flagged);
    $display("failures = 0");
    $finish(0);
  end

endmodule
