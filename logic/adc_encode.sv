`timescale 1ns/1ps

module adc_encode #(
  parameter int CHANNELS = 15
) (
  input  logic                clk,
  input  logic                reset_n,
  input  logic                convert,
  input  logic [CHANNELS-1:0] decision,
  output logic [3:0]          code
);

  logic [CHANNELS-1:0] thermometer;
  logic [CHANNELS+1:0] padded;
  logic [CHANNELS-1:0] corrected;
  logic [3:0]          ones;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) thermometer <= '0;
    else          thermometer <= decision;

  // bubble correction, three-input majority
  assign padded = {1'b0, thermometer, 1'b1};

  always_comb
    for (int k = 0; k < CHANNELS; k++)
      corrected[k] = (padded[k] & padded[k+1]) | (padded[k+1] & padded[k+2])
                   | (padded[k] & padded[k+2]);

  always_comb begin
    ones = 4'd0;
    for (int k = 0; k < CHANNELS; k++)
      ones = ones + {3'b000, corrected[k]};
  end

  // output register, held at zero until the first valid conversion
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) code <= 4'd0;
    else          code <= ones & {4{convert}};

endmodule
