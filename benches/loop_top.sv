`timescale 1ns / 1ps

// Top of the settling run: the whole logic and a behavioural divider. Icarus
// serves a single co-simulation in one ngspice process, so the divider shares
// it. The co-simulation stalls on a port wider than 32 bits, so each side has
// two ports, and the deck lists their bits from the first port's MSB down.
// Delays stay out of the Verilog, because Icarus cannot step back when ngspice
// rejects a time step, and the deck's bridges carry them instead. The register
// writes come from register_writes.hex in the run folder, one a line as
// {lock_wait[7:0], valid, address[4:0], data[15:0]}, and are applied one a
// reference cycle from the first rising edge after reset. An entry with a
// nonzero lock_wait is held until `locked` has been 1 at that many successive
// rising edges, so a relock can be started once lock has held.
module loop_top (
    input  logic [ 8:0] divider_in,
    input  logic [30:0] ctrl_in,
    output logic [ 0:0] divider_out,
    output logic [31:0] ctrl_out
);

  localparam int WRITES = 256;

  logic        ref_clk;
  logic        rst_n;
  logic [15:0] therm;
  logic        din;
  logic [11:0] cnt;
  logic [29:0] writes[WRITES];
  logic [8:0]  index;
  logic [7:0]  locked_cycles;
  logic        reg_write;
  logic [4:0]  reg_addr;
  logic [15:0] reg_wdata;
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
  assign din = ctrl_in[18];
  assign cnt = ctrl_in[30:19];

  divider_model divider (
      .ctrl_in (divider_in),
      .ctrl_out(divider_out)
  );

  initial begin
    for (int i = 0; i < WRITES; i++) writes[i] = '0;
    $readmemh("register_writes.hex", writes);
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) locked_cycles <= '0;
    else if (!locked) locked_cycles <= '0;
    else if (locked_cycles != 8'hff) locked_cycles <= locked_cycles + 8'd1;
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) index <= '0;
    else if (reg_write) index <= index + 9'd1;
  end

  assign reg_write = rst_n && index < 9'(WRITES) && writes[index[7:0]][21]
      && locked_cycles >= writes[index[7:0]][29:22];
  assign reg_addr = writes[index[7:0]][20:16];
  assign reg_wdata = writes[index[7:0]][15:0];

  metsync_logic logic_core (
      .ref_clk(ref_clk),
      .rst_n(rst_n),
      .reg_write(reg_write),
      .reg_addr(reg_addr),
      .reg_wdata(reg_wdata),
      .reg_rdata(),
      .therm(therm),
      .din(din),
      .cnt(cnt),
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

  assign ctrl_out = {
    locked, cnt_clr, cnt_win, div_rst, bias_en, dco_en, helper_en, slip_dir, slip, div_n, dtc_code, band, ftw
  };

endmodule

// The output rises on the clock edge that ends a count of n, or of n - 1 or
// n + 1 in the one output cycle that follows a synchronised toggle of slip.
// A toggle is taken at one output edge and acts in the cycle that starts at
// the next.
module divider_model (
    input  logic [8:0] ctrl_in,
    output logic [0:0] ctrl_out
);

  localparam int HIGH_CYCLES = 3;

  logic       clock;
  logic       rst;
  logic [4:0] n;
  logic       slip;
  logic       slip_dir;
  // a known start keeps the output bridge off half supply before the first reset
  logic [4:0] count = '0;
  logic [4:0] last = 5'd15;
  logic       slip_seen = 1'b0;
  logic       slip_used = 1'b0;
  logic       out = 1'b0;

  assign clock = ctrl_in[0];
  assign rst = ctrl_in[1];
  assign n = ctrl_in[6:2];
  assign slip = ctrl_in[7];
  assign slip_dir = ctrl_in[8];
  assign ctrl_out[0] = out;

  always_ff @(posedge clock) begin
    if (rst) begin
      count <= '0;
      last <= n - 5'd1;
      out <= 1'b0;
      slip_seen <= slip;
      slip_used <= slip;
    end else if (count == last) begin
      count <= '0;
      out <= 1'b1;
      slip_seen <= slip;
      slip_used <= slip_seen;
      if (slip_seen != slip_used) last <= slip_dir ? n : n - 5'd2;
      else last <= n - 5'd1;
    end else begin
      count <= count + 5'd1;
      if (count == 5'(HIGH_CYCLES - 1)) out <= 1'b0;
    end
  end

endmodule

// Top of the settling run from preset codes: loop_ctrl and the behavioural
// divider in one co-simulation, with the ports ordered as in loop_top.
module settle_top #(
    parameter int BAND = 8,
    parameter int FTW_INIT = 256,
    parameter int DTC_CODE = 16,
    parameter int N_DIV = 16,
    parameter int KP = 320,
    parameter int KI = 320,
    parameter int SAT = 20
) (
    input  logic [ 8:0] divider_in,
    input  logic [17:0] ctrl_in,
    output logic [ 0:0] divider_out,
    output logic [31:0] ctrl_out
);

  divider_model divider (
      .ctrl_in (divider_in),
      .ctrl_out(divider_out)
  );

  loop_ctrl #(
      .BAND(BAND),
      .FTW_INIT(FTW_INIT),
      .DTC_CODE(DTC_CODE),
      .N_DIV(N_DIV),
      .KP(KP),
      .KI(KI),
      .SAT(SAT)
  ) control (
      .ctrl_in (ctrl_in),
      .ctrl_out(ctrl_out)
  );

endmodule
