`timescale 1ns/1ps

module adc_cal #(
  parameter int CHANNELS = 15
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  trim_load,
  input  logic [7*CHANNELS-1:0] trim_in,
  input  logic [CHANNELS-1:0]   decision,
  output logic                  reset_n,
  output logic                  cal,
  output logic [7*CHANNELS-1:0] trim,
  output logic                  convert,
  output logic                  cal_done,
  output logic [CHANNELS-1:0]   range_flag
);

  typedef enum logic [2:0] {START, SETTLE, SEARCH, FINISH, RUN} state_t;

  // votes per bit, a majority clears the bit
  function automatic logic [2:0] votes(input logic [2:0] index);
    case (index)
      3'd1:    votes = 3'd3;
      3'd0:    votes = 3'd5;
      default: votes = 3'd1;
    endcase
  endfunction

  logic [1:0] sync;
  state_t     state;
  logic [2:0] bit_index;
  logic [2:0] phase;
  logic [1:0] timer;
  logic       searched;
  logic       decide;
  logic       count;
  logic [2:0] majority;
  logic       idle;
  logic       search_clk;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign reset_n = sync[1];

  // the sequencer and the searches hold still from cal_done on, so their clock stops there
  // until trim_load rises or a reset clears cal_done
  assign idle = cal_done && !trim_load;

  adc_clock_gate search_gate (
    .clk       (clk),
    .enable    (!idle),
    .gated_clk (search_clk)
  );

  // sequencer
  assign decide   = (state == SEARCH) && (phase == votes(bit_index));
  assign count    = (state == SEARCH) && (phase != 3'd0) && !decide;
  assign majority = (votes(bit_index) + 3'd1) >> 1;

  always_ff @(posedge search_clk or negedge reset_n)
    if (!reset_n) begin
      state     <= START;
      cal       <= 1'b0;
      bit_index <= 3'd6;
      phase     <= 3'd0;
      timer     <= 2'd0;
      searched  <= 1'b0;
      convert   <= 1'b0;
      cal_done  <= 1'b0;
    end else begin
      cal_done <= convert;
      case (state)
        START:
          if (trim_load) begin
            state <= FINISH;
            timer <= 2'd2;
          end else begin
            state    <= SETTLE;
            cal      <= 1'b1;
            searched <= 1'b1;
            timer    <= 2'd1;
          end
        SETTLE:
          if (timer == 2'd0) begin
            state     <= SEARCH;
            bit_index <= 3'd6;
            phase     <= 3'd0;
          end else begin
            timer <= timer - 2'd1;
          end
        SEARCH:
          if (decide) begin
            phase <= 3'd0;
            if (bit_index == 3'd0) begin
              state <= FINISH;
              cal   <= 1'b0;
              timer <= 2'd2;
            end else begin
              bit_index <= bit_index - 3'd1;
            end
          end else begin
            phase <= phase + 3'd1;
          end
        FINISH:
          if (timer == 2'd0) begin
            state   <= RUN;
            convert <= 1'b1;
          end else begin
            timer <= timer - 2'd1;
          end
        default: ;
      endcase
    end

  // trim searches
  // bits 4 and 3 both weigh 8 units in the bank, so the bits below each of bits 6, 5 and 4
  // outweigh it and take back an error of its decision; the search itself stays bit by bit
  for (genvar k = 0; k < CHANNELS; k++) begin : channel
    logic [6:0] code;
    logic [2:0] ones;

    always_ff @(posedge search_clk or negedge reset_n)
      if (!reset_n) begin
        code          <= 7'b1000000;
        ones          <= 3'd0;
        range_flag[k] <= 1'b0;
      end else begin
        if (state == START && trim_load)
          code <= trim_in[7*k +: 7];

        // q = 1 puts the threshold below the tap, so the trial code is too high
        if (decide) begin
          if (ones + {2'b00, decision[k]} >= majority)
            code[bit_index] <= 1'b0;
          if (bit_index != 3'd0)
            code[bit_index - 3'd1] <= 1'b1;
          ones <= 3'd0;
        end else if (count) begin
          ones <= ones + {2'b00, decision[k]};
        end

        if (state == FINISH)
          range_flag[k] <= searched && (code == 7'b0000000 || code == 7'b1111111);
      end

    assign trim[7*k +: 7] = code;
  end

endmodule
