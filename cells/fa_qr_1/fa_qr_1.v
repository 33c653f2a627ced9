// fa_qr_1: mixed-swing full adder; COUT and SUM swing between Vs2 and Vd2
`timescale 1ns / 1ps
`celldefine
module fa_qr_1 (A, B, CIN, COUT, SUM);
  input A, B, CIN;
  output COUT, SUM;

  assign COUT = (A & B) | (CIN & (A | B));
  assign SUM = A ^ B ^ CIN;
endmodule
`endcelldefine
