// fa_2: full-swing full adder, drive 2
`timescale 1ns / 1ps
`celldefine
module fa_2 (A, B, CIN, COUT, SUM);
  input A, B, CIN;
  output COUT, SUM;

  assign COUT = (A & B) | (CIN & (A | B));
  assign SUM = A ^ B ^ CIN;
endmodule
`endcelldefine
