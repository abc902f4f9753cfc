// written by rdx12t.verilog from the typical Liberty; change the generators, not this file
// specify delays are the Liberty entries at an input slew of 0.174 ns and a load of 0.039 pF
`timescale 1ns/1ps
`celldefine
module rdx12t_xor2_1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = (A ^ B);

  specify
    if (~B) (A => Y) = (0.2554, 0.1798);
    if (B) (A => Y) = (0.2293, 0.1801);
    if (~A) (B => Y) = (0.2449, 0.1799);
    if (A) (B => Y) = (0.2357, 0.1783);
  endspecify
endmodule
`endcelldefine
