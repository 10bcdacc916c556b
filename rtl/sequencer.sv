`timescale 1ns / 1ps

module sequencer (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [2:0]  control,
    input  logic        control_pulse,
    input  logic        n_pulse,
    input  logic        gains_pulse,
    input  logic [4:0]  n,
    input  logic [7:0]  gain_p,
    input  logic [7:0]  gain_i,
    input  logic [15:0] tdc_scale,
    input  logic        bs_done,
    input  logic        bs_target_ready,
    input  logic [8:0]  bs_word,
    input  logic [11:0] kc,
    input  logic [11:0] band_low,
    input  logic [11:0] band_high,
    input  logic        cal_done,
    input  logic        locked,
    input  logic        lock_lost,
    input  logic [4:0]  ones,
    input  logic [8:0]  ftw,
    input  logic [3:0]  band,
    input  logic [8:0]  filter_word,
    output logic [3:0]  state,
    output logic        div_rst,
    output logic        bias_en,
    output logic        dco_en,
    output logic        slip,
    output logic        slip_dir,
    output logic [4:0]  n_active,
    output logic [8:0]  seq_word,
    output logic        bs_start,
    output logic [1:0]  bs_mode,
    output logic        rescale,
    output logic        cal_start,
    output logic        filter_en,
    output logic        bs_drive,
    output logic [3:0]  last_band,
    output logic [8:0]  last_word,
    output logic [4:0]  last_n,
    output logic [7:0]  recounts,
    output logic [7:0]  locks,
    output logic        scale_failed,
    output logic        scale_we,
    output logic [15:0] scale_value,
    output logic        gains_we,
    output logic [11:0] kp_value,
    output logic [11:0] ki_value,
    output logic        gains_busy
);

  localparam logic [3:0] IDLE = 4'd0, BIAS = 4'd1, SEARCH = 4'd2, RECOUNT = 4'd3, SELECT = 4'd4,
                         CAL = 4'd5, WALK = 4'd6, ACQUIRE = 4'd7, TRACK = 4'd8, RAMP = 4'd9,
                         MANUAL = 4'd10;
  localparam logic [4:0] G_IDLE = 5'd0, G_LOCAL_A = 5'd1, G_LOCAL_B = 5'd2, G_LOCAL_C = 5'd3,
                         G_LOCAL_WAIT = 5'd4, G_SCALE_A = 5'd5, G_SCALE_B = 5'd6, G_SCALE_C = 5'd7,
                         G_SCALE_WAIT = 5'd8, G_GAIN_A = 5'd9, G_GAIN_B = 5'd10, G_GAIN_WAIT = 5'd11,
                         G_FIT_A = 5'd12, G_FIT_B = 5'd13, G_FIT_C = 5'd14, G_FIT_D = 5'd15,
                         G_FIT_E = 5'd16, G_FIT_F = 5'd17, G_FIT_G = 5'd18, G_FIT_H = 5'd19,
                         G_FIT_I = 5'd20, G_FIT_J = 5'd21, G_FIT_K = 5'd22, G_FIT_SUM = 5'd23;
  localparam int BIAS_CYCLES = 50;
  localparam int DCO_START_CYCLES = 4;
  localparam int RELOCK_TIMEOUT = 250;
  localparam int WALK_LIMIT = 24;
  localparam int RAMP_OFFSET = 4;
  localparam int RAMP_LIMIT = 255;
  // kp is GAIN_P * GAIN_SCALE * n / (local_width * tdc_scale), with the local width in quarter
  // counts, so GAIN_SCALE is 4 * 64 * 511 and RAMP_SCALE is 4 * 7.5 * 64 * 511 / RAMP_OFFSET
  localparam logic [31:0] GAIN_SCALE = 32'd130816;
  localparam logic [31:0] RAMP_SCALE = 32'd245280;
  localparam int FIT_WORD_LOW = 128;
  localparam int FIT_WORD_HIGH = 383;
  localparam int FIT_SHIFT = 11;

  logic [7:0]  timer;
  logic [7:0]  relock_timer;
  logic        measured;
  logic        have_lock;
  logic [3:0]  walk_step;
  logic        walk_late;
  logic [4:0]  walk_toggles;
  logic [3:0]  walk_recent;
  logic [2:0]  walk_back;
  logic [1:0]  ramp_phase;
  logic [7:0]  ramp_timer;
  logic [7:0]  ramp_mark;
  logic        ramp_seen;
  logic [7:0]  ramp_up;
  logic [7:0]  ramp_down;
  logic [8:0]  ramp_word;

  logic [4:0]  g_state;
  logic        g_pending_gains;
  logic        g_pending_scale;
  logic        g_pending_local;
  logic        g_scale;
  logic        g_div_start;
  logic        g_second;
  logic        gains_landing;
  logic [15:0] q_use;
  logic [11:0] g_target;
  logic [15:0] local_width;
  logic [15:0] ramp_width;
  logic [31:0] g_product;
  logic [13:0] g_factor;
  logic [31:0] numerator;
  logic [31:0] rounding;
  logic [31:0] denominator;
  logic [15:0] quotient;
  logic        div_done;
  logic [15:0] multiplicand;
  logic [11:0] multiplier;
  logic [27:0] product;
  logic [15:0] wide_multiplicand;
  logic [15:0] wide_multiplier;
  logic [31:0] wide_product;
  logic [13:0] factor;
  logic [15:0] ramp_product;
  logic [11:0] span_below;
  logic [11:0] span_above;
  logic        wide_ramp;
  logic [8:0]  operands;
  logic [8:0]  word_rest;
  logic        fit_usable;

  logic        saturated;
  logic        late;
  logic        walking;
  logic [8:0]  word_up;
  logic [8:0]  word_down;
  logic [4:0]  in_flight;
  logic [10:0] target64;
  logic [11:0] local_target;

  assign saturated = ones == 5'd0 || ones == 5'd16;
  assign scale_value = q_use;
  assign late = ones > 5'd8;
  assign walking = state == SELECT || state == CAL || state == WALK || state == ACQUIRE;
  assign word_up = ramp_word > 9'(511 - RAMP_OFFSET) ? 9'd511 : ramp_word + 9'(RAMP_OFFSET);
  assign word_down = ramp_word < 9'(RAMP_OFFSET) ? 9'd0 : ramp_word - 9'(RAMP_OFFSET);
  assign in_flight = 5'(walk_recent[0]) + 5'(walk_recent[1]) + 5'(walk_recent[2]) + 5'(walk_recent[3]);
  assign target64 = {n_active, 6'b0};
  assign local_target = 16'(target64) < 16'(band_low) ? band_low
                        : 16'(target64) > 16'(band_high) ? band_high : 12'(target64);

  // Lock is qualified in acquisition only with the new gains in use. They reach the
  // registers a cycle after gains_we and the filter a cycle after that.
  assign gains_busy = state == ACQUIRE && (g_state != G_IDLE || g_pending_gains || g_pending_scale
                                           || g_pending_local || gains_we || gains_landing);

  // Every numerator and denominator here stays below 2**32. The rounding term is added as
  // the divider starts, which keeps that adder off the multiplier that loads the numerator.
  serial_divide #(
      .WIDTH(32)
  ) divider (
      .ref_clk(ref_clk),
      .rst_n(rst_n),
      .start(g_div_start),
      .numerator(numerator + rounding),
      .denominator(denominator),
      .quotient(quotient),
      .done(div_done)
  );

  // Two multipliers for the engine. Each product only loads a register, and any sum is formed
  // from that register a cycle later. The narrow one's operands are picked by a one-hot copy of
  // the engine's state, registered beside it to keep the decode off the product. The fit's
  // quotients are read from the divider, which holds them until its next start.
  function automatic logic [8:0] operands_for(logic [4:0] engine_state);
    case (engine_state)
      G_LOCAL_A: operands_for = 9'd1;
      G_LOCAL_C: operands_for = 9'd2;
      G_SCALE_A: operands_for = 9'd4;
      G_FIT_B: operands_for = 9'd8;
      G_FIT_C: operands_for = 9'd16;
      G_FIT_F: operands_for = 9'd32;
      G_FIT_G: operands_for = 9'd64;
      G_FIT_H: operands_for = 9'd128;
      default: operands_for = 9'd256;
    endcase
  endfunction

  assign {multiplicand, multiplier} = {28{operands[0]}} & {4'b0, kc, g_target}
                                    | {28{operands[1]}} & {quotient, g_target}
                                    | {28{operands[2]}} & {8'b0, ramp_up, 4'b0, ramp_down}
                                    | {28{operands[3]}} & {7'b0, ramp_word, band_low}
                                    | {28{operands[4]}} & {7'b0, word_rest, g_target}
                                    | {28{operands[5]}} & {quotient, span_below}
                                    | {28{operands[6]}} & {7'b0, word_rest, band_high}
                                    | {28{operands[7]}} & {7'b0, ramp_word, g_target}
                                    | {28{operands[8]}} & {quotient, span_above};
  assign product = 28'(multiplicand) * 28'(multiplier);
  assign {wide_multiplicand, wide_multiplier} = wide_ramp ? {ramp_product, ramp_width} : {local_width, q_use};
  assign wide_product = 32'(wide_multiplicand) * 32'(wide_multiplier);
  assign ramp_product = g_product[15:0];

  // The ramp's width waits in the numerator from the fit to G_SCALE_B, and kp in
  // g_product until ki is ready, because neither register is in use then.
  assign ramp_width = 16'(numerator);
  assign kp_value = 12'(g_product);
  assign factor = (g_state == G_SCALE_A ? 14'(ramp_up) + 14'(ramp_down) : 14'(g_second ? gain_i : gain_p))
                  * 14'(n_active);

  // The fit is used only with the locked word in the middle half of the fine range, where a
  // table count one off moves it by about 4% at most, and for a band narrower than an octave,
  // which keeps every product below 2**32.
  assign word_rest = 9'd511 - ramp_word;
  assign fit_usable = ramp_word >= 9'(FIT_WORD_LOW) && ramp_word <= 9'(FIT_WORD_HIGH)
                      && g_target > band_low && g_target < band_high
                      && 13'(band_high) < {band_low, 1'b0};

  function automatic logic [11:0] gain_limit(logic [15:0] value);
    if (value == 16'd0) gain_limit = 12'd1;
    else if (value > 16'd4095) gain_limit = 12'd4095;
    else gain_limit = value[11:0];
  endfunction

  always_ff @(posedge ref_clk or negedge rst_n) begin
    logic [4:0] engine_next;
    if (!rst_n) begin
      state <= IDLE;
      timer <= '0;
      relock_timer <= '0;
      div_rst <= 1'b0;
      bias_en <= 1'b0;
      dco_en <= 1'b0;
      slip <= 1'b0;
      slip_dir <= 1'b0;
      n_active <= 5'd16;
      seq_word <= 9'd256;
      bs_start <= 1'b0;
      bs_mode <= '0;
      rescale <= 1'b0;
      cal_start <= 1'b0;
      filter_en <= 1'b0;
      bs_drive <= 1'b0;
      measured <= 1'b0;
      have_lock <= 1'b0;
      last_band <= '0;
      last_word <= '0;
      last_n <= 5'd16;
      walk_step <= '0;
      walk_late <= 1'b0;
      walk_toggles <= '0;
      walk_recent <= '0;
      walk_back <= '0;
      ramp_phase <= '0;
      ramp_timer <= '0;
      ramp_mark <= '0;
      ramp_seen <= 1'b0;
      ramp_up <= '0;
      ramp_down <= '0;
      ramp_word <= '0;
      recounts <= '0;
      locks <= '0;
      scale_failed <= 1'b0;
      g_state <= G_IDLE;
      operands <= operands_for(G_IDLE);
      g_pending_gains <= 1'b0;
      g_pending_scale <= 1'b0;
      g_pending_local <= 1'b0;
      g_div_start <= 1'b0;
      g_second <= 1'b0;
      g_scale <= 1'b0;
      q_use <= '0;
      g_target <= '0;
      local_width <= 16'd4;
      g_product <= '0;
      g_factor <= '0;
      numerator <= '0;
      rounding <= '0;
      denominator <= '0;
      span_below <= '0;
      span_above <= '0;
      wide_ramp <= 1'b0;
      scale_we <= 1'b0;
      gains_we <= 1'b0;
      gains_landing <= 1'b0;
      ki_value <= '0;
    end else begin
      // gain engine, one multiply a cycle
      g_div_start <= 1'b0;
      scale_we <= 1'b0;
      gains_we <= 1'b0;
      gains_landing <= gains_we;
      wide_ramp <= 1'b0;
      engine_next = g_state;
      case (g_state)
        // The local width is found once a relock has settled band and N, and serves the
        // ramp and every later write of the gains until the next relock.
        G_IDLE: begin
          if (g_pending_local || g_pending_scale || g_pending_gains) begin
            if (g_pending_local) begin
              g_target <= local_target;
              engine_next = G_LOCAL_A;
            end else if (g_pending_scale) engine_next = G_FIT_A;
            else engine_next = G_GAIN_A;
            g_scale <= g_pending_scale;
            g_second <= 1'b0;
            q_use <= tdc_scale;
            g_pending_local <= 1'b0;
            g_pending_scale <= 1'b0;
            g_pending_gains <= 1'b0;
          end
        end

        // local width, 4 kc f**2 / (low high) at the locked frequency f held inside the band
        G_LOCAL_A: begin
          g_product <= 32'(product);
          engine_next = G_LOCAL_B;
        end
        G_LOCAL_B: begin
          if (band_high <= band_low) begin
            local_width <= {2'b0, kc, 2'b0};
            g_second <= 1'b0;
            engine_next = g_scale ? G_FIT_A : G_GAIN_A;
          end else begin
            numerator <= g_product << 6;
            rounding <= 32'(band_high >> 1);
            denominator <= 32'(band_high);
            g_div_start <= 1'b1;
            engine_next = G_LOCAL_C;
          end
        end
        // The first quotient, 64 kc f / high, stays below 2**16 because f is at most 1024
        // inside or above the band, and kc f / high is at most high / 4 below it. A low end
        // of zero saturates the second divide instead.
        G_LOCAL_C: begin
          if (div_done) begin
            numerator <= 32'(product);
            rounding <= 32'({band_low, 3'b0});
            denominator <= 32'({band_low, 4'b0});
            g_div_start <= 1'b1;
            engine_next = G_LOCAL_WAIT;
          end
        end
        G_LOCAL_WAIT: begin
          if (div_done) begin
            local_width <= quotient == 16'd0 ? 16'd1 : quotient;
            g_second <= 1'b0;
            engine_next = g_scale ? G_FIT_A : G_GAIN_A;
          end
        end

        // The ramp follows a table counted in the same start, and the locked word a runs at
        // f = 64 N to within a fraction of an LSB, so it is a third point of the band. With b = 511 - a the width is
        // 4 f (b (f - low) / (a low) + a (high - f) / (b high)), the slope at a of a period
        // quadratic in the word, or the rule where the fit is not usable.
        G_FIT_A: begin
          span_below <= g_target - band_low;
          span_above <= band_high - g_target;
          if (!fit_usable) begin
            numerator <= 32'(local_width);
            engine_next = G_SCALE_A;
          end else begin
            engine_next = G_FIT_B;
          end
        end
        G_FIT_B: begin
          denominator <= 32'(product);
          engine_next = G_FIT_C;
        end
        G_FIT_C: begin
          numerator <= 32'(product);
          engine_next = G_FIT_D;
        end
        G_FIT_D: begin
          numerator <= numerator << FIT_SHIFT;
          rounding <= denominator >> 1;
          g_div_start <= 1'b1;
          engine_next = G_FIT_E;
        end
        G_FIT_E: if (div_done) engine_next = G_FIT_F;
        G_FIT_F: begin
          g_product <= 32'(product);
          engine_next = G_FIT_G;
        end
        G_FIT_G: begin
          denominator <= 32'(product);
          engine_next = G_FIT_H;
        end
        G_FIT_H: begin
          numerator <= 32'(product);
          engine_next = G_FIT_I;
        end
        G_FIT_I: begin
          numerator <= numerator << FIT_SHIFT;
          rounding <= denominator >> 1;
          g_div_start <= 1'b1;
          engine_next = G_FIT_J;
        end
        G_FIT_J: if (div_done) engine_next = G_FIT_K;
        G_FIT_K: begin
          numerator <= 32'(product);
          engine_next = G_FIT_SUM;
        end
        G_FIT_SUM: begin
          numerator <= 32'(16'((g_product + numerator + 32'd256) >> (FIT_SHIFT - 2)));
          engine_next = G_SCALE_A;
        end

        // TDC scale from the ramp
        G_SCALE_A: begin
          g_product <= 32'(product);
          g_factor <= factor;
          wide_ramp <= 1'b1;
          engine_next = G_SCALE_B;
        end
        G_SCALE_B: begin
          denominator <= wide_product;
          g_product <= 32'(g_factor) * RAMP_SCALE;
          engine_next = G_SCALE_C;
        end
        G_SCALE_C: begin
          numerator <= g_product;
          rounding <= denominator >> 1;
          g_div_start <= 1'b1;
          engine_next = G_SCALE_WAIT;
        end
        G_SCALE_WAIT: begin
          if (div_done) begin
            q_use <= quotient == 16'd0 ? 16'd1 : quotient;
            scale_we <= 1'b1;
            g_second <= 1'b0;
            engine_next = G_GAIN_A;
          end
        end

        // kp, then ki
        G_GAIN_A: begin
          denominator <= wide_product;
          g_factor <= factor;
          engine_next = G_GAIN_B;
        end
        G_GAIN_B: begin
          numerator <= 32'(g_factor) * GAIN_SCALE;
          rounding <= denominator >> 1;
          g_div_start <= 1'b1;
          engine_next = G_GAIN_WAIT;
        end
        G_GAIN_WAIT: begin
          if (div_done) begin
            if (!g_second) begin
              g_product <= 32'(gain_limit(quotient));
              g_second <= 1'b1;
              engine_next = G_GAIN_A;
            end else begin
              ki_value <= gain_limit(quotient);
              gains_we <= 1'b1;
              engine_next = G_IDLE;
            end
          end
        end
        default: engine_next = G_IDLE;
      endcase
      g_state <= engine_next;
      operands <= operands_for(engine_next);
      if (gains_pulse && (state == ACQUIRE || state == TRACK)) g_pending_gains <= 1'b1;

      // sequence
      bs_drive <= state == SEARCH || state == RECOUNT || state == SELECT;
      bs_start <= 1'b0;
      cal_start <= 1'b0;

      if (control_pulse) begin
        if (control[2]) begin
          // a running filter stops for one cycle, so that it restarts from MANUAL_FTW
          state <= MANUAL;
          filter_en <= !filter_en;
          bias_en <= 1'b1;
          dco_en <= 1'b1;
          div_rst <= 1'b0;
          n_active <= n;
        end else if (control[0]) begin
          state <= BIAS;
          timer <= '0;
          bias_en <= 1'b1;
          dco_en <= 1'b0;
          div_rst <= 1'b1;
          filter_en <= 1'b0;
          measured <= 1'b0;
          have_lock <= 1'b0;
          scale_failed <= 1'b0;
        end else begin
          state <= IDLE;
          bias_en <= 1'b0;
          dco_en <= 1'b0;
          div_rst <= 1'b0;
          filter_en <= 1'b0;
        end
      end else if (n_pulse && (walking || state == RECOUNT || state == TRACK || state == RAMP)) begin
        go_select(have_lock);
      end else begin
        case (state)
          BIAS: begin
            timer <= timer + 8'd1;
            if (timer + 8'd1 == 8'(BIAS_CYCLES)) dco_en <= 1'b1;
            if (timer + 8'd1 == 8'(BIAS_CYCLES + DCO_START_CYCLES)) begin
              if (control[1]) begin
                go_select(1'b0);
              end else begin
                state <= SEARCH;
                bs_start <= 1'b1;
                bs_mode <= 2'd0;
              end
            end
          end
          SEARCH: if (bs_done) go_select(1'b0);
          RECOUNT: begin
            if (bs_target_ready) begin
              state <= SELECT;
              relock_timer <= '0;
            end
          end
          SELECT: begin
            n_active <= n;
            if (bs_done) begin
              seq_word <= bs_word;
              state <= CAL;
              cal_start <= 1'b1;
              div_rst <= 1'b0;
              g_pending_local <= 1'b1;
              g_pending_gains <= 1'b1;
            end else begin
              relock_tick();
            end
          end
          CAL: begin
            if (cal_done) begin
              state <= WALK;
              walk_step <= '0;
              walk_toggles <= '0;
              walk_recent <= '0;
            end else begin
              relock_tick();
            end
          end
          WALK: walk_cycle();
          ACQUIRE: begin
            if (locked) begin
              if (!measured && !control[1]) begin
                state <= RAMP;
                ramp_word <= filter_word;
                seq_word <= filter_word > 9'(511 - RAMP_OFFSET) ? 9'd511 : filter_word + 9'(RAMP_OFFSET);
                filter_en <= 1'b0;
                ramp_phase <= '0;
                ramp_timer <= '0;
              end else begin
                state <= TRACK;
                have_lock <= 1'b1;
                if (locks != 8'd255) locks <= locks + 8'd1;
              end
            end else begin
              relock_tick();
            end
          end
          TRACK: begin
            last_band <= band;
            last_word <= filter_word;
            last_n <= n_active;
            if (lock_lost) go_recount();
          end
          RAMP: ramp_cycle();
          MANUAL: filter_en <= 1'b1;
          default: ;
        endcase
      end
    end
  end

  task automatic go_select(input logic with_rescale);
    state <= SELECT;
    bs_start <= 1'b1;
    bs_mode <= 2'd1;
    rescale <= with_rescale;
    div_rst <= 1'b1;
    filter_en <= 1'b0;
    relock_timer <= '0;
    seq_word <= ftw;
  endtask

  task automatic go_recount();
    state <= RECOUNT;
    bs_start <= 1'b1;
    bs_mode <= 2'd2;
    div_rst <= 1'b1;
    filter_en <= 1'b0;
    seq_word <= ftw;
    if (recounts != 8'd255) recounts <= recounts + 8'd1;
  endtask

  // the relock timeout counts every cycle spent in a step, and takes the recount path
  task automatic relock_tick();
    relock_timer <= relock_timer + 8'd1;
    if (relock_timer + 8'd1 == 8'(RELOCK_TIMEOUT)) go_recount();
  endtask

  task automatic acquire();
    state <= ACQUIRE;
    filter_en <= 1'b1;
  endtask

  // A toggle shows in the reading five cycles later, so the toggles of the last
  // four cycles are still on their way when the sign changes. They are let
  // through, slip_dir is turned, and as many toggles go the other way.
  // A saturated reading that flips before any toggle has arrived is fb drifting
  // across half a reference period, not the walk crossing zero, so the walk goes on.
  task automatic walk_cycle();
    logic toggled;
    toggled = 1'b0;
    walk_step <= walk_step + 4'd1;
    case (walk_step)
      4'd2: begin
        if (!saturated) begin
          acquire();
        end else begin
          walk_late <= late;
          slip_dir <= !late;
          relock_tick();
        end
      end
      4'd3: begin
        toggled = 1'b1;
        relock_tick();
      end
      4'd5: begin
        if (saturated && (late == walk_late || walk_toggles == in_flight)) begin
          if (walk_toggles >= 5'(WALK_LIMIT)) begin
            acquire();
          end else begin
            toggled = 1'b1;
            walk_step <= 4'd4;
            relock_tick();
          end
        end else if (walk_recent == 4'd0) begin
          acquire();
        end else begin
          walk_back <= 3'(walk_recent[0]) + 3'(walk_recent[1]) + 3'(walk_recent[2]) + 3'(walk_recent[3]);
          relock_tick();
        end
      end
      4'd7: begin
        slip_dir <= !slip_dir;
        relock_tick();
      end
      4'd8: begin
        toggled = 1'b1;
        walk_back <= walk_back - 3'd1;
        if (walk_back == 3'd1) walk_step <= 4'd10;
        relock_tick();
      end
      4'd9: begin
        walk_step <= 4'd8;
        relock_tick();
      end
      4'd12: acquire();
      default: relock_tick();
    endcase
    if (toggled) begin
      slip <= !slip;
      walk_toggles <= walk_toggles + 5'd1;
    end
    walk_recent <= {walk_recent[2:0], toggled};
  endtask

  // TDC ramps up with the word lowered and down with it raised, each timed
  // across the whole span, so that the residual frequency error cancels
  task automatic ramp_cycle();
    ramp_timer <= ramp_timer + 8'd1;
    if (ramp_phase == 2'd3) begin
      acquire();
      relock_timer <= '0;
      measured <= 1'b1;
      if (ramp_up != 8'd0 && ramp_down != 8'd0) g_pending_scale <= 1'b1;
      else scale_failed <= 1'b1;
    end else if (ramp_timer == 8'(RAMP_LIMIT)) begin
      scale_failed <= 1'b1;
      ramp_up <= '0;
      seq_word <= ramp_word;
      ramp_phase <= 2'd3;
    end else begin
      case (ramp_phase)
        2'd0: begin
          if (ones == 5'd0) begin
            seq_word <= word_down;
            ramp_phase <= 2'd1;
            ramp_timer <= '0;
            ramp_seen <= 1'b0;
          end
        end
        2'd1: begin
          if (!ramp_seen && ones >= 5'd1) begin
            ramp_mark <= ramp_timer;
            ramp_seen <= 1'b1;
          end
          if (ramp_seen && ones == 5'd16) begin
            ramp_up <= ramp_timer - ramp_mark;
            seq_word <= word_up;
            ramp_phase <= 2'd2;
            ramp_timer <= '0;
            ramp_seen <= 1'b0;
          end
        end
        default: begin
          if (!ramp_seen && ones <= 5'd15) begin
            ramp_mark <= ramp_timer;
            ramp_seen <= 1'b1;
          end
          if (ramp_seen && ones == 5'd0) begin
            ramp_down <= ramp_timer - ramp_mark;
            seq_word <= ramp_word;
            ramp_phase <= 2'd3;
          end
        end
      endcase
    end
  endtask

endmodule
