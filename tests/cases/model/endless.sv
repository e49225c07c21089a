`timescale 1ns/1ps

module adc_model_tb;
  logic clk = 1'b0;
  always #5 clk = ~clk;
endmodule
