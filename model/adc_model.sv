`timescale 1ns/1ps

package adc_model_units;

  // units of the fixed load and of one bank, on each output
  localparam int FIXED_UNITS = 53;
  localparam int BANK_UNITS  = 71;
  localparam int VALUES      = BANK_UNITS + 1;

  function automatic int weight(input int position);
    case (position)
      6:       weight = 32;
      5:       weight = 16;
      4, 3:    weight = 8;
      2:       weight = 4;
      1:       weight = 2;
      default: weight = 1;
    endcase
  endfunction

  function automatic int units(input logic [6:0] pattern);
    units = 0;
    for (int position = 0; position < 7; position++)
      if (pattern[position]) units += weight(position);
  endfunction

  // diode-load balance: the input difference that cancels (Id/gm) ln(W_outp / W_outn)
  // the code bank on outp switches in the pattern's units, the complement bank on outn the other
  // units of its 71, and the half-step unit on outp is in during conversion only
  function automatic real log_balance(input real id_gm, input int value, input bit half);
    log_balance = -id_gm * $ln((1.0 * FIXED_UNITS + value + half)
                             / (1.0 * FIXED_UNITS + BANK_UNITS - value));
  endfunction

endpackage

module adc_model_ladder (
  input  real refp,
  input  real refn,
  input  real source_ohms,
  input  real segment_ohms [16],
  output real tap [15]
);

  // resistance from the refn source to the top of each segment
  real below [17];

  assign below[0] = source_ohms;

  for (genvar segment = 0; segment < 16; segment++) begin : sums
    assign below[segment + 1] = below[segment] + segment_ohms[segment];
  end

  for (genvar k = 0; k < 15; k++) begin : taps
    assign tap[k] = refn + (refp - refn) * below[k + 1] / (below[16] + source_ohms);
  end

endmodule

module adc_model_slice
  import adc_model_units::*;
#(
  parameter bit  OFFSET_GIVEN = 1'b0,
  parameter real OFFSET       = 0.0,
  parameter real DECISION_NS  = 2.5
) (
  input  logic       clk,
  input  logic       cal,
  input  logic [6:0] trim,
  input  real        vin,
  input  real        tap,
  input  int         stream,
  input  int         loads,
  input  real        offset_sigma,
  input  real        noise_rms,
  input  real        unit_sigma,
  input  real        id_gm,
  input  real        balance_calibration [VALUES],
  input  real        balance_conversion [VALUES],
  output logic       q
);

  real offset;

  // threshold in conversion less the tap, noise excluded
  real residual;

  // current errors of the switched units summed by bit, in units, with the half-step unit at outp 7
  real outp_error [8];
  real outn_error [7];

  int  offset_seed;
  int  noise_seed;
  int  unit_seed;
  int  drawn_stream = 0;
  int  drawn_loads  = 0;

  // balance of the pattern and mode in force
  bit         balanced = 1'b0;
  logic [6:0] balanced_trim;
  logic       balanced_cal;
  real        trim_balance;

  // $dist_normal takes its seed as its state, and nearby seeds give nearly equal first draws,
  // so every stream starts from a hashed seed
  function automatic int scramble(input int value);
    logic [31:0] x;
    x = value;
    x = (x ^ (x >> 16)) * 32'h045d9f3b;
    x = (x ^ (x >> 16)) * 32'h045d9f3b;
    scramble = x ^ (x >> 16);
  endfunction

  task automatic draw();
    offset_seed = scramble(2*stream);
    noise_seed  = scramble(2*stream + 1);
    unit_seed   = scramble(-1 - stream);
    offset = OFFSET_GIVEN ? OFFSET : offset_sigma * $dist_normal(offset_seed, 0, 1000000) / 1.0e6;
    for (int position = 0; position < 7; position++) begin
      outp_error[position] = unit_errors(weight(position));
      outn_error[position] = unit_errors(weight(position));
    end
    outp_error[7] = unit_errors(1);
    drawn_stream = stream;
    drawn_loads  = loads;
  endtask

  function automatic real unit_errors(input int count);
    unit_errors = 0.0;
    repeat (count)
      unit_errors += unit_sigma * $dist_normal(unit_seed, 0, 1000000) / 1.0e6;
  endfunction

  // a side whose switched units carry relative current errors e_i draws the current of W + sum(e_i)
  // units instead of W, so the table's balance moves by
  //   -(Id/gm) ln((1 + E_outp / W_outp) / (1 + E_outn / W_outn))
  // with W the nominal units on that side (fixed load, switched bank units, half-step unit) and E
  // the summed errors of its switched units; the fixed loads' mismatch belongs to the raw offset
  function automatic real balance(input logic [6:0] pattern, input bit half);
    int  value;
    real outp_units;
    real outn_units;
    real outp_sum;
    real outn_sum;
    value      = units(pattern);
    outp_units = FIXED_UNITS + value + half;
    outn_units = FIXED_UNITS + BANK_UNITS - value;
    outp_sum   = half ? outp_error[7] : 0.0;
    outn_sum   = 0.0;
    for (int position = 0; position < 7; position++)
      if (pattern[position]) outp_sum += outp_error[position];
      else                   outn_sum += outn_error[position];
    balance = (half ? balance_conversion[value] : balance_calibration[value])
            - id_gm * $ln((1.0 + outp_sum / outp_units) / (1.0 + outn_sum / outn_units));
  endfunction

  // latch, decided on the rising edge with cal and trim as they stand before it
  always @(posedge clk) begin
    real level;
    real threshold;

    // draws follow the first decision after the seed or the parameters change, so a bench may set
    // either at time 0 in any order
    if (stream != drawn_stream || loads != drawn_loads) begin
      draw();
      balanced = 1'b0;
    end

    // $isunknown of a concatenation is always 1 in Icarus 13, so the reduction is tested instead
    if ((^{cal, trim}) === 1'bx) begin
      q <= #(DECISION_NS) 1'bx;
    end else begin
      // the balance takes most of the run time, so it is found again only when it can change
      if (!balanced || trim != balanced_trim || cal != balanced_cal) begin
        trim_balance  = balance(trim, !cal);
        residual      = offset + balance(trim, 1'b1);
        balanced_trim = trim;
        balanced_cal  = cal;
        balanced      = 1'b1;
      end

      level     = cal ? tap : vin;
      threshold = tap + trim_balance + offset
                + noise_rms * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
      q <= #(DECISION_NS) level > threshold;
    end
  end

endmodule

// voltages in volts, resistances in ohms
// slices whose bit of OFFSET_GIVEN is set take their OFFSET_k, the others draw theirs from the offset sigma
// a parameter file named by PARAMS takes the place of ID_GM, NOISE_RMS, OFFSET_SIGMA, SEGMENT_UNITS,
// UNIT_OHMS and SOURCE_OHMS, which hold with the log law while it is empty
module adc_model
  import adc_model_units::*;
#(
  parameter string           PARAMS        = "",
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
  output logic         cal_done,
  output logic [3:0]   code,
  output logic [14:0]  range_flag
);

  localparam int CHANNELS = 15;

  logic cal;

  // a bench may change these at run time, after which the file is read again and every slice
  // draws its offset and unit errors again at its next decision
  string params   = PARAMS;
  int    seed     = SEED;
  bit    noise_on = 1'b1;

  // parameters in force
  string corner;
  real   source_ohms;
  real   segment_ohms [16];
  real   noise_rms;
  real   offset_sigma;
  real   unit_sigma;
  real   id_gm;
  real   balance_calibration [VALUES];
  real   balance_conversion [VALUES];
  int    loads = 0;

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

  task automatic use_defaults();
    corner       = "";
    source_ohms  = SOURCE_OHMS;
    noise_rms    = NOISE_RMS;
    offset_sigma = OFFSET_SIGMA;
    unit_sigma   = 0.0;
    id_gm        = ID_GM;
    for (int segment = 0; segment < 16; segment++) begin
      if (SEGMENT_UNITS[8*segment +: 8] == 8'd0)
        $fatal(1, "ladder segment %0d has no units", segment);
      segment_ohms[segment] = UNIT_OHMS / SEGMENT_UNITS[8*segment +: 8];
    end
    for (int value = 0; value < VALUES; value++) begin
      balance_calibration[value] = log_balance(ID_GM, value, 1'b0);
      balance_conversion[value]  = log_balance(ID_GM, value, 1'b1);
    end
  endtask

  // tab, line feed and carriage return by number, since Icarus reads "\r" as a plain r
  function automatic bit is_blank(input byte character);
    is_blank = character == " " || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic bit is_digit(input byte character);
    is_digit = character >= "0" && character <= "9";
  endfunction

  function automatic bit is_count(input string text);
    is_count = text.len() > 0 && text.len() < 4;
    for (int i = 0; i < text.len(); i++)
      if (!is_digit(text[i])) is_count = 1'b0;
  endfunction

  // decimal number with optional sign, fraction and exponent (no nan or inf)
  function automatic bit is_number(input string text);
    int i;
    int digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits > 0 && i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      if (!(i < text.len() && is_digit(text[i]))) digits = 0;
      while (i < text.len() && is_digit(text[i])) i++;
    end
    is_number = digits > 0 && i == text.len();
  endfunction

  function automatic bit is_finite(input real value);
    is_finite = value == value && value - value == 0.0;
  endfunction

  task automatic refuse(input string path, input int number, input string text);
    $fatal(1, "%s line %0d: %s", path, number, text);
  endtask

  // one scalar, a number no less than zero
  task automatic read_scalar(input string path, input int number, input string key, input int count,
                             input string text, inout int seen, output real value);
    if (seen != 0)
      refuse(path, number, $sformatf("%s repeats line %0d", key, seen));
    if (count != 2 || !is_number(text))
      refuse(path, number, $sformatf("expected '%s VALUE'", key));
    value = text.atoreal();
    if (!is_finite(value))
      refuse(path, number, $sformatf("%s is not finite", key));
    if (value < 0.0)
      refuse(path, number, $sformatf("%s is negative", key));
    seen = number;
  endtask

  task automatic read_params(input string path);
    int    file;
    int    number;
    int    count;
    int    index;
    string line;
    string key;
    string first;
    string second;
    string third;
    int    corner_line;
    int    source_line;
    int    noise_line;
    int    sigma_line;
    int    unit_line;
    int    segment_line [16];
    int    balance_line [VALUES];

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "%s: cannot open the model's parameter file", path);
    corner_line = 0;
    source_line = 0;
    noise_line  = 0;
    sigma_line  = 0;
    unit_line   = 0;
    unit_sigma  = 0.0;
    for (int segment = 0; segment < 16; segment++) segment_line[segment] = 0;
    for (int value = 0; value < VALUES; value++) balance_line[value] = 0;

    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;

      // fields up to a comment
      count = 0;
      index = 0;
      while (index < line.len() && line[index] != "#") begin
        if (is_blank(line[index])) begin
          index++;
        end else begin
          int    start;
          string text;
          start = index;
          while (index < line.len() && line[index] != "#" && !is_blank(line[index])) index++;
          text = line.substr(start, index - 1);
          case (count)
            0:       key    = text;
            1:       first  = text;
            2:       second = text;
            3:       third  = text;
            default: refuse(path, number, "too many fields");
          endcase
          count++;
        end
      end
      if (count == 0) continue;

      if (key == "corner") begin
        if (corner_line != 0)
          refuse(path, number, $sformatf("corner repeats line %0d", corner_line));
        if (count != 2)
          refuse(path, number, "expected 'corner NAME'");
        corner = first;
        corner_line = number;
      end else if (key == "source_ohms") begin
        read_scalar(path, number, key, count, first, source_line, source_ohms);
      end else if (key == "noise_rms") begin
        read_scalar(path, number, key, count, first, noise_line, noise_rms);
      end else if (key == "offset_sigma") begin
        read_scalar(path, number, key, count, first, sigma_line, offset_sigma);
      end else if (key == "unit_sigma") begin
        read_scalar(path, number, key, count, first, unit_line, unit_sigma);
      end else if (key == "segment_ohms") begin
        int segment;
        if (count != 3 || !is_count(first) || !is_number(second))
          refuse(path, number, "expected 'segment_ohms K OHMS'");
        segment = first.atoi();
        if (segment > 15)
          refuse(path, number, $sformatf("segment %0d is outside 0 to 15", segment));
        if (segment_line[segment] != 0)
          refuse(path, number, $sformatf("segment %0d repeats line %0d", segment,
                                         segment_line[segment]));
        segment_ohms[segment] = second.atoreal();
        if (!is_finite(segment_ohms[segment]) || !(segment_ohms[segment] > 0.0))
          refuse(path, number, $sformatf("segment %0d is not a finite resistance above 0 ohm", segment));
        segment_line[segment] = number;
      end else if (key == "balance") begin
        int value;
        if (count != 4 || !is_count(first) || !is_number(second) || !is_number(third))
          refuse(path, number, "expected 'balance VALUE CALIBRATION_V CONVERSION_V'");
        value = first.atoi();
        if (value > BANK_UNITS)
          refuse(path, number, $sformatf("value %0d is outside 0 to %0d", value, BANK_UNITS));
        if (balance_line[value] != 0)
          refuse(path, number, $sformatf("balance %0d repeats line %0d", value,
                                         balance_line[value]));
        balance_calibration[value] = second.atoreal();
        balance_conversion[value]  = third.atoreal();
        if (!is_finite(balance_calibration[value]) || !is_finite(balance_conversion[value]))
          refuse(path, number, $sformatf("balance %0d is not finite", value));
        balance_line[value] = number;
      end else begin
        refuse(path, number, $sformatf("unknown key '%s'", key));
      end
    end
    $fclose(file);

    // every key but unit_sigma, once
    number++;
    if (corner_line == 0) refuse(path, number, "end of file without corner");
    if (source_line == 0) refuse(path, number, "end of file without source_ohms");
    if (noise_line == 0)  refuse(path, number, "end of file without noise_rms");
    if (sigma_line == 0)  refuse(path, number, "end of file without offset_sigma");
    for (int segment = 0; segment < 16; segment++)
      if (segment_line[segment] == 0)
        refuse(path, number, $sformatf("end of file without segment_ohms %0d", segment));
    for (int value = 0; value < VALUES; value++)
      if (balance_line[value] == 0)
        refuse(path, number, $sformatf("end of file without balance %0d", value));

    // a balance that rises with the value means the trim's sign is reversed
    if (!(balance_calibration[0] > balance_calibration[BANK_UNITS])
        || !(balance_conversion[0] > balance_conversion[BANK_UNITS]))
      $fatal(1, "%s: the balance does not fall from value 0 to value %0d", path, BANK_UNITS);

    // Id/gm for the unit errors, from the span of the calibration balance, over which the log law
    // gives 2 (Id/gm) ln(124/53)
    id_gm = (balance_calibration[0] - balance_calibration[BANK_UNITS])
          / (2.0 * $ln((1.0 * FIXED_UNITS + BANK_UNITS) / FIXED_UNITS));
  endtask

  initial forever begin
    if (params == "") use_defaults();
    else              read_params(params);
    loads++;
    @(params);
  end

  adc_model_ladder ladder (
    .refp         (refp),
    .refn         (refn),
    .source_ohms  (source_ohms),
    .segment_ohms (segment_ohms),
    .tap          (tap)
  );

  for (genvar k = 0; k < CHANNELS; k++) begin : slice
    int stream;

    assign stream = CHANNELS*seed + k;

    adc_model_slice #(
      .OFFSET_GIVEN (OFFSET_GIVEN[k]),
      .OFFSET       (given_offset(k)),
      .DECISION_NS  (DECISION_NS)
    ) comparator (
      .clk                 (clk),
      .cal                 (cal),
      .trim                (trim[7*k +: 7]),
      .vin                 (vin),
      .tap                 (tap[k]),
      .stream              (stream),
      .loads               (loads),
      .offset_sigma        (offset_sigma),
      .noise_rms           (noise_on ? noise_rms : 0.0),
      .unit_sigma          (unit_sigma),
      .id_gm               (id_gm),
      .balance_calibration (balance_calibration),
      .balance_conversion  (balance_conversion),
      .q                   (q[k])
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
