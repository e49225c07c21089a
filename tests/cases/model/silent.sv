`timescale 1ns/1ps

module adc_model_tb;
  initial $finish;
endmodule
