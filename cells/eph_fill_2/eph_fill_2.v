// eph_fill_2: filler of two sites, no logic
`timescale 1ns / 1ps
`celldefine
module eph_fill_2 ();
endmodule
`endcelldefine
