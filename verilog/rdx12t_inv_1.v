// written by rdx12t.verilog from the typical Liberty; change the generators, not this file
// specify delays are the Liberty entries at an input slew of 0.174 ns and a load of 0.039 pF
`timescale 1ns/1ps
`celldefine
module rdx12t_inv_1 (A, Y);
  input A;
  output Y;

  assign Y = ~A;

  specify
    (A => Y) = (0.1934, 0.1736);
  endspecify
endmodule
`endcelldefine
