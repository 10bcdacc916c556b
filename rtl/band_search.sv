`timescale 1ns / 1ps

module band_search (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        active,
    input  logic        start,
    input  logic [1:0]  mode,
    input  logic        rescale,
    input  logic [4:0]  n,
    input  logic [3:0]  last_band,
    input  logic [8:0]  last_word,
    input  logic [4:0]  last_n,
    input  logic [8:0]  seq_word,
    input  logic [11:0] cnt,
    input  logic        table_we,
    input  logic [4:0]  table_windex,
    input  logic [11:0] table_wdata,
    input  logic [4:0]  table_rindex,
    output logic [11:0] table_rdata,
    output logic [3:0]  band,
    output logic [8:0]  word,
    output logic [11:0] kc,
    output logic [11:0] band_low,
    output logic [11:0] band_high,
    output logic        done,
    output logic        target_ready,
    output logic        cnt_win,
    output logic        cnt_clr
);

  localparam logic [1:0] MODE_SEARCH = 2'd0, MODE_SELECT = 2'd1;
  localparam logic [4:0] IDLE = 5'd0, COUNT = 5'd1, SCALE_A = 5'd2, SCALE = 5'd3, SCALE_B = 5'd4,
                         CHOOSE = 5'd5, CHOOSE_B = 5'd6, CHOOSE_C = 5'd7, LOAD = 5'd8,
                         RECIPROCAL = 5'd9, INTERPOLATE = 5'd10, INTERPOLATE_B = 5'd11,
                         CORRECT = 5'd12, CORRECT_B = 5'd13, RATIO_A = 5'd14, RATIO_A2 = 5'd15,
                         RATIO_B = 5'd16, RATIO = 5'd17, CHOOSE_D = 5'd18, CHOOSE_A = 5'd19;
  localparam logic [1:0] FOR_TABLE = 2'd0, FOR_VERIFY = 2'd1, FOR_RECOUNT = 2'd2;

  logic [11:0] table_mem[32];
  logic [4:0]  state;
  logic [1:0]  purpose;
  logic        long_window;
  logic [6:0]  timer;
  logic [4:0]  index;
  logic [15:0] target;
  logic        tried;
  logic [27:0] scratch;
  logic signed [18:0] multiplicand;
  logic [16:0] multiplier;
  logic [1:0]  lane_step[4];
  logic        lane_outside[4];
  logic [15:0] lane_rank[4];
  logic        next_outside[4];
  logic [15:0] next_rank[4];
  logic [1:0]  pair_take;
  logic [1:0]  choose_step;
  logic [12:0] denominator;
  logic        div_start;
  logic [15:0] quotient;
  logic        div_done;

  logic [6:0]  timer_next;
  logic [6:0]  window;
  logic [10:0] target64;
  logic [11:0] low;
  logic [11:0] width;
  logic [11:0] last_low;
  logic [11:0] last_width;
  logic signed [35:0] full_product;
  logic [12:0] count_now;
  logic signed [12:0] error;
  logic [16:0] offset_next;
  logic [11:0] offset;
  logic [13:0] reciprocal_n;
  logic        candidate_outside[4];
  logic [15:0] candidate_rank[4];
  logic        first_outside[4];
  logic [15:0] first_rank[4];
  logic        second_outside[4];
  logic [15:0] second_rank[4];
  logic        take[4];
  logic [1:0]  winner_low;
  logic [1:0]  winner_high;
  logic signed [21:0] step_next;
  logic signed [21:0] corrected;
  logic        table_count;
  logic [4:0]  table_index;
  logic [11:0] table_data;

  function automatic logic [11:0] width_of(logic [11:0] bottom, logic [11:0] top);
    width_of = top > bottom ? top - bottom : 12'd1;
  endfunction

  // twice the distance from the middle of a band, or the distance from its nearest end
  // for a band without the target, which is ranked after
  function automatic logic [17:0] metric_of(logic [15:0] goal, logic [11:0] bottom, logic [11:0] top);
    logic [16:0] twice;
    logic [16:0] sum;
    twice = {goal, 1'b0};
    sum = 17'(bottom) + 17'(top);
    if (goal >= 16'(bottom) && goal <= 16'(top))
      metric_of = twice >= sum ? 18'(twice - sum) : 18'(sum - twice);
    else if (goal < 16'(bottom))
      metric_of = {1'b1, 17'(16'(bottom) - goal)};
    else
      metric_of = {1'b1, 17'(goal - 16'(top))};
  endfunction

  function automatic logic [2:0] shift_of(logic [11:0] span);
    if (span >= 12'd2048) shift_of = 3'd5;
    else if (span >= 12'd1024) shift_of = 3'd4;
    else if (span >= 12'd512) shift_of = 3'd3;
    else if (span >= 12'd256) shift_of = 3'd2;
    else if (span >= 12'd128) shift_of = 3'd1;
    else shift_of = 3'd0;
  endfunction

  // A band without the target ranks by its distance, which is below 2**16. A band
  // with it ranks by its share of the fine range, the distance and width shifted
  // right until the width fits 7 bits and packed as {near, span}, and d1 / w1 < d2 / w2
  // is taken as d1 w2 < d2 w1.
  function automatic logic ahead(logic outside_a, logic [15:0] rank_a, logic outside_b, logic [15:0] rank_b);
    logic [6:0] near_a;
    logic [6:0] near_b;
    logic [6:0] span_a;
    logic [6:0] span_b;
    near_a = 7'(rank_a >> 7);
    near_b = 7'(rank_b >> 7);
    span_a = 7'(rank_a);
    span_b = 7'(rank_b);
    if (outside_a != outside_b) ahead = !outside_a;
    else if (outside_a) ahead = rank_a < rank_b;
    else ahead = 14'(near_a) * 14'(span_b) < 14'(near_b) * 14'(span_a);
  endfunction

  assign table_rdata = table_mem[table_rindex];

  // a count at cold start lands on the same edge as a bus write, and wins
  assign table_count = active && !start && state == COUNT && purpose == FOR_TABLE
                       && timer_next == window + 7'd4;
  assign table_index = table_count ? index : table_windex;
  assign table_data = table_count ? cnt : table_wdata;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 32; i++) table_mem[i] <= '0;
    end else if (table_count || table_we) begin
      table_mem[table_index] <= table_data;
    end
  end

  assign target64 = {n, 6'b0};
  assign window = long_window ? 7'd64 : 7'd32;
  assign timer_next = timer + 7'd1;
  assign low = table_mem[{band, 1'b0}];
  assign width = width_of(low, table_mem[{band, 1'b1}]);
  assign last_low = table_mem[{last_band, 1'b0}];
  assign last_width = width_of(last_low, table_mem[{last_band, 1'b1}]);

  // interpolation runs only across the band, and a target outside gives an end word
  assign offset_next = 17'(target) - 17'(low);
  assign offset = offset_next[16] ? '0 : offset_next > 17'(width) ? width : offset_next[11:0];

  always_comb begin
    case (last_n)
      5'd8: reciprocal_n = 14'd8192;
      5'd9: reciprocal_n = 14'd7282;
      5'd10: reciprocal_n = 14'd6554;
      5'd11: reciprocal_n = 14'd5958;
      5'd12: reciprocal_n = 14'd5461;
      5'd13: reciprocal_n = 14'd5041;
      5'd14: reciprocal_n = 14'd4681;
      5'd15: reciprocal_n = 14'd4369;
      default: reciprocal_n = 14'd4096;
    endcase
  end

  // One multiplier, signed for the correction. Its operands are loaded in the step
  // before the one that uses the product, which keeps the table reads off its path.
  assign full_product = 36'(multiplicand) * 36'($signed({1'b0, multiplier}));

  // 64-cycle count at a fine word, linear between the band's ends
  assign count_now = 13'((full_product + 36'sd256) >>> 9);
  assign error = 13'(multiplicand);

  // Band choice: four lanes of four bands, each taking one band a cycle, then the
  // lanes merged in pairs with the lower band kept on a tie. Each lane's next band is
  // registered a cycle ahead of its comparison, and its metric is formed from the
  // table in the cycle that registers it. The lanes' comparators serve the merge.
  for (genvar lane = 0; lane < 4; lane++) begin : lanes
    logic [11:0] bottom;
    logic [11:0] top;
    logic [11:0] span;
    logic [17:0] metric;
    logic [2:0]  shift;

    assign bottom = table_mem[{2'(lane), choose_step, 1'b0}];
    assign top = table_mem[{2'(lane), choose_step, 1'b1}];
    assign span = width_of(bottom, top);
    assign metric = metric_of(target, bottom, top);
    assign shift = shift_of(span);
    assign candidate_outside[lane] = metric[17];
    assign candidate_rank[lane] = metric[17] ? metric[15:0] : {2'b0, 7'(metric[11:0] >> shift), 7'(span >> shift)};
  end

  assign winner_low = {1'b0, pair_take[0]};
  assign winner_high = {1'b1, pair_take[1]};

  always_comb begin
    for (int c = 0; c < 4; c++) begin
      first_outside[c] = next_outside[c];
      first_rank[c] = next_rank[c];
      second_outside[c] = lane_outside[c];
      second_rank[c] = lane_rank[c];
    end
    if (state == CHOOSE_C) begin
      for (int c = 0; c < 2; c++) begin
        first_outside[c] = lane_outside[2*c+1];
        first_rank[c] = lane_rank[2*c+1];
        second_outside[c] = lane_outside[2*c];
        second_rank[c] = lane_rank[2*c];
      end
    end else if (state == CHOOSE_D) begin
      first_outside[0] = lane_outside[winner_high];
      first_rank[0] = lane_rank[winner_high];
      second_outside[0] = lane_outside[winner_low];
      second_rank[0] = lane_rank[winner_low];
    end
    for (int c = 0; c < 4; c++) take[c] = ahead(first_outside[c], first_rank[c], second_outside[c], second_rank[c]);
  end

  // fine word corrected from the verification count, which has one count of noise
  always_comb begin
    logic signed [31:0] scaled;
    scaled = 32'(full_product) * 32'sd2 + 32'sd2048;
    if (error >= -13'sd1 && error <= 13'sd1) step_next = '0;
    else step_next = 22'(scaled >>> 12);
  end
  assign corrected = $signed({13'b0, word}) + $signed(22'(scratch));

  // every numerator here stays below 2**24
  serial_divide #(
      .WIDTH(24)
  ) divider (
      .ref_clk(ref_clk),
      .rst_n(rst_n),
      .start(div_start),
      .numerator(32'(scratch)),
      .denominator(32'(denominator)),
      .quotient(quotient),
      .done(div_done)
  );

  task automatic start_count(input logic [1:0] reason, input logic long);
    state <= COUNT;
    purpose <= reason;
    long_window <= long;
    timer <= '0;
    cnt_clr <= 1'b1;
    cnt_win <= 1'b0;
  endtask

  // The scratch register carries the divider's numerator, the interpolation and the
  // step of the correction. The recount is kept in the denominator, as twice the count
  // that it divides by.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      purpose <= FOR_TABLE;
      long_window <= 1'b0;
      timer <= '0;
      index <= '0;
      band <= '0;
      word <= 9'd256;
      target <= '0;
      tried <= 1'b0;
      scratch <= '0;
      multiplicand <= '0;
      multiplier <= '0;
      for (int lane = 0; lane < 4; lane++) begin
        lane_step[lane] <= '0;
        lane_outside[lane] <= 1'b0;
        lane_rank[lane] <= 16'd1;
        next_outside[lane] <= 1'b0;
        next_rank[lane] <= 16'd1;
      end
      pair_take <= '0;
      choose_step <= '0;
      denominator <= '0;
      kc <= 12'd1;
      band_low <= '0;
      band_high <= '0;
      done <= 1'b0;
      target_ready <= 1'b0;
      div_start <= 1'b0;
      cnt_win <= 1'b0;
      cnt_clr <= 1'b0;
    end else begin
      kc <= width;
      band_low <= low;
      band_high <= table_mem[{band, 1'b1}];
      div_start <= 1'b0;
      done <= 1'b0;
      target_ready <= 1'b0;
      choose_step <= '0;

      if (!active) begin
        state <= IDLE;
        cnt_win <= 1'b0;
        cnt_clr <= 1'b0;
      end else if (start) begin
        tried <= 1'b0;
        if (mode == MODE_SEARCH) begin
          index <= '0;
          band <= '0;
          word <= '0;
          start_count(FOR_TABLE, 1'b1);
        end else if (mode == MODE_SELECT) begin
          if (rescale) begin
            multiplicand <= 19'(last_width);
            multiplier <= 17'(last_word);
            state <= SCALE_A;
          end else begin
            target <= 16'(target64);
            state <= CHOOSE;
          end
        end else begin
          word <= seq_word;
          start_count(FOR_RECOUNT, 1'b0);
        end
      end else begin
        case (state)
          COUNT: begin
            cnt_clr <= 1'b0;
            cnt_win <= timer_next >= 7'd2 && timer_next <= window + 7'd1;
            timer <= timer_next;
            if (timer_next == window + 7'd4) begin
              cnt_win <= 1'b0;
              case (purpose)
                FOR_TABLE: begin
                  if (index == 5'd31) begin
                    done <= 1'b1;
                    state <= IDLE;
                  end else begin
                    index <= index + 5'd1;
                    band <= 4'((index + 5'd1) >> 1);
                    word <= index[0] ? 9'd0 : 9'd511;
                    start_count(FOR_TABLE, 1'b1);
                  end
                end
                FOR_RECOUNT: begin
                  denominator <= {cnt, 1'b0};
                  state <= RATIO_A;
                end
                // the divider still holds the reciprocal of the width, because no
                // division starts between RECIPROCAL and here
                default: begin
                  multiplicand <= 19'($signed({3'b0, n, 5'b0}) - $signed({1'b0, cnt}));
                  multiplier <= 17'(quotient);
                  state <= CORRECT;
                end
              endcase
            end
          end
          SCALE_A: begin
            multiplicand <= 19'(13'(last_low) + count_now);
            multiplier <= 17'(n);
            state <= SCALE;
          end
          SCALE: begin
            multiplicand <= 19'(full_product);
            multiplier <= 17'(reciprocal_n);
            state <= SCALE_B;
          end
          SCALE_B: begin
            target <= 16'((32'(full_product) + 32'd32768) >> 16);
            state <= CHOOSE;
          end
          CHOOSE: begin
            for (int lane = 0; lane < 4; lane++) begin
              next_outside[lane] <= candidate_outside[lane];
              next_rank[lane] <= candidate_rank[lane];
            end
            choose_step <= 2'd1;
            state <= CHOOSE_A;
          end
          CHOOSE_A: begin
            for (int lane = 0; lane < 4; lane++) begin
              lane_step[lane] <= '0;
              lane_outside[lane] <= next_outside[lane];
              lane_rank[lane] <= next_rank[lane];
              next_outside[lane] <= candidate_outside[lane];
              next_rank[lane] <= candidate_rank[lane];
            end
            choose_step <= 2'd2;
            state <= CHOOSE_B;
          end
          CHOOSE_B: begin
            for (int lane = 0; lane < 4; lane++) begin
              if (take[lane]) begin
                lane_step[lane] <= choose_step - 2'd1;
                lane_outside[lane] <= next_outside[lane];
                lane_rank[lane] <= next_rank[lane];
              end
              next_outside[lane] <= candidate_outside[lane];
              next_rank[lane] <= candidate_rank[lane];
            end
            choose_step <= choose_step + 2'd1;
            if (choose_step == 2'd0) state <= CHOOSE_C;
          end
          CHOOSE_C: begin
            pair_take <= {take[1], take[0]};
            state <= CHOOSE_D;
          end
          CHOOSE_D: begin
            band <= take[0] ? {winner_high, lane_step[winner_high]} : {winner_low, lane_step[winner_low]};
            state <= LOAD;
          end
          LOAD: begin
            scratch <= (28'd511 << 12) + 28'(width >> 1);
            denominator <= 13'(width);
            div_start <= 1'b1;
            state <= RECIPROCAL;
          end
          RECIPROCAL: begin
            if (div_done) begin
              multiplicand <= 19'(offset);
              multiplier <= 17'(quotient);
              state <= INTERPOLATE;
            end
          end
          INTERPOLATE: begin
            scratch <= 28'(full_product) + 28'd2048;
            state <= INTERPOLATE_B;
          end
          INTERPOLATE_B: begin
            word <= scratch[27:12] > 16'd511 ? 9'd511 : scratch[20:12];
            start_count(FOR_VERIFY, 1'b0);
          end
          CORRECT: begin
            scratch <= 28'(step_next);
            state <= CORRECT_B;
          end
          CORRECT_B: begin
            if (corrected < 0 && band != 4'd0 && !tried) begin
              band <= band - 4'd1;
              tried <= 1'b1;
              state <= LOAD;
            end else if (corrected > 22'sd511 && band != 4'd15 && !tried) begin
              band <= band + 4'd1;
              tried <= 1'b1;
              state <= LOAD;
            end else begin
              if (corrected < 0) word <= 9'd0;
              else if (corrected > 22'sd511) word <= 9'd511;
              else word <= corrected[8:0];
              done <= 1'b1;
              state <= IDLE;
            end
          end
          RATIO_A: begin
            multiplicand <= 19'(width);
            multiplier <= 17'(word);
            state <= RATIO_A2;
          end
          RATIO_A2: begin
            multiplicand <= 19'(13'(low) + count_now);
            multiplier <= 17'(target64);
            state <= RATIO_B;
          end
          RATIO_B: begin
            scratch <= 28'(full_product) + 28'(denominator >> 1);
            div_start <= 1'b1;
            state <= RATIO;
          end
          RATIO: begin
            if (div_done) begin
              target <= quotient;
              target_ready <= 1'b1;
              state <= CHOOSE;
            end
          end
          default: ;
        endcase
      end
    end
  end

endmodule
