// eph_fill_4: filler of four sites, no logic
`timescale 1ns / 1ps
`celldefine
module eph_fill_4 ();
endmodule
`endcelldefine
