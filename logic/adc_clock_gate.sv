`timescale 1ns/1ps

module adc_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gated_clk)
  );
`else
  // behavioural model of the library cell, since the RTL benches load no cell models
  logic open;

  always_latch
    if (!clk) open <= enable;

  assign gated_clk = clk & open;
`endif

endmodule
