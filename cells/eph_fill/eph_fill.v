// eph_fill: filler of one site, no logic
`timescale 1ns / 1ps
`celldefine
module eph_fill ();
endmodule
`endcelldefine
