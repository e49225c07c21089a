`timescale 1ns/1ps

module adc_model_ladder #(
  parameter logic [16*8-1:0] SEGMENT_UNITS = {16{8'd8}},
  parameter real             UNIT_OHMS     = 500.0,
  parameter real             SOURCE_OHMS   = 0.0
) (
  input  real refp,
  input  real refn,
  output real tap [15]
);

  // segment 0 runs from refn to tap 1, segment 15 from tap 15 to refp
  function automatic real segment_ohms(input int segment);
    segment_ohms = UNIT_OHMS / SEGMENT_UNITS[8*segment +: 8];
  endfunction

  // resistance from the refn source to the top of a number of segments
  function automatic real below(input int segments);
    below = SOURCE_OHMS;
    for (int segment = 0; segment < segments; segment++)
      below += segment_ohms(segment);
  endfunction

  initial
    for (int segment = 0; segment < 16; segment++)
      if (SEGMENT_UNITS[8*segment +: 8] == 8'd0)
        $fatal(1, "ladder segment %0d has no units", segment);

  for (genvar k = 0; k < 15; k++) begin : taps
    assign tap[k] = refn + (refp - refn) * below(k + 1) / (below(16) + SOURCE_OHMS);
  end

endmodule

module adc_model_slice #(
  parameter real ID_GM        = 64.2e-3,
  parameter real NOISE_RMS    = 0.25e-3,
  parameter bit  OFFSET_GIVEN = 1'b0,
  parameter real OFFSET       = 0.0,
  parameter real OFFSET_SIGMA = 6.5e-3,
  parameter int  STREAM       = 0,
  parameter real DECISION_NS  = 2.5
) (
  input  logic       clk,
  input  logic       cal,
  input  logic [6:0] trim,
  input  real        vin,
  input  real        tap,
  output logic       q
);

  // units of the fixed load and of one bank, on each output
  localparam real FIXED_UNITS = 53.0;
  localparam real BANK_UNITS  = 71.0;

  real offset;
  int  offset_seed;
  int  noise_seed;

  // $dist_normal takes its seed as its state, and nearby seeds give nearly equal first draws,
  // so every stream starts from a hashed seed
  function automatic int scramble(input int value);
    logic [31:0] x;
    x = value;
    x = (x ^ (x >> 16)) * 32'h045d9f3b;
    x = (x ^ (x >> 16)) * 32'h045d9f3b;
    scramble = x ^ (x >> 16);
  endfunction

  function automatic int units(input logic [6:0] pattern);
    units = 32*pattern[6] + 16*pattern[5] + 8*pattern[4] + 8*pattern[3]
          + 4*pattern[2] + 2*pattern[1] + pattern[0];
  endfunction

  // diode-load balance, shift = (Id/gm) ln(W_outp / W_outn)
  // the code bank on outp switches in the pattern's units, the complement bank on outn the other
  // units of its 71, and the half-step unit on outp is in during conversion only
  function automatic real trim_law(input int value, input bit half);
    trim_law = ID_GM * $ln((FIXED_UNITS + value + half) / (FIXED_UNITS + BANK_UNITS - value));
  endfunction

  initial begin
    offset_seed = scramble(2*STREAM);
    noise_seed  = scramble(2*STREAM + 1);
    offset = OFFSET_GIVEN ? OFFSET : OFFSET_SIGMA * $dist_normal(offset_seed, 0, 1000000) / 1.0e6;
  end

  // latch, decided on the rising edge with cal and trim as they stand before it
  always @(posedge clk) begin
    real level;
    real threshold;
    // $isunknown of a concatenation is always 1 in Icarus 13, so the reduction is tested instead
    if ((^{cal, trim}) === 1'bx) begin
      q <= #(DECISION_NS) 1'bx;
    end else begin
      level     = cal ? tap : vin;
      threshold = tap + offset - trim_law(units(trim), !cal)
                + NOISE_RMS * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
      q <= #(DECISION_NS) level > threshold;
    end
  end

endmodule

// voltages in volts, resistances in ohms
// slices whose bit of OFFSET_GIVEN is set take their OFFSET_k, the others draw theirs from OFFSET_SIGMA
module adc_model #(
  // 64.2 mV sets the step at mid code to 1.45 mV, the smallest step slice_trim measured at tt
  parameter real             ID_GM         = 64.2e-3,
  parameter real             NOISE_RMS     = 0.25e-3,
  parameter real             OFFSET_SIGMA  = 6.5e-3,
  parameter logic [14:0]     OFFSET_GIVEN  = '0,
  parameter real             OFFSET_1      = 0.0,
  parameter real             OFFSET_2      = 0.0,
  parameter real             OFFSET_3      = 0.0,
  parameter real             OFFSET_4      = 0.0,
  parameter real             OFFSET_5      = 0.0,
  parameter real             OFFSET_6      = 0.0,
  parameter real             OFFSET_7      = 0.0,
  parameter real             OFFSET_8      = 0.0,
  parameter real             OFFSET_9      = 0.0,
  parameter real             OFFSET_10     = 0.0,
  parameter real             OFFSET_11     = 0.0,
  parameter real             OFFSET_12     = 0.0,
  parameter real             OFFSET_13     = 0.0,
  parameter real             OFFSET_14     = 0.0,
  parameter real             OFFSET_15     = 0.0,
  parameter int              SEED          = 1,
  // res_high_po units in parallel, eight bits a segment, segment 0 at refn
  parameter logic [16*8-1:0] SEGMENT_UNITS = {16{8'd8}},
  parameter real             UNIT_OHMS     = 500.0,
  parameter real             SOURCE_OHMS   = 0.0,
  parameter real             DECISION_NS   = 2.5
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         trim_load,
  input  logic [104:0] trim_in,
  input  real          vin,
  input  real          refp,
  input  real          refn,
  output logic         cal,
  output logic         cal_done,
  output logic [3:0]   code,
  output logic [14:0]  range_flag
);

  localparam int CHANNELS = 15;

  real                   tap [CHANNELS];
  logic [7*CHANNELS-1:0] trim;
  logic [CHANNELS-1:0]   q;

  function automatic real given_offset(input int k);
    case (k)
      0:       given_offset = OFFSET_1;
      1:       given_offset = OFFSET_2;
      2:       given_offset = OFFSET_3;
      3:       given_offset = OFFSET_4;
      4:       given_offset = OFFSET_5;
      5:       given_offset = OFFSET_6;
      6:       given_offset = OFFSET_7;
      7:       given_offset = OFFSET_8;
      8:       given_offset = OFFSET_9;
      9:       given_offset = OFFSET_10;
      10:      given_offset = OFFSET_11;
      11:      given_offset = OFFSET_12;
      12:      given_offset = OFFSET_13;
      13:      given_offset = OFFSET_14;
      default: given_offset = OFFSET_15;
    endcase
  endfunction

  adc_model_ladder #(
    .SEGMENT_UNITS (SEGMENT_UNITS),
    .UNIT_OHMS     (UNIT_OHMS),
    .SOURCE_OHMS   (SOURCE_OHMS)
  ) ladder (
    .refp (refp),
    .refn (refn),
    .tap  (tap)
  );

  for (genvar k = 0; k < CHANNELS; k++) begin : slice
    adc_model_slice #(
      .ID_GM        (ID_GM),
      .NOISE_RMS    (NOISE_RMS),
      .OFFSET_GIVEN (OFFSET_GIVEN[k]),
      .OFFSET       (given_offset(k)),
      .OFFSET_SIGMA (OFFSET_SIGMA),
      .STREAM       (CHANNELS*SEED + k),
      .DECISION_NS  (DECISION_NS)
    ) comparator (
      .clk  (clk),
      .cal  (cal),
      .trim (trim[7*k +: 7]),
      .vin  (vin),
      .tap  (tap[k]),
      .q    (q[k])
    );
  end

  adc_logic #(.CHANNELS(CHANNELS)) digital (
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

endmodule
