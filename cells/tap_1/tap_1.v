// tap_1: well and substrate tie, no logic
`timescale 1ns / 1ps
`celldefine
module tap_1 ();
endmodule
`endcelldefine
