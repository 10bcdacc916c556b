`timescale 1ns / 1ps

module lock_detect (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic signed [5:0] error,
    input  logic              saturated,
    output logic              locked,
    output logic              lock_lost
);

  logic       good;
  logic [3:0] good_run;
  logic [1:0] sat_run;
  logic [5:0] sat_window;

  assign good = !saturated && (error >= -6'sd2) && (error <= 6'sd2);

  // loss of lock is armed only while locked. A retiming slip saturates a
  // single reading, so a second saturated reading within 64 cycles also
  // counts as a loss.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      locked <= 1'b0;
      lock_lost <= 1'b0;
      good_run <= '0;
      sat_run <= '0;
      sat_window <= '0;
    end else if (!enable) begin
      locked <= 1'b0;
      lock_lost <= 1'b0;
      good_run <= '0;
      sat_run <= '0;
      sat_window <= '0;
    end else begin
      lock_lost <= 1'b0;

      if (!locked) begin
        sat_run <= '0;
        sat_window <= '0;
        if (!good) good_run <= '0;
        else if (good_run == 4'd15) locked <= 1'b1;
        else good_run <= good_run + 4'd1;
      end else if (saturated && (sat_run == 2'd3 || sat_window != 6'd0)) begin
        locked <= 1'b0;
        lock_lost <= 1'b1;
        good_run <= '0;
        sat_run <= '0;
        sat_window <= '0;
      end else if (saturated) begin
        sat_run <= sat_run + 2'd1;
        sat_window <= 6'd63;
      end else begin
        sat_run <= '0;
        if (sat_window != 6'd0) sat_window <= sat_window - 6'd1;
      end
    end
  end

endmodule
