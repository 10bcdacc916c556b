`timescale 1ns / 1ps

module serial_divide #(
    parameter int WIDTH = 32,
    localparam int HALF = WIDTH / 2
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [31:0] numerator,
    input  logic [31:0] denominator,
    output logic [15:0] quotient,
    output logic        done
);

  logic [WIDTH-1:0]    partial;
  logic [15:0]         bits;
  logic [4:0]          count;
  logic                overflow;
  logic [WIDTH:0]      trial;
  logic [WIDTH:0]      divisor;
  logic                oversized;
  logic [HALF:0]       low_difference;
  logic [WIDTH-HALF+1:0] high_difference;
  logic [WIDTH-HALF+1:0] high_borrowed;
  logic [WIDTH+1:0]    difference;
  logic                fits;

  assign quotient = overflow ? 16'hffff : bits;

  // Long division: the numerator's low bits leave the top of bits as the quotient
  // bits enter at the bottom. The denominator is read in every step, so it must be
  // held from start until done.
  assign trial = {partial, bits[15]};
  assign divisor = (WIDTH + 1)'(denominator);
  assign oversized = 33'(denominator) >> (WIDTH + 1) != '0;

  // One subtractor gives both the comparison and the new remainder. Its upper
  // half is formed for both borrows and selected, to halve the carry chain.
  assign low_difference = {1'b0, trial[HALF-1:0]} - {1'b0, divisor[HALF-1:0]};
  assign high_difference = {1'b0, trial[WIDTH:HALF]} - {1'b0, divisor[WIDTH:HALF]};
  assign high_borrowed = {1'b0, trial[WIDTH:HALF]} + {1'b1, ~divisor[WIDTH:HALF]};
  assign difference = {low_difference[HALF] ? high_borrowed : high_difference, low_difference[HALF-1:0]};
  assign fits = !oversized && !difference[WIDTH+1];

  // one quotient bit a cycle, most significant first
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      partial <= '0;
      bits <= '0;
      count <= '0;
      overflow <= 1'b0;
      done <= 1'b0;
    end else if (start) begin
      partial <= WIDTH'(numerator) >> 16;
      bits <= numerator[15:0];
      count <= 5'd16;
      overflow <= (numerator >> 16) >= denominator;
      done <= 1'b0;
    end else if (count != 5'd0) begin
      partial <= fits ? difference[WIDTH-1:0] : trial[WIDTH-1:0];
      bits <= {bits[14:0], fits};
      count <= count - 5'd1;
      done <= count == 5'd1;
    end else begin
      done <= 1'b0;
    end
  end

endmodule
