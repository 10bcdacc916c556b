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
  logic [15:0] reciprocal;
  logic        tried;
  logic [11:0] count_value;
  logic [12:0] count_first;
  logic [26:0] count_product;
  logic [12:0] count_here;
  logic signed [12:0] error;
  logic [27:0] product;
  logic [11:0] offset;
  logic [11:0] end_low;
  logic [11:0] end_width;
  logic signed [21:0] step_size;
  logic        outside[16];
  logic [16:0] distance[16];
  logic [11:0] near_distance[16];
  logic [11:0] band_span[16];
  logic [2:0]  span_shift[16];
  logic [8:0]  scale_word;
  logic [3:0]  lane_band[4];
  logic        lane_outside[4];
  logic [16:0] lane_distance[4];
  logic [6:0]  lane_near[4];
  logic [6:0]  lane_span[4];
  logic [3:0]  next_band[4];
  logic        next_outside[4];
  logic [16:0] next_distance[4];
  logic [6:0]  next_near[4];
  logic [6:0]  next_span[4];
  logic [3:0]  pair_band[2];
  logic        pair_outside[2];
  logic [16:0] pair_distance[2];
  logic [6:0]  pair_near[2];
  logic [6:0]  pair_span[2];
  logic [1:0]  choose_step;
  logic [31:0] numerator;
  logic [31:0] denominator;
  logic        div_start;
  logic [15:0] quotient;
  logic        div_done;

  logic [6:0]  timer_next;
  logic [6:0]  window;
  logic [10:0] target64;
  logic [11:0] low;
  logic [20:0] scaled_end;
  logic [16:0] offset_next;
  logic [13:0] reciprocal_n;
  logic [11:0] width;
  logic [6:0]  short_near[16];
  logic [6:0]  short_span[16];
  logic [3:0]  candidate_band[4];
  logic        lane_take[4];
  logic        pair_take[2];
  logic        final_take;
  logic [17:0] metric_now[16];
  logic signed [21:0] step_next;
  logic signed [21:0] corrected;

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

  // Bands that hold the target are compared by their share of the fine range,
  // d1 / w1 < d2 / w2 taken as d1 w2 < d2 w1. Both are shifted right until the
  // width fits 7 bits, which keeps the multipliers short, and the distance is
  // within the width there.
  function automatic logic ahead(logic outside_a, logic [16:0] distance_a, logic [6:0] near_a,
                                 logic [6:0] span_a, logic outside_b, logic [16:0] distance_b,
                                 logic [6:0] near_b, logic [6:0] span_b);
    if (outside_a != outside_b) ahead = !outside_a;
    else if (outside_a) ahead = distance_a < distance_b;
    else ahead = 14'(near_a) * 14'(span_b) < 14'(near_b) * 14'(span_a);
  endfunction

  function automatic logic [2:0] shift_of(logic [11:0] span);
    if (span >= 12'd2048) shift_of = 3'd5;
    else if (span >= 12'd1024) shift_of = 3'd4;
    else if (span >= 12'd512) shift_of = 3'd3;
    else if (span >= 12'd256) shift_of = 3'd2;
    else if (span >= 12'd128) shift_of = 3'd1;
    else shift_of = 3'd0;
  endfunction

  assign table_rdata = table_mem[table_rindex];

  always_comb begin
    for (int b = 0; b < 16; b++) metric_now[b] = metric_of(target, table_mem[2*b], table_mem[2*b+1]);
  end
  assign target64 = {n, 6'b0};
  assign window = long_window ? 7'd64 : 7'd32;
  assign timer_next = timer + 7'd1;
  assign low = table_mem[{band, 1'b0}];
  assign width = width_of(low, table_mem[{band, 1'b1}]);

  // 64-cycle count at a fine word, linear between the band ends held in end_low and end_width
  assign scaled_end = 21'(end_width) * 21'(scale_word) + 21'd256;

  // interpolation runs only across the band, and a target outside gives an end word
  assign offset_next = 17'(target) - 17'(low);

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

  // band choice: four lanes of four bands scanned over three cycles, then merged in
  // pairs, the lower band kept on a tie. Each lane's next band is registered a cycle
  // ahead, to keep the select off the compare.
  always_comb begin
    for (int b = 0; b < 16; b++) begin
      short_near[b] = 7'(near_distance[b] >> span_shift[b]);
      short_span[b] = 7'(band_span[b] >> span_shift[b]);
    end
    for (int lane = 0; lane < 4; lane++) begin
      candidate_band[lane] = {2'(lane), choose_step};
      lane_take[lane] = ahead(next_outside[lane], next_distance[lane], next_near[lane], next_span[lane],
                              lane_outside[lane], lane_distance[lane], lane_near[lane], lane_span[lane]);
    end
    for (int pair = 0; pair < 2; pair++) begin
      pair_take[pair] = ahead(lane_outside[2*pair+1], lane_distance[2*pair+1], lane_near[2*pair+1],
                              lane_span[2*pair+1], lane_outside[2*pair], lane_distance[2*pair],
                              lane_near[2*pair], lane_span[2*pair]);
    end
    final_take = ahead(pair_outside[1], pair_distance[1], pair_near[1], pair_span[1],
                       pair_outside[0], pair_distance[0], pair_near[0], pair_span[0]);
  end

  // fine word corrected from the verification count, which has one count of noise
  always_comb begin
    logic signed [31:0] scaled;
    scaled = 32'(error) * 32'sd2 * $signed({16'b0, reciprocal}) + 32'sd2048;
    if (error >= -13'sd1 && error <= 13'sd1) step_next = '0;
    else step_next = 22'(scaled >>> 12);
  end
  assign corrected = $signed({13'b0, word}) + step_size;

  // every numerator here stays below 2**24
  serial_divide #(
      .WIDTH(24)
  ) divider (
      .ref_clk(ref_clk),
      .rst_n(rst_n),
      .start(div_start),
      .numerator(numerator),
      .denominator(denominator),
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

  // The metrics of every band, each lane's next band and the pair winners are
  // registered on every edge, with no enable, because an enable from the state
  // would fan out to several hundred flops. Their inputs hold still while a band
  // is chosen.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int b = 0; b < 16; b++) begin
        outside[b] <= 1'b0;
        distance[b] <= '0;
        near_distance[b] <= '0;
        band_span[b] <= 12'd1;
        span_shift[b] <= '0;
      end
      for (int lane = 0; lane < 4; lane++) begin
        next_band[lane] <= '0;
        next_outside[lane] <= 1'b0;
        next_distance[lane] <= '0;
        next_near[lane] <= '0;
        next_span[lane] <= 7'd1;
      end
      for (int pair = 0; pair < 2; pair++) begin
        pair_band[pair] <= '0;
        pair_outside[pair] <= 1'b0;
        pair_distance[pair] <= '0;
        pair_near[pair] <= '0;
        pair_span[pair] <= 7'd1;
      end
    end else begin
      for (int b = 0; b < 16; b++) begin
        {outside[b], distance[b]} <= metric_now[b];
        near_distance[b] <= metric_now[b][11:0];
        band_span[b] <= width_of(table_mem[2*b], table_mem[2*b+1]);
        span_shift[b] <= shift_of(width_of(table_mem[2*b], table_mem[2*b+1]));
      end
      for (int lane = 0; lane < 4; lane++) begin
        next_band[lane] <= candidate_band[lane];
        next_outside[lane] <= outside[candidate_band[lane]];
        next_distance[lane] <= distance[candidate_band[lane]];
        next_near[lane] <= short_near[candidate_band[lane]];
        next_span[lane] <= short_span[candidate_band[lane]];
      end
      for (int pair = 0; pair < 2; pair++) begin
        pair_band[pair] <= pair_take[pair] ? lane_band[2*pair+1] : lane_band[2*pair];
        pair_outside[pair] <= pair_take[pair] ? lane_outside[2*pair+1] : lane_outside[2*pair];
        pair_distance[pair] <= pair_take[pair] ? lane_distance[2*pair+1] : lane_distance[2*pair];
        pair_near[pair] <= pair_take[pair] ? lane_near[2*pair+1] : lane_near[2*pair];
        pair_span[pair] <= pair_take[pair] ? lane_span[2*pair+1] : lane_span[2*pair];
      end
    end
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 32; i++) table_mem[i] <= '0;
      state <= IDLE;
      purpose <= FOR_TABLE;
      long_window <= 1'b0;
      timer <= '0;
      index <= '0;
      band <= '0;
      word <= 9'd256;
      target <= '0;
      reciprocal <= '0;
      tried <= 1'b0;
      count_value <= '0;
      count_first <= '0;
      count_product <= '0;
      offset <= '0;
      end_low <= '0;
      scale_word <= '0;
      end_width <= 12'd1;
      count_here <= '0;
      error <= '0;
      product <= '0;
      step_size <= '0;
      for (int lane = 0; lane < 4; lane++) begin
        lane_band[lane] <= '0;
        lane_outside[lane] <= 1'b0;
        lane_distance[lane] <= '0;
        lane_near[lane] <= '0;
        lane_span[lane] <= 7'd1;
      end
      choose_step <= '0;
      numerator <= '0;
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

      if (table_we) table_mem[table_windex] <= table_wdata;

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
            end_low <= table_mem[{last_band, 1'b0}];
            scale_word <= last_word;
            end_width <= width_of(table_mem[{last_band, 1'b0}], table_mem[{last_band, 1'b1}]);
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
                  table_mem[index] <= cnt;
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
                  count_value <= cnt;
                  state <= RATIO_A;
                end
                default: begin
                  error <= $signed({3'b0, n, 5'b0}) - $signed({1'b0, cnt});
                  state <= CORRECT;
                end
              endcase
            end
          end
          SCALE_A: begin
            count_first <= 13'(end_low) + 13'(scaled_end >> 9);
            state <= SCALE;
          end
          SCALE: begin
            count_product <= 27'(count_first) * 27'(reciprocal_n);
            state <= SCALE_B;
          end
          SCALE_B: begin
            target <= 16'((32'(n) * 32'(count_product) + 32'd32768) >> 16);
            state <= CHOOSE;
          end
          CHOOSE: begin
            choose_step <= 2'd1;
            state <= CHOOSE_A;
          end
          CHOOSE_A: begin
            for (int lane = 0; lane < 4; lane++) begin
              lane_band[lane] <= 4'(4 * lane);
              lane_outside[lane] <= outside[4*lane];
              lane_distance[lane] <= distance[4*lane];
              lane_near[lane] <= short_near[4*lane];
              lane_span[lane] <= short_span[4*lane];
            end
            choose_step <= 2'd2;
            state <= CHOOSE_B;
          end
          CHOOSE_B: begin
            for (int lane = 0; lane < 4; lane++) begin
              if (lane_take[lane]) begin
                lane_band[lane] <= next_band[lane];
                lane_outside[lane] <= next_outside[lane];
                lane_distance[lane] <= next_distance[lane];
                lane_near[lane] <= next_near[lane];
                lane_span[lane] <= next_span[lane];
              end
            end
            if (choose_step == 2'd0) state <= CHOOSE_C;
            choose_step <= choose_step + 2'd1;
          end
          CHOOSE_C: state <= CHOOSE_D;
          CHOOSE_D: begin
            band <= final_take ? pair_band[1] : pair_band[0];
            state <= LOAD;
          end
          LOAD: begin
            numerator <= (32'd511 << 12) + 32'(width >> 1);
            denominator <= 32'(width);
            div_start <= 1'b1;
            state <= RECIPROCAL;
          end
          RECIPROCAL: begin
            if (div_done) begin
              reciprocal <= quotient;
              if (offset_next[16]) offset <= '0;
              else if (offset_next > 17'(width)) offset <= width;
              else offset <= offset_next[11:0];
              state <= INTERPOLATE;
            end
          end
          INTERPOLATE: begin
            product <= 28'(offset) * 28'(reciprocal) + 28'd2048;
            state <= INTERPOLATE_B;
          end
          INTERPOLATE_B: begin
            word <= product[27:12] > 16'd511 ? 9'd511 : product[20:12];
            start_count(FOR_VERIFY, 1'b0);
          end
          CORRECT: begin
            step_size <= step_next;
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
            end_low <= low;
            scale_word <= word;
            end_width <= width;
            state <= RATIO_A2;
          end
          RATIO_A2: begin
            count_here <= 13'(end_low) + 13'(scaled_end >> 9);
            state <= RATIO_B;
          end
          RATIO_B: begin
            numerator <= 32'(target64) * 32'(count_here) + 32'(count_value);
            denominator <= {19'b0, count_value, 1'b0};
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
