// written by rdx12t.verilog from the typical Liberty; change the generators, not this file
// specify delays are the Liberty entries at an input slew of 0.174 ns and a load of 0.039 pF
`timescale 1ns/1ps
`celldefine
module rdx12t_fa_1 (A, B, CI, CO, S);
  input A;
  input B;
  input CI;
  output CO;
  output S;

  assign CO = (((A & B) | (A & CI)) | (B & CI));
  assign S = ((A ^ B) ^ CI);

  specify
    (A => CO) = (0.2844, 0.2980);
    (B => CO) = (0.2765, 0.2922);
    (CI => CO) = (0.2720, 0.2885);
    if (((~B & ~CI) | (B & CI))) (A => S) = (0.2766, 0.2974);
    if (((~B & CI) | (B & ~CI))) (A => S) = (0.3663, 0.3392);
    if (((~A & ~CI) | (A & CI))) (B => S) = (0.2785, 0.2977);
    if (((~A & CI) | (A & ~CI))) (B => S) = (0.3660, 0.3331);
    if (((~A & ~B) | (A & B))) (CI => S) = (0.2799, 0.2966);
    if (((~A & B) | (A & ~B))) (CI => S) = (0.3587, 0.3292);
  endspecify
endmodule
`endcelldefine
