`timescale 1ns / 1ps

module loop_filter (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              boost_en,
    input  logic [15:0]       therm,
    input  logic [11:0]       kp,
    input  logic [11:0]       ki,
    input  logic [4:0]        sat_value,
    input  logic [8:0]        ftw_init,
    output logic [8:0]        ftw,
    output logic [8:0]        word,
    output logic signed [5:0] error,
    output logic              saturated
);

  // the integrator holds the fine word with 12 fractional bits
  localparam int FRACTION = 12;
  localparam int WIDTH = 24;
  localparam int WORD_WIDTH = WIDTH - FRACTION;
  localparam logic signed [WIDTH-1:0] INTEGRATOR_MAX = (WIDTH'(512) << FRACTION) - 1;
  localparam logic signed [WIDTH-1:0] HALF = WIDTH'(1) << (FRACTION - 1);

  logic [3:0]              count_low;
  logic [3:0]              count_high;
  logic [3:0]              ones_low;
  logic [3:0]              ones_high;
  logic [4:0]              ones;
  logic [4:0]              boost_count;
  logic                    boost;
  logic [12:0]             kp_boosted;
  logic [17:0]             kp_multiple[9];
  logic [17:0]             kp_multiple_sat;
  logic [16:0]             ki_multiple[9];
  logic [16:0]             ki_multiple_sat;
  logic signed [WIDTH-1:0] offset_up[9];
  logic signed [WIDTH-1:0] offset_down[9];
  logic signed [WIDTH-1:0] offset_sat_up;
  logic signed [WIDTH-1:0] offset_sat_down;
  logic signed [WIDTH-1:0] integrator;
  logic signed [WIDTH-1:0] integrator_for[17];
  logic signed [WIDTH-1:0] preset;
  logic [8:0]              candidate[17];

  function automatic logic [8:0] rounded_word(logic signed [WIDTH-1:0] integrator_value,
                                              logic signed [WIDTH-1:0] offset);
    logic signed [WIDTH-1:0] sum;
    logic signed [WORD_WIDTH-1:0] whole;
    sum = integrator_value + offset;
    whole = WORD_WIDTH'(sum >>> FRACTION);
    if (whole < 0) rounded_word = 9'd0;
    else if (whole > 511) rounded_word = 9'd511;
    else rounded_word = 9'(whole);
  endfunction

  // The TDC code settles after the reference and fb edges, so it is read on the
  // falling edge. Each half of it is counted as a tree ahead of the flops and the two
  // counts are added after them, because the whole count fits neither the input's
  // half cycle nor the one that follows to the selects of the word and integrator.
  always_comb begin
    logic [1:0] pairs[8];
    logic [2:0] quads[4];
    for (int i = 0; i < 8; i++) pairs[i] = 2'(therm[2*i]) + 2'(therm[2*i+1]);
    for (int i = 0; i < 4; i++) quads[i] = 3'(pairs[2*i]) + 3'(pairs[2*i+1]);
    count_low = 4'(quads[0]) + 4'(quads[1]);
    count_high = 4'(quads[2]) + 4'(quads[3]);
  end

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      ones_low <= 4'd4;  // zero error
      ones_high <= 4'd4;
    end else begin
      ones_low <= count_low;
      ones_high <= count_high;
    end
  end

  assign ones = 5'(ones_low) + 5'(ones_high);

  assign error = $signed({1'b0, ones}) - 6'sd8;
  assign saturated = (ones == 5'd0) || (ones == 5'd16);

  // multiples of the gains, from static inputs
  assign boost = boost_en && !boost_count[4];
  assign kp_boosted = boost ? {kp, 1'b0} : {1'b0, kp};

  always_comb begin
    for (int m = 0; m < 9; m++) begin
      kp_multiple[m] = 18'(kp_boosted) * 18'(m);
      ki_multiple[m] = 17'(ki) * 17'(m);
    end
  end

  assign kp_multiple_sat = 18'(kp_boosted) * 18'(sat_value);
  assign ki_multiple_sat = 17'(ki) * 17'(sat_value);

  // kp counts 1/256 of an LSB and ki 1/4096, the integrator's unit. The
  // offsets carry the half LSB that rounds the word.
  always_comb begin
    for (int m = 0; m < 9; m++) begin
      offset_up[m] = HALF + $signed({2'b0, kp_multiple[m], 4'b0});
      offset_down[m] = HALF - $signed({2'b0, kp_multiple[m], 4'b0});
    end
  end

  assign offset_sat_up = HALF + $signed({2'b0, kp_multiple_sat, 4'b0});
  assign offset_sat_down = HALF - $signed({2'b0, kp_multiple_sat, 4'b0});

  // The integrator saturates at the ends of the fine range to avoid windup.
  // Its next value is formed for every ones count, like the word below, and
  // a late reading subtracts rather than adding a negated step.
  always_comb begin
    logic signed [WIDTH-1:0] sum;
    for (int count = 0; count < 17; count++) begin
      if (count == 0) sum = integrator - WIDTH'({1'b0, ki_multiple_sat});
      else if (count == 16) sum = integrator + WIDTH'({1'b0, ki_multiple_sat});
      else if (count < 8) sum = integrator - WIDTH'({1'b0, ki_multiple[8-count]});
      else sum = integrator + WIDTH'({1'b0, ki_multiple[count-8]});
      if (sum < 0) integrator_for[count] = '0;
      else if (sum > INTEGRATOR_MAX) integrator_for[count] = INTEGRATOR_MAX;
      else integrator_for[count] = sum;
    end
  end

  assign preset = $signed({3'b0, ftw_init, {FRACTION{1'b0}}});

  // Only half a cycle separates the sample from the word, so the word is
  // formed for every possible ones count and the sample selects one.
  always_comb begin
    candidate[0] = rounded_word(integrator, offset_sat_down);
    candidate[16] = rounded_word(integrator, offset_sat_up);
    for (int count = 1; count < 16; count++) begin
      if (count < 8) candidate[count] = rounded_word(integrator, offset_down[8-count]);
      else candidate[count] = rounded_word(integrator, offset_up[count-8]);
    end
  end

  // integrator rounded to a word, for the sequencer
  always_comb begin
    logic signed [WIDTH-1:0] rounded;
    rounded = (integrator + HALF) >>> FRACTION;
    word = rounded > 511 ? 9'd511 : 9'(rounded);
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator <= WIDTH'(256) << FRACTION;
      ftw <= 9'd256;
      boost_count <= '0;
    end else if (!enable) begin
      integrator <= preset;
      ftw <= ftw_init;
      boost_count <= '0;
    end else begin
      integrator <= integrator_for[ones];
      ftw <= candidate[ones];
      if (!boost_count[4]) boost_count <= boost_count + 5'd1;
    end
  end

endmodule
