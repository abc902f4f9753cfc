`timescale 1ns/1ps
`celldefine
module rdx12t_fill_1 ();
endmodule
`endcelldefine
