// eph_tap: well and substrate tie, no logic
`timescale 1ns / 1ps
`celldefine
module eph_tap ();
endmodule
`endcelldefine
