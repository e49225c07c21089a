`timescale 1ns/1ps

// The ngspice Icarus interface carries at most 32 bits a port, so the din and dout
// vectors are cut into ports in their own order, trim_in and trim into seven pieces
// of CHANNELS bits. d_cosim numbers bits across the ports in declaration order and
// from the left of each port, which keeps the flat index of every bit.
module adc_logic_cosim #(
  parameter int CHANNELS = 15
) (
  input  wire [0:2]          control,
  input  wire [0:CHANNELS-1] q,
  input  wire [0:CHANNELS-1] trim_in_0,
  input  wire [0:CHANNELS-1] trim_in_1,
  input  wire [0:CHANNELS-1] trim_in_2,
  input  wire [0:CHANNELS-1] trim_in_3,
  input  wire [0:CHANNELS-1] trim_in_4,
  input  wire [0:CHANNELS-1] trim_in_5,
  input  wire [0:CHANNELS-1] trim_in_6,
  output wire [0:5]          status,
  output wire [0:CHANNELS-1] trim_0,
  output wire [0:CHANNELS-1] trim_1,
  output wire [0:CHANNELS-1] trim_2,
  output wire [0:CHANNELS-1] trim_3,
  output wire [0:CHANNELS-1] trim_4,
  output wire [0:CHANNELS-1] trim_5,
  output wire [0:CHANNELS-1] trim_6,
  output wire [0:CHANNELS-1] range_flag
);

  wire [7*CHANNELS-1:0] trim_in;
  wire [7*CHANNELS-1:0] trim;
  wire [CHANNELS-1:0]   q_bits;
  wire [CHANNELS-1:0]   flag_bits;
  wire                  cal;
  wire                  cal_done;
  wire [3:0]            code;

  // din[3+CHANNELS+i] = trim_in[i], dout[6+i] = trim[i]
  for (genvar i = 0; i < CHANNELS; i++) begin : trim_bits
    assign trim_in[i]              = trim_in_0[i];
    assign trim_in[CHANNELS + i]   = trim_in_1[i];
    assign trim_in[2*CHANNELS + i] = trim_in_2[i];
    assign trim_in[3*CHANNELS + i] = trim_in_3[i];
    assign trim_in[4*CHANNELS + i] = trim_in_4[i];
    assign trim_in[5*CHANNELS + i] = trim_in_5[i];
    assign trim_in[6*CHANNELS + i] = trim_in_6[i];
    assign trim_0[i]               = trim[i];
    assign trim_1[i]               = trim[CHANNELS + i];
    assign trim_2[i]               = trim[2*CHANNELS + i];
    assign trim_3[i]               = trim[3*CHANNELS + i];
    assign trim_4[i]               = trim[4*CHANNELS + i];
    assign trim_5[i]               = trim[5*CHANNELS + i];
    assign trim_6[i]               = trim[6*CHANNELS + i];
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
