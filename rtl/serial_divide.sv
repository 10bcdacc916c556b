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

  logic [WIDTH-1:0]  remainder;
  logic [WIDTH+14:0] shifted;
  logic [15:0] bits;
  logic [4:0]  count;
  logic        overflow;
  logic [WIDTH:0]    difference;
  logic [HALF:0]     low_difference;
  logic [WIDTH-HALF:0] high_difference;
  logic [WIDTH-HALF:0] high_borrowed;
  logic        fits;

  assign quotient = overflow ? 16'hffff : bits;

  // One subtractor gives both the comparison and the new remainder. Its upper
  // half is formed for both borrows and selected, to halve the carry chain.
  assign low_difference = {1'b0, remainder[HALF-1:0]} - {1'b0, shifted[HALF-1:0]};
  assign high_difference = {1'b0, remainder[WIDTH-1:HALF]} - {1'b0, shifted[WIDTH-1:HALF]};
  assign high_borrowed = {1'b0, remainder[WIDTH-1:HALF]} + {1'b1, ~shifted[WIDTH-1:HALF]};
  assign difference = {low_difference[HALF] ? high_borrowed : high_difference, low_difference[HALF-1:0]};
  assign fits = shifted[WIDTH+14:WIDTH] == '0 && !difference[WIDTH];

  // one quotient bit a cycle, most significant first
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= '0;
      shifted <= '0;
      bits <= '0;
      count <= '0;
      overflow <= 1'b0;
      done <= 1'b0;
    end else if (start) begin
      remainder <= WIDTH'(numerator);
      shifted <= {WIDTH'(denominator), 15'b0};
      bits <= '0;
      count <= 5'd16;
      overflow <= (numerator >> 16) >= denominator;
      done <= 1'b0;
    end else if (count != 5'd0) begin
      if (fits) begin
        remainder <= difference[WIDTH-1:0];
        bits <= {bits[14:0], 1'b1};
      end else begin
        bits <= {bits[14:0], 1'b0};
      end
      shifted <= shifted >> 1;
      count <= count - 5'd1;
      done <= count == 5'd1;
    end else begin
      done <= 1'b0;
    end
  end

endmodule
