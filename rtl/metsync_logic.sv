`timescale 1ns / 1ps

module metsync_logic (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        reg_write,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    input  logic [15:0] therm,
    input  logic        din,
    input  logic [11:0] cnt,
    output logic [3:0]  band,
    output logic [8:0]  ftw,
    output logic [4:0]  dtc_code,
    output logic [4:0]  div_n,
    output logic        div_rst,
    output logic        slip,
    output logic        slip_dir,
    output logic        helper_en,
    output logic        dco_en,
    output logic        bias_en,
    output logic        cnt_win,
    output logic        cnt_clr,
    output logic        locked
);

  localparam logic [3:0] IDLE = 4'd0, SEARCH = 4'd2, RECOUNT = 4'd3, SELECT = 4'd4, CAL = 4'd5, TRACK = 4'd8,
                         MANUAL = 4'd10;
  localparam logic [4:0] SAT_VALUE = 5'd20;

  logic [2:0]  control;
  logic [4:0]  n;
  logic [7:0]  gain_p;
  logic [7:0]  gain_i;
  logic [15:0] tdc_scale;
  logic [4:0]  table_index;
  logic [3:0]  manual_band;
  logic [4:0]  manual_code;
  logic [8:0]  manual_ftw;
  logic [11:0] kp;
  logic [11:0] ki;
  logic        refused;
  logic        control_pulse;
  logic        n_pulse;
  logic        gains_pulse;
  logic        table_we;
  logic [4:0]  table_windex;
  logic [11:0] table_wdata;
  logic [11:0] table_rdata;

  logic [3:0]  state;
  logic [8:0]  seq_word;
  logic        bs_start;
  logic [1:0]  bs_mode;
  logic        rescale;
  logic        cal_start;
  logic        filter_en;
  logic        bs_drive;
  logic [3:0]  last_band;
  logic [8:0]  last_word;
  logic [4:0]  last_n;
  logic [7:0]  recounts;
  logic [7:0]  locks;
  logic        scale_failed;
  logic        scale_we;
  logic [15:0] scale_value;
  logic        gains_we;
  logic [11:0] kp_value;
  logic [11:0] ki_value;

  logic [3:0]  bs_band;
  logic [8:0]  bs_word;
  logic [11:0] kc;
  logic [11:0] band_low;
  logic [11:0] band_high;
  logic        bs_done;
  logic        bs_target_ready;

  logic [4:0]  cal_code;
  logic        cal_failed;
  logic        cal_done;

  logic [8:0]  filter_ftw;
  logic [8:0]  filter_word;
  logic [8:0]  ftw_init;
  logic signed [5:0] error;
  logic        saturated;
  logic        lock_detected;
  logic        lock_lost;
  logic [4:0]  reading;
  logic signed [5:0] reading_error;
  logic        reading_saturated;
  logic        manual;
  logic        gains_busy;
  logic        tracking;
  logic [11:0] filter_kp;
  logic [11:0] filter_ki;
  logic [12:0] kp_acquire;
  logic [12:0] ki_acquire;

  // the divider runs and the manual codes are driven from reset, so that a loop
  // preset by the bench keeps its phase while the registers are written
  assign manual = state == MANUAL || state == IDLE;
  assign band = manual ? manual_band : bs_band;
  assign dtc_code = manual ? manual_code : cal_code;
  always_comb begin
    if (filter_en) ftw = filter_ftw;
    else if (bs_drive) ftw = bs_word;
    else if (manual) ftw = manual_ftw;
    else ftw = seq_word;
  end
  assign ftw_init = control[2] ? manual_ftw : seq_word;

  // the sequencer and lock detector take the reading a cycle later, on the rising
  // edge, which leaves the half cycle after the falling edge to the filter alone
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) reading <= 5'd8;
    else reading <= 5'(error + 6'sd8);
  end

  // gear shift, with 3/2 of kp and twice ki until lock is declared. The filter's
  // gains come from flops to keep the adder off its half-cycle path, and a manual
  // start loads KP and KI on its way in, so that its first cycle already runs them.
  assign tracking = state == IDLE || state == TRACK || state == MANUAL || (control_pulse && control[2]);
  assign kp_acquire = 13'(kp) + 13'(kp >> 1);
  assign ki_acquire = {ki, 1'b0};

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      filter_kp <= 12'd256;
      filter_ki <= 12'd154;
    end else if (tracking) begin
      filter_kp <= kp;
      filter_ki <= ki;
    end else begin
      filter_kp <= kp_acquire[12] ? 12'd4095 : kp_acquire[11:0];
      filter_ki <= ki_acquire[12] ? 12'd4095 : ki_acquire[11:0];
    end
  end

  // Lock is reported only in tracking, where manual mode counts as tracking with written
  // codes. The sequencer sees the detector itself, which also runs in acquisition.
  assign locked = lock_detected && (state == TRACK || state == MANUAL);

  assign reading_error = $signed({1'b0, reading}) - 6'sd8;
  assign reading_saturated = reading == 5'd0 || reading == 5'd16;

  regs registers (
      .ref_clk(ref_clk),
      .rst_n(rst_n),
      .reg_write(reg_write),
      .reg_addr(reg_addr),
      .reg_wdata(reg_wdata),
      .reg_rdata(reg_rdata),
      .locked(locked),
      .cal_failed(cal_failed),
      .scale_failed(scale_failed),
      .state(state),
      .band(band),
      .dtc_code(dtc_code),
      .ftw(ftw),
      .recounts(recounts),
      .locks(locks),
      .n_active(div_n),
      .table_rdata(table_rdata),
      .scale_we(scale_we),
      .scale_value(scale_value),
      .gains_we(gains_we),
      .kp_value(kp_value),
      .ki_value(ki_value),
      .control(control),
      .n(n),
      .gain_p(gain_p),
      .gain_i(gain_i),
      .tdc_scale(tdc_scale),
      .table_index(table_index),
      .manual_band(manual_band),
      .manual_code(manual_code),
      .manual_ftw(manual_ftw),
      .kp(kp),
      .ki(ki),
      .refused(refused),
      .control_pulse(control_pulse),
      .n_pulse(n_pulse),
      .gains_pulse(gains_pulse),
      .table_we(table_we),
      .table_windex(table_windex),
      .table_wdata(table_wdata)
  );

  sequencer sequencing (
      .ref_clk(ref_clk),
      .rst_n(rst_n),
      .control(control),
      .control_pulse(control_pulse),
      .n_pulse(n_pulse),
      .gains_pulse(gains_pulse),
      .n(n),
      .gain_p(gain_p),
      .gain_i(gain_i),
      .tdc_scale(tdc_scale),
      .bs_done(bs_done),
      .bs_target_ready(bs_target_ready),
      .bs_word(bs_word),
      .kc(kc),
      .band_low(band_low),
      .band_high(band_high),
      .cal_done(cal_done),
      .locked(lock_detected),
      .lock_lost(lock_lost),
      .ones(reading),
      .ftw(ftw),
      .band(band),
      .filter_word(filter_word),
      .state(state),
      .div_rst(div_rst),
      .bias_en(bias_en),
      .dco_en(dco_en),
      .slip(slip),
      .slip_dir(slip_dir),
      .n_active(div_n),
      .seq_word(seq_word),
      .bs_start(bs_start),
      .bs_mode(bs_mode),
      .rescale(rescale),
      .cal_start(cal_start),
      .filter_en(filter_en),
      .bs_drive(bs_drive),
      .last_band(last_band),
      .last_word(last_word),
      .last_n(last_n),
      .recounts(recounts),
      .locks(locks),
      .scale_failed(scale_failed),
      .scale_we(scale_we),
      .scale_value(scale_value),
      .gains_we(gains_we),
      .kp_value(kp_value),
      .ki_value(ki_value),
      .gains_busy(gains_busy)
  );

  band_search search (
      .ref_clk(ref_clk),
      .rst_n(rst_n),
      .active(state == SEARCH || state == RECOUNT || state == SELECT),
      .start(bs_start),
      .mode(bs_mode),
      .rescale(rescale),
      .n(n),
      .last_band(last_band),
      .last_word(last_word),
      .last_n(last_n),
      .seq_word(seq_word),
      .cnt(cnt),
      .table_we(table_we),
      .table_windex(table_windex),
      .table_wdata(table_wdata),
      .table_rindex(table_windex),
      .table_rdata(table_rdata),
      .band(bs_band),
      .word(bs_word),
      .kc(kc),
      .band_low(band_low),
      .band_high(band_high),
      .done(bs_done),
      .target_ready(bs_target_ready),
      .cnt_win(cnt_win),
      .cnt_clr(cnt_clr)
  );

  retime_cal calibration (
      .ref_clk(ref_clk),
      .rst_n(rst_n),
      .active(state == CAL),
      .start(cal_start),
      .n(div_n),
      .din(din),
      .code(cal_code),
      .helper_en(helper_en),
      .failed(cal_failed),
      .done(cal_done)
  );

  loop_filter filter (
      .ref_clk(ref_clk),
      .rst_n(rst_n),
      .enable(filter_en),
      .boost_en(state != MANUAL),
      .therm(therm),
      .kp(filter_kp),
      .ki(filter_ki),
      .sat_value(SAT_VALUE),
      .ftw_init(ftw_init),
      .ftw(filter_ftw),
      .word(filter_word),
      .error(error),
      .saturated(saturated)
  );

  lock_detect detect (
      .ref_clk(ref_clk),
      .rst_n(rst_n),
      .enable(filter_en && !gains_busy),
      .error(reading_error),
      .saturated(reading_saturated),
      .locked(lock_detected),
      .lock_lost(lock_lost)
  );

endmodule
