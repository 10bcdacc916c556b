`timescale 1ns / 1ps

// Top of the ten-cycle transistor runs: the whole logic in manual mode, its
// registers written before the reference starts. Icarus cannot step back when
// ngspice rejects a time step, so no delay is written here. The deck drives a
// short burst on write_clk instead, which clocks the core until the writes are
// done, and the core's clock is then handed to ref_clk while both are low.
// The writes come from register_writes.hex in the run folder, one a line as
// {valid, address[4:0], data[15:0]}.
module manual_top #(
    parameter int START_CYCLES = 2,
    parameter int RELEASE_EDGES = 16
) (
    input  logic [19:0] ctrl_in,
    output logic [31:0] ctrl_out
);

  localparam int WRITES = 64;

  logic        ref_clk;
  logic        rst_n;
  logic [15:0] therm;
  logic        write_clk;
  logic        dco_clk;
  logic [21:0] writes[WRITES];
  logic [6:0]  index = '0;
  logic        released = 1'b0;
  logic        last_edge = 1'b0;
  logic        writing = 1'b1;
  logic [3:0]  reference_falls = '0;
  logic [5:0]  dco_edges = '0;
  logic        pending;
  logic        core_clk;
  logic        core_rst_n;
  logic [15:0] core_therm;
  logic [3:0]  band;
  logic [8:0]  ftw;
  logic [4:0]  dtc_code;
  logic [4:0]  div_n;
  logic        div_rst;
  logic        slip;
  logic        slip_dir;
  logic        helper_en;
  logic        dco_en;
  logic        bias_en;
  logic        cnt_win;
  logic        cnt_clr;
  logic        locked;

  assign ref_clk = ctrl_in[0];
  assign rst_n = ctrl_in[1];
  assign therm = ctrl_in[17:2];
  assign write_clk = ctrl_in[18];
  assign dco_clk = ctrl_in[19];

  initial begin
    for (int i = 0; i < WRITES; i++) writes[i] = '0;
    $readmemh("register_writes.hex", writes);
  end

  // write phase
  // The core leaves reset on the first falling edge of write_clk and takes one
  // write a rising edge. One more rising edge lets the sequencer act on CONTROL.
  assign pending = index < 7'(WRITES) && writes[index[5:0]][21];

  always_ff @(negedge write_clk) begin
    released <= 1'b1;
    if (last_edge) writing <= 1'b0;
  end

  always_ff @(posedge write_clk) begin
    if (released && writing) begin
      if (pending) index <= index + 7'd1;
      else last_edge <= 1'b1;
    end
  end

  assign core_clk = writing ? write_clk : ref_clk;
  assign core_rst_n = rst_n || released;

  // The first reference edge comes before the first fb edge, so the core reads
  // zero error until START_CYCLES - 1 falling reference edges have passed, as
  // loop_ctrl holds its filter.
  always_ff @(negedge ref_clk) begin
    if (!writing && reference_falls < 4'(START_CYCLES - 1)) reference_falls <= reference_falls + 4'd1;
  end

  assign core_therm = !writing && reference_falls == 4'(START_CYCLES - 1) ? therm : 16'h00ff;

  metsync_logic logic_core (
      .ref_clk(core_clk),
      .rst_n(core_rst_n),
      .reg_write(released && writing && pending),
      .reg_addr(writes[index[5:0]][20:16]),
      .reg_wdata(writes[index[5:0]][15:0]),
      .reg_rdata(),
      .therm(core_therm),
      .din(1'b0),
      .cnt(12'd0),
      .band(band),
      .ftw(ftw),
      .dtc_code(dtc_code),
      .div_n(div_n),
      .div_rst(div_rst),
      .slip(slip),
      .slip_dir(slip_dir),
      .helper_en(helper_en),
      .dco_en(dco_en),
      .bias_en(bias_en),
      .cnt_win(cnt_win),
      .cnt_clr(cnt_clr),
      .locked(locked)
  );

  // The divider is held for RELEASE_EDGES rising DCO edges, and the bridges and
  // buffer delay its release by about half a DCO period. A release at a fixed
  // time came near a DCO edge, so the divider started a cycle early in one run
  // and not in the next, which moved fb by a whole period against the open-loop
  // run that places the reference.
  always_ff @(posedge dco_clk) begin
    if (dco_edges != 6'(RELEASE_EDGES)) dco_edges <= dco_edges + 6'd1;
  end

  assign ctrl_out = {
    locked, cnt_clr, cnt_win, div_rst || dco_edges != 6'(RELEASE_EDGES), bias_en, dco_en, helper_en, slip_dir,
    slip, div_n, dtc_code, band, ftw
  };

endmodule
