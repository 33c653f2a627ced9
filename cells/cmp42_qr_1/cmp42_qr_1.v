// cmp42_qr_1: mixed-swing 4:2 compressor; SUM, CARRY and COUT swing between Vs2 and Vd2
`timescale 1ns / 1ps
`celldefine
module cmp42_qr_1 (X1, X2, X3, X4, CIN, COUT, SUM, CARRY);
  input X1, X2, X3, X4, CIN;
  output COUT, SUM, CARRY;

  wire first = X1 ^ X2;
  wire second = first ^ X3 ^ X4;

  assign COUT = first ? X3 : X1;
  assign SUM = second ^ CIN;
  assign CARRY = second ? CIN : X4;
endmodule
`endcelldefine
