// lsr_1 with a statement the levels bench cannot read
`timescale 1ns / 1ps
module lsr_1 (A, Y);
  input A;
  output Y;
  wire an = ~A;

  always @(*) begin
  end
  assign Y = ~an;
endmodule
