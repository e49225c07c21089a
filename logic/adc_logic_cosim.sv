`timescale 1ns/1ps

// The ngspice Icarus interface carries at most 32 bits a port, so the contract's
// din and dout vectors are cut into ports in their own order. d_cosim numbers
// bits across the ports in declaration order, which keeps the contract's flat index.
module adc_logic_cosim #(
  parameter int CHANNELS = 15
) (
  input  wire [0:2]            control,
  input  wire [0:CHANNELS-1]   q,
  input  wire [0:2*CHANNELS-1] trim_in_low,
  input  wire [0:2*CHANNELS-1] trim_in_middle,
  input  wire [0:2*CHANNELS-1] trim_in_high,
  output wire [0:5]            status,
  output wire [0:2*CHANNELS-1] trim_low,
  output wire [0:2*CHANNELS-1] trim_middle,
  output wire [0:2*CHANNELS-1] trim_high,
  output wire [0:CHANNELS-1]   range_flag
);

  wire [6*CHANNELS-1:0] trim_in;
  wire [6*CHANNELS-1:0] trim;
  wire [CHANNELS-1:0]   q_bits;
  wire [CHANNELS-1:0]   flag_bits;
  wire                  cal;
  wire                  cal_done;
  wire [3:0]            code;

  // din[3+CHANNELS+i] = trim_in[i], dout[6+i] = trim[i]
  for (genvar i = 0; i < 2*CHANNELS; i++) begin : trim_bits
    assign trim_in[i]              = trim_in_low[i];
    assign trim_in[2*CHANNELS + i] = trim_in_middle[i];
    assign trim_in[4*CHANNELS + i] = trim_in_high[i];
    assign trim_low[i]             = trim[i];
    assign trim_middle[i]          = trim[2*CHANNELS + i];
    assign trim_high[i]            = trim[4*CHANNELS + i];
  end

  for (genvar k = 0; k < CHANNELS; k++) begin : channel_bits
    assign q_bits[k]     = q[k];
    assign range_flag[k] = flag_bits[k];
  end

  assign status = {cal, cal_done, code[0], code[1], code[2], code[3]};

  adc_logic #(.CHANNELS(CHANNELS)) logic_top (
    .clk        (control[0]),
    .rst_n      (control[1]),
    .trim_load  (control[2]),
    .trim_in    (trim_in),
    .q          (q_bits),
    .cal        (cal),
    .trim       (trim),
    .cal_done   (cal_done),
    .code       (code),
    .range_flag (flag_bits)
  );

endmodule
