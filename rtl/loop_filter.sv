`timescale 1ns / 1ps

module loop_filter (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic [15:0]       therm,
    input  logic [11:0]       kp,
    input  logic [11:0]       ki,
    input  logic [4:0]        sat_value,
    input  logic [8:0]        ftw_init,
    output logic [8:0]        ftw,
    output logic signed [5:0] error,
    output logic              saturated
);

  // the integrator holds the fine word with 12 fractional bits
  localparam int FRACTION = 12;
  localparam int WIDTH = 24;
  localparam int WORD_WIDTH = WIDTH - FRACTION;
  localparam logic signed [WIDTH-1:0] INTEGRATOR_MAX = (WIDTH'(512) << FRACTION) - 1;
  localparam logic signed [WIDTH-1:0] HALF = WIDTH'(1) << (FRACTION - 1);

  logic [15:0]             sample;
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
  logic signed [17:0]      increment_for[17];
  logic signed [17:0]      increment;
  logic signed [WIDTH-1:0] integrator;
  logic signed [WIDTH-1:0] integrator_sum;
  logic signed [WIDTH-1:0] integrator_now;
  logic signed [WIDTH-1:0] preset;
  logic [8:0]              candidate[17];
  logic [8:0]              candidate_row[9];

  function automatic logic [8:0] rounded_word(logic signed [WIDTH-1:0] integrator_value,
                                              logic signed [WIDTH-1:0] offset);
    logic signed [WIDTH-1:0] sum;
    logic signed [WORD_WIDTH-1:0] word;
    sum = integrator_value + offset;
    word = WORD_WIDTH'(sum >>> FRACTION);
    if (word < 0) rounded_word = 9'd0;
    else if (word > 511) rounded_word = 9'd511;
    else rounded_word = 9'(word);
  endfunction

  // the TDC code settles after the reference and fb edges, so it is read
  // on the falling edge
  always_ff @(negedge ref_clk) begin
    if (!rst_n) sample <= 16'h00ff;  // zero error
    else sample <= therm;
  end

  // ones count, by halves for a shallower select of the word
  always_comb begin
    ones_low = '0;
    ones_high = '0;
    for (int i = 0; i < 8; i++) begin
      ones_low = ones_low + 4'(sample[i]);
      ones_high = ones_high + 4'(sample[i+8]);
    end
  end

  assign ones = 5'(ones_low) + 5'(ones_high);

  assign error = $signed({1'b0, ones}) - 6'sd8;
  assign saturated = (ones == 5'd0) || (ones == 5'd16);

  // multiples of the gains, from static inputs
  assign boost = !boost_count[4];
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

  // The integral step of a sample is added in the cycle after it, which
  // keeps the adder out of the half cycle. The integrator saturates at the
  // ends of the fine range to avoid windup.
  always_comb begin
    increment_for[0] = -$signed({1'b0, ki_multiple_sat});
    increment_for[16] = $signed({1'b0, ki_multiple_sat});
    for (int count = 1; count < 16; count++) begin
      if (count < 8) increment_for[count] = -$signed({1'b0, ki_multiple[8-count]});
      else increment_for[count] = $signed({1'b0, ki_multiple[count-8]});
    end
  end

  assign preset = $signed({3'b0, ftw_init, {FRACTION{1'b0}}});
  assign integrator_sum = integrator + WIDTH'(increment);

  always_comb begin
    if (integrator_sum < 0) integrator_now = '0;
    else if (integrator_sum > INTEGRATOR_MAX) integrator_now = INTEGRATOR_MAX;
    else integrator_now = integrator_sum;
  end

  // Only half a cycle separates the sample from the word, so the word is
  // formed for every possible ones count and the sample selects one.
  always_comb begin
    candidate[0] = rounded_word(integrator_now, offset_sat_down);
    candidate[16] = rounded_word(integrator_now, offset_sat_up);
    for (int count = 1; count < 16; count++) begin
      if (count < 8) candidate[count] = rounded_word(integrator_now, offset_down[8-count]);
      else candidate[count] = rounded_word(integrator_now, offset_up[count-8]);
    end
  end

  always_comb begin
    for (int low = 0; low < 9; low++) candidate_row[low] = candidate[5'(low)+5'(ones_high)];
  end

  always_ff @(posedge ref_clk) begin
    if (!rst_n || !enable) begin
      integrator <= preset;
      increment <= '0;
      ftw <= ftw_init;
      boost_count <= '0;
    end else begin
      integrator <= integrator_now;
      increment <= increment_for[ones];
      ftw <= candidate_row[ones_low];
      if (boost) boost_count <= boost_count + 5'd1;
    end
  end

endmodule
