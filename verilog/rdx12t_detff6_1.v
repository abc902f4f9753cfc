// written by rdx12t.verilog from the typical Liberty; change the generators, not this file
// specify delays are the Liberty entries at an input slew of 0.174 ns and a load of 0.039 pF
// setup and hold are the constraint entries at a data slew and a clock slew of 0.51636 ns
`timescale 1ns/1ps
`celldefine
module rdx12t_detff6_1 (CLK, D, Q);
  input CLK;
  input D;
  output Q;

  reg IQ;

  always @(posedge CLK or negedge CLK)
    IQ <= D;
  assign Q = IQ;

  specify
    (posedge CLK => (Q : D)) = (0.3868, 0.3994);
    (negedge CLK => (Q : D)) = (0.4214, 0.3924);
    $setuphold(posedge CLK, posedge D, 0.1672, -0.1242);
    $setuphold(posedge CLK, negedge D, 0.0680, 0.0227);
    $setuphold(negedge CLK, posedge D, 0.0258, 0.0539);
    $setuphold(negedge CLK, negedge D, 0.2203, -0.1555);
  endspecify
endmodule
`endcelldefine
