`timescale 1ns / 1ps

module regs (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        reg_write,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    // status
    input  logic        locked,
    input  logic        cal_failed,
    input  logic        scale_failed,
    input  logic [3:0]  state,
    input  logic [3:0]  band,
    input  logic [4:0]  dtc_code,
    input  logic [8:0]  ftw,
    input  logic [7:0]  recounts,
    input  logic [7:0]  locks,
    input  logic [4:0]  n_active,
    input  logic [11:0] table_rdata,

    // updates from the sequencer
    input  logic        scale_we,
    input  logic [15:0] scale_value,
    input  logic        gains_we,
    input  logic [11:0] kp_value,
    input  logic [11:0] ki_value,

    output logic [2:0]  control,
    output logic [4:0]  n,
    output logic [7:0]  gain_p,
    output logic [7:0]  gain_i,
    output logic [15:0] tdc_scale,
    output logic [4:0]  table_index,
    output logic [3:0]  manual_band,
    output logic [4:0]  manual_code,
    output logic [8:0]  manual_ftw,
    output logic [11:0] kp,
    output logic [11:0] ki,
    output logic        refused,
    output logic        control_pulse,
    output logic        n_pulse,
    output logic        gains_pulse,
    output logic        table_we,
    output logic [4:0]  table_windex,
    output logic [11:0] table_wdata
);

  logic        accepted;
  logic [15:0] read_value;
  logic [4:0]  table_next;

  always_comb begin
    case (reg_addr)
      5'd0: accepted = reg_wdata < 16'd8;
      5'd1: accepted = reg_wdata >= 16'd8 && reg_wdata <= 16'd16;
      5'd2, 5'd3: accepted = reg_wdata != 16'd0 && reg_wdata <= 16'd255;
      5'd4: accepted = reg_wdata != 16'd0;
      5'd5: accepted = reg_wdata < 16'd32;
      5'd6: accepted = reg_wdata < 16'd4096;
      5'd7, 5'd8: accepted = reg_wdata < 16'd512;
      5'd9, 5'd10: accepted = reg_wdata != 16'd0 && reg_wdata < 16'd4096;
      default: accepted = 1'b0;
    endcase
  end

  // the table sits in band_search and is written on the same edge. TABLE_INDEX holds the
  // band in [3:0] and the end in bit 4, and the table is held as 2 band + end.
  assign table_we = reg_write && accepted && reg_addr == 5'd6;
  assign table_windex = {table_index[3:0], table_index[4]};
  assign table_next = table_windex + 5'd1;
  assign table_wdata = reg_wdata[11:0];

  always_comb begin
    case (reg_addr)
      5'd0: read_value = {13'b0, control};
      5'd1: read_value = {11'b0, n};
      5'd2: read_value = {8'b0, gain_p};
      5'd3: read_value = {8'b0, gain_i};
      5'd4: read_value = tdc_scale;
      5'd5: read_value = {11'b0, table_index};
      5'd6: read_value = {4'b0, table_rdata};
      5'd7: read_value = {7'b0, manual_code, manual_band};
      5'd8: read_value = {7'b0, manual_ftw};
      5'd9: read_value = {4'b0, kp};
      5'd10: read_value = {4'b0, ki};
      5'd16: read_value = {4'b0, state, 4'b0, scale_failed, refused, cal_failed, locked};
      5'd17: read_value = {7'b0, dtc_code, band};
      5'd18: read_value = {7'b0, ftw};
      5'd19: read_value = {locks, recounts};
      5'd20: read_value = {11'b0, n_active};
      default: read_value = '0;
    endcase
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata <= '0;
      control <= '0;
      n <= 5'd16;
      gain_p <= 8'd40;
      gain_i <= 8'd24;
      tdc_scale <= 16'd625;
      table_index <= '0;
      manual_band <= 4'd8;
      manual_code <= 5'd16;
      manual_ftw <= 9'd256;
      kp <= 12'd256;
      ki <= 12'd154;
      refused <= 1'b0;
      control_pulse <= 1'b0;
      n_pulse <= 1'b0;
      gains_pulse <= 1'b0;
    end else begin
      reg_rdata <= read_value;
      control_pulse <= 1'b0;
      n_pulse <= 1'b0;
      gains_pulse <= 1'b0;

      // internal updates, which a bus write on the same edge overrides
      if (scale_we) tdc_scale <= scale_value;
      if (gains_we) begin
        kp <= kp_value;
        ki <= ki_value;
      end

      if (reg_write) begin
        refused <= !accepted;
        if (accepted) begin
          case (reg_addr)
            5'd0: begin
              control <= reg_wdata[2:0];
              control_pulse <= 1'b1;
            end
            5'd1: begin
              n <= reg_wdata[4:0];
              n_pulse <= 1'b1;
            end
            5'd2: begin
              gain_p <= reg_wdata[7:0];
              gains_pulse <= 1'b1;
            end
            5'd3: begin
              gain_i <= reg_wdata[7:0];
              gains_pulse <= 1'b1;
            end
            5'd4: begin
              tdc_scale <= reg_wdata;
              gains_pulse <= 1'b1;
            end
            5'd5: table_index <= reg_wdata[4:0];
            5'd6: table_index <= {table_next[0], table_next[4:1]};
            5'd7: begin
              manual_band <= reg_wdata[3:0];
              manual_code <= reg_wdata[8:4];
            end
            5'd8: manual_ftw <= reg_wdata[8:0];
            5'd9: kp <= reg_wdata[11:0];
            5'd10: ki <= reg_wdata[11:0];
            default: ;
          endcase
        end
      end
    end
  end

endmodule
