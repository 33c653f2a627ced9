// lsr_1: level restorer; A swings between Vs2 and Vd2, Y between Vs1 and Vd1
`timescale 1ns / 1ps
`celldefine
module lsr_1 (A, Y);
  input A;
  output Y;

  assign Y = A;
endmodule
`endcelldefine
