`timescale 1ns/1ps

module adc_logic_power_tb;

  localparam int CHANNELS    = 15;
  localparam int SEARCH_END  = 29;
  localparam int CONVERSIONS = 512;
  localparam int SINE_CYCLES = 15;

  // comparator model in millivolts, trim in units of the nominal step
  localparam real LSB       = 12.5;
  localparam real NOISE     = 0.3;
  localparam real MIDDLE    = 35.5;
  localparam real CENTRE    = 900.0;
  localparam real AMPLITUDE = 94.4;
  localparam real PI        = 3.141592653589793;

  logic                  clk = 1'b0;
  logic                  rst_n = 1'b0;
  logic                  trim_load = 1'b0;
  logic [7*CHANNELS-1:0] trim_in = '0;
  logic [CHANNELS-1:0]   q = '0;
  wire                   cal;
  wire  [7*CHANNELS-1:0] trim;
  wire                   cal_done;
  wire  [3:0]            code;
  wire  [CHANNELS-1:0]   range_flag;

  real   offset [CHANNELS];
  real   step   [CHANNELS];
  real   vin = CENTRE;
  int    seed = 20250101;
  int    failures = 0;
  int    unknown_outputs = 0;
  int    messages = 0;
  logic [15:0] codes_seen = '0;
  string window = "whole";
  bit    watching = 1'b0;

  // the routed netlist has no parameter, so none is passed
  adc_logic dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .trim_load  (trim_load),
    .trim_in    (trim_in),
    .q          (q),
    .cal        (cal),
    .trim       (trim),
    .cal_done   (cal_done),
    .code       (code),
    .range_flag (range_flag)
  );

  always #5 clk = ~clk;

  task automatic fail(input string text);
    failures++;
    if (messages < 20) begin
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

  function automatic real value(input logic [6:0] pattern);
    value = 32.0 * pattern[6] + 16.0 * pattern[5] + 8.0 * pattern[4] + 8.0 * pattern[3]
          + 4.0 * pattern[2] + 2.0 * pattern[1] + 1.0 * pattern[0];
  endfunction

  function automatic int encode(input logic [CHANNELS-1:0] levels);
    logic [CHANNELS+1:0] padded;
    padded = {1'b0, levels, 1'b1};
    encode = 0;
    for (int k = 0; k < CHANNELS; k++)
      encode += (padded[k] + padded[k+1] + padded[k+2]) >= 2;
  endfunction

  // comparators: the input needs two cycles after a cal change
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
        levels[k] = input_mv + uniform(-NOISE, NOISE)
                  > tap(k) + offset[k] - step[k] * (value(trim[7*k +: 7]) - MIDDLE);
    end
    decided[2]  <= decided[1];
    decided[1]  <= decided[0];
    decided[0]  <= levels;
    from_vin[2] <= from_vin[1];
    from_vin[1] <= from_vin[0];
    from_vin[0] <= settled_vin;
    q <= #2.5 levels;
  end

  // outputs and codes, once rst_n is released
  always @(negedge clk)
    if (watching) begin
      if ($isunknown({cal, cal_done, code, trim, range_flag}))
        unknown_outputs++;
      if (cal_done === 1'b1) begin
        if (!$isunknown(code)) codes_seen[code] = 1'b1;
        if (from_vin[2] !== 1'b1)
          fail("code marked valid before the inputs settled on vin");
        else if (code !== encode(decided[2]))
          fail($sformatf("code %0d, model %0d", code, encode(decided[2])));
      end else if (code !== 4'd0) begin
        fail($sformatf("code %0d before cal_done", code));
      end
    end

  // the dump opens and closes 2 ns after a rising edge, where no cell output moves
  task automatic open_dump();
    $dumpfile({"adc_logic_", window, ".vcd"});
    $dumpvars(0, dut);
    $display("window_start_ns = %0.3f", $realtime);
  endtask

  // the dump is never switched off, since $dumpoff would write every signal as x; the run ends here
  task automatic close_dump(input int cycles);
    $dumpall;
    $dumpflush;
    $display("window_end_ns = %0.3f", $realtime);
    $display("window_cycles = %0d", cycles);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  endtask

  initial begin
    int done;
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("window=%s", window));
    if (window != "cal" && window != "convert" && window != "whole") begin
      $display("unknown window %s, expected cal, convert or whole", window);
      $finish;
    end

    for (int k = 0; k < CHANNELS; k++) begin
      step[k]   = uniform(0.85, 1.25);
      offset[k] = uniform(-28.0, 28.0);
    end

    // reset, released 3 ns after edge 0
    repeat (4) @(posedge clk);
    #2;
    if (window != "convert") open_dump();
    #1;
    rst_n = 1'b1;
    watching = 1'b1;

    // search, edges 1 to 29; flops of the routed netlist switch 1 ns after the edge
    done = 0;
    for (int edge_count = 1; edge_count <= SEARCH_END; edge_count++) begin
      @(posedge clk);
      #1.5;
      if (cal_done === 1'b1 && done == 0) done = edge_count;
    end
    if (done != SEARCH_END)
      fail($sformatf("cal_done at edge %0d, expected %0d", done, SEARCH_END));
    #0.5;
    if (window == "cal") close_dump(SEARCH_END);
    if (window == "convert") open_dump();

    // coherent sine, 15 periods in 512 conversions
    for (int n = 0; n < CONVERSIONS; n++) begin
      vin = CENTRE + AMPLITUDE * $sin(2.0 * PI * SINE_CYCLES * n / CONVERSIONS);
      @(posedge clk);
      #2;
    end
    if (codes_seen !== 16'hffff)
      fail($sformatf("codes seen in conversion %b, expected every code", codes_seen));
    close_dump(window == "whole" ? SEARCH_END + CONVERSIONS : CONVERSIONS);
  end

endmodule
