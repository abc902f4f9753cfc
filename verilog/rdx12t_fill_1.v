// written by rdx12t.verilog from the typical Liberty; change the generators, not this file
`timescale 1ns/1ps
`celldefine
module rdx12t_fill_1 ();
endmodule
`endcelldefine
