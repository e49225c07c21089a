`timescale 1ns/1ps

module adc_logic #(
  parameter int CHANNELS = 15
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  trim_load,
  input  logic [7*CHANNELS-1:0] trim_in,
  input  logic [CHANNELS-1:0]   q,
  output logic                  cal,
  output logic [7*CHANNELS-1:0] trim,
  output logic                  cal_done,
  output logic [3:0]            code,
  output logic [CHANNELS-1:0]   range_flag
);

  logic                reset_n;
  logic                convert;
  logic [CHANNELS-1:0] decision;

  // q is sampled on the falling edge, because the latch decides while clk is high
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) decision <= '0;
    else          decision <= q;

  adc_cal #(.CHANNELS(CHANNELS)) calibration (
    .clk        (clk),
    .rst_n      (rst_n),
    .trim_load  (trim_load),
    .trim_in    (trim_in),
    .decision   (decision),
    .reset_n    (reset_n),
    .cal        (cal),
    .trim       (trim),
    .convert    (convert),
    .cal_done   (cal_done),
    .range_flag (range_flag)
  );

  adc_encode #(.CHANNELS(CHANNELS)) encoder (
    .clk      (clk),
    .reset_n  (reset_n),
    .convert  (convert),
    .decision (decision),
    .code     (code)
  );

endmodule
