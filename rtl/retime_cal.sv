`timescale 1ns / 1ps

module retime_cal (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       active,
    input  logic       start,
    input  logic [4:0] n,
    input  logic       din,
    output logic [4:0] code,
    output logic       helper_en,
    output logic       failed,
    output logic       done
);

  localparam logic [4:0] PARK_CODE = 5'd16;
  localparam logic [4:0] OFFSET = 5'd10;

  logic [1:0] sync;
  logic       sweep;
  logic [6:0] timer;
  logic [6:0] timer_next;
  logic [4:0] reading_code;
  logic       reading;
  logic       crossing;
  logic       previous;
  logic [4:0] first;
  logic       crossed;
  logic [4:0] good_code[9];
  logic [8:0] good_valid;
  logic       known_n;
  logic [3:0] slot;
  logic [4:0] fallback;
  logic [4:0] found;
  logic       found_valid;

  // din of code c is sampled at the end of its second cycle and leaves the
  // synchroniser two cycles later, when timer is 2c + 3
  assign reading = sync[1];
  assign timer_next = timer + 7'd1;
  assign reading_code = 5'((timer - 7'd3) >> 1);
  assign crossing = reading_code != 5'd0 && previous && !reading;

  // last good code for each N, which a failed sweep falls back on
  assign known_n = n >= 5'd8 && n <= 5'd16;
  assign slot = known_n ? 4'(n - 5'd8) : 4'd0;
  assign fallback = known_n && good_valid[slot] ? good_code[slot] : PARK_CODE;

  // code found by the reading in hand
  always_comb begin
    found_valid = 1'b0;
    found = PARK_CODE;
    if (crossing && crossed) begin
      found_valid = 1'b1;
      found = 5'((6'(first) + 6'(reading_code) - 6'd1) >> 1);
    end else if (reading_code == 5'd31 && (crossed || crossing)) begin
      // one crossing: the period is longer than the sweep
      found_valid = 1'b1;
      if (crossing) found = reading_code - OFFSET;
      else if (first >= 5'd16) found = first - OFFSET;
      else found = first + OFFSET;
    end
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      sync <= '0;
      sweep <= 1'b0;
      code <= PARK_CODE;
      helper_en <= 1'b0;
      timer <= '0;
      previous <= 1'b0;
      first <= '0;
      crossed <= 1'b0;
      for (int i = 0; i < 9; i++) good_code[i] <= PARK_CODE;
      good_valid <= '0;
      failed <= 1'b0;
      done <= 1'b0;
    end else begin
      sync <= {sync[0], din};
      done <= 1'b0;

      if (!active) begin
        sweep <= 1'b0;
        helper_en <= 1'b0;
      end else if (start) begin
        sweep <= 1'b1;
        helper_en <= 1'b1;
        failed <= 1'b0;
        timer <= '0;
        code <= '0;
        previous <= 1'b0;
        crossed <= 1'b0;
      end else if (sweep) begin
        timer <= timer_next;
        if (!timer_next[0] && timer_next[6:1] < 6'd32) code <= timer_next[5:1];

        if (timer[0] && timer >= 7'd3) begin
          previous <= reading;
          if (crossing && !crossed) begin
            first <= reading_code;
            crossed <= 1'b1;
          end

          // A sweep without a crossing is not repeated, because a second one would take the
          // relock past its timeout. The last good code for this N stands in.
          if (found_valid) begin
            code <= found;
            if (known_n) begin
              good_code[slot] <= found;
              good_valid[slot] <= 1'b1;
            end
          end else if (reading_code == 5'd31) begin
            failed <= 1'b1;
            code <= fallback;
          end
          if (found_valid || reading_code == 5'd31) begin
            helper_en <= 1'b0;
            done <= 1'b1;
            sweep <= 1'b0;
          end
        end
      end
    end
  end

endmodule
