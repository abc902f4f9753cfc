`timescale 1ns/1ps
`celldefine
module rdx12t_tap ();
endmodule
`endcelldefine
