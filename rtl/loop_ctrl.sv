`timescale 1ns / 1ps

// Loop-run top for the transistor deck. The ports are packed into one input
// and one output vector, because the co-simulation build for Verilator
// reorders separate ports.
module loop_ctrl #(
    parameter int BAND = 8,
    parameter int FTW_INIT = 256,
    parameter int DTC_CODE = 16,
    parameter int N_DIV = 16,
    parameter int KP = 320,
    parameter int KI = 320,
    parameter int SAT = 20,
    parameter int START_CYCLES = 2
) (
    input  logic [17:0] ctrl_in,
    output logic [31:0] ctrl_out
);

  logic              ref_clk;
  logic              rst_n;
  logic [15:0]       therm;
  logic [8:0]        ftw;
  logic signed [5:0] error;
  logic              saturated;
  logic              locked;
  logic              div_rst;
  logic [3:0]        start_count;
  logic              closed;

  assign ref_clk = ctrl_in[0];
  assign rst_n = ctrl_in[1];
  assign therm = ctrl_in[17:2];

  // The divider leaves reset with rst_n itself, so that the bench places its first
  // edge independently of the reference. The filter closes START_CYCLES later, once
  // fb has reached the TDC.
  assign div_rst = !rst_n;
  assign closed = start_count == 4'(START_CYCLES);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) start_count <= '0;
    else if (!closed) start_count <= start_count + 4'd1;
  end

  loop_filter filter (
      .ref_clk(ref_clk),
      .rst_n(rst_n),
      .enable(closed),
      .boost_en(1'b1),
      .therm(therm),
      .kp(12'(KP)),
      .ki(12'(KI)),
      .sat_value(5'(SAT)),
      .ftw_init(9'(FTW_INIT)),
      .ftw(ftw),
      .error(error),
      .saturated(saturated)
  );

  lock_detect detect (
      .ref_clk(ref_clk),
      .rst_n(rst_n),
      .enable(closed),
      .error(error),
      .saturated(saturated),
      .locked(locked),
      .lock_lost()
  );

  // output packing
  // the fine word is the preset until the filter closes, so the DCO runs at its
  // preset frequency from time zero whatever the filter holds in reset
  assign ctrl_out[8:0] = closed ? ftw : 9'(FTW_INIT);
  assign ctrl_out[12:9] = 4'(BAND);
  assign ctrl_out[17:13] = 5'(DTC_CODE);
  assign ctrl_out[22:18] = 5'(N_DIV);
  assign ctrl_out[23] = 1'b0;  // slip
  assign ctrl_out[24] = 1'b0;  // slip_dir
  assign ctrl_out[25] = 1'b0;  // helper_en
  assign ctrl_out[26] = 1'b1;  // dco_en
  assign ctrl_out[27] = 1'b1;  // bias_en
  assign ctrl_out[28] = div_rst;
  assign ctrl_out[29] = 1'b0;  // cnt_win
  assign ctrl_out[30] = 1'b0;  // cnt_clr
  assign ctrl_out[31] = locked;

endmodule
