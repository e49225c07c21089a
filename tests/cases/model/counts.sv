`timescale 1ns/1ps

module adc_model_tb;
  initial begin
    $display("failures = %0d", 2);
    $finish;
  end
endmodule
