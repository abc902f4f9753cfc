// written by block/netlist.py; change the generator, not this file

module rdx12t_block (a, x0, x1, x2, x3, y0, y1, y2, y3, cin, clk, chain, fan0, fan1, fan2, fan3,
    fan4, fan5, fan6, fan7, fan8, fan9, fan10, fan11, fan12, fan13, fan14, fan15, hi0, hi1, lo0,
    lo1, sum0, sum1, sum2, sum3, cout, parity, q0, q1, q2, q3);
  input a, x0, x1, x2, x3, y0, y1, y2, y3, cin, clk;
  output chain, fan0, fan1, fan2, fan3, fan4, fan5, fan6, fan7, fan8, fan9, fan10, fan11, fan12,
    fan13, fan14, fan15, hi0, hi1, lo0, lo1, sum0, sum1, sum2, sum3, cout, parity, q0, q1, q2,
    q3;
  wire n1, n2, n3, n4, n5, n6, n7, n8, n9, n10, n11, n12, n13, n14, n15, n16, n17, n18, n19,
    n20, n21, n22, n23, n24, n25, n26, n27, n28, n29, n30, n31, n32, n33, n34, n35, n36, n37,
    n38, n39, n40, n41, n42, n43, n44, n45, n46, n47, n48, n49, n50, n51, n52, n53, n54, n55,
    n56, n57, n58, n59, n60, n61, n62, n63, c1, c2, c3, parity0, parity1;
  wire hi, lo;

  // chain of 64 inverters
  rdx12t_inv_1 u_chain_0 (.A(a), .Y(n1));
  rdx12t_inv_1 u_chain_1 (.A(n1), .Y(n2));
  rdx12t_inv_1 u_chain_2 (.A(n2), .Y(n3));
  rdx12t_inv_1 u_chain_3 (.A(n3), .Y(n4));
  rdx12t_inv_1 u_chain_4 (.A(n4), .Y(n5));
  rdx12t_inv_1 u_chain_5 (.A(n5), .Y(n6));
  rdx12t_inv_1 u_chain_6 (.A(n6), .Y(n7));
  rdx12t_inv_1 u_chain_7 (.A(n7), .Y(n8));
  rdx12t_inv_1 u_chain_8 (.A(n8), .Y(n9));
  rdx12t_inv_1 u_chain_9 (.A(n9), .Y(n10));
  rdx12t_inv_1 u_chain_10 (.A(n10), .Y(n11));
  rdx12t_inv_1 u_chain_11 (.A(n11), .Y(n12));
  rdx12t_inv_1 u_chain_12 (.A(n12), .Y(n13));
  rdx12t_inv_1 u_chain_13 (.A(n13), .Y(n14));
  rdx12t_inv_1 u_chain_14 (.A(n14), .Y(n15));
  rdx12t_inv_1 u_chain_15 (.A(n15), .Y(n16));
  rdx12t_inv_1 u_chain_16 (.A(n16), .Y(n17));
  rdx12t_inv_1 u_chain_17 (.A(n17), .Y(n18));
  rdx12t_inv_1 u_chain_18 (.A(n18), .Y(n19));
  rdx12t_inv_1 u_chain_19 (.A(n19), .Y(n20));
  rdx12t_inv_1 u_chain_20 (.A(n20), .Y(n21));
  rdx12t_inv_1 u_chain_21 (.A(n21), .Y(n22));
  rdx12t_inv_1 u_chain_22 (.A(n22), .Y(n23));
  rdx12t_inv_1 u_chain_23 (.A(n23), .Y(n24));
  rdx12t_inv_1 u_chain_24 (.A(n24), .Y(n25));
  rdx12t_inv_1 u_chain_25 (.A(n25), .Y(n26));
  rdx12t_inv_1 u_chain_26 (.A(n26), .Y(n27));
  rdx12t_inv_1 u_chain_27 (.A(n27), .Y(n28));
  rdx12t_inv_1 u_chain_28 (.A(n28), .Y(n29));
  rdx12t_inv_1 u_chain_29 (.A(n29), .Y(n30));
  rdx12t_inv_1 u_chain_30 (.A(n30), .Y(n31));
  rdx12t_inv_1 u_chain_31 (.A(n31), .Y(n32));
  rdx12t_inv_1 u_chain_32 (.A(n32), .Y(n33));
  rdx12t_inv_1 u_chain_33 (.A(n33), .Y(n34));
  rdx12t_inv_1 u_chain_34 (.A(n34), .Y(n35));
  rdx12t_inv_1 u_chain_35 (.A(n35), .Y(n36));
  rdx12t_inv_1 u_chain_36 (.A(n36), .Y(n37));
  rdx12t_inv_1 u_chain_37 (.A(n37), .Y(n38));
  rdx12t_inv_1 u_chain_38 (.A(n38), .Y(n39));
  rdx12t_inv_1 u_chain_39 (.A(n39), .Y(n40));
  rdx12t_inv_1 u_chain_40 (.A(n40), .Y(n41));
  rdx12t_inv_1 u_chain_41 (.A(n41), .Y(n42));
  rdx12t_inv_1 u_chain_42 (.A(n42), .Y(n43));
  rdx12t_inv_1 u_chain_43 (.A(n43), .Y(n44));
  rdx12t_inv_1 u_chain_44 (.A(n44), .Y(n45));
  rdx12t_inv_1 u_chain_45 (.A(n45), .Y(n46));
  rdx12t_inv_1 u_chain_46 (.A(n46), .Y(n47));
  rdx12t_inv_1 u_chain_47 (.A(n47), .Y(n48));
  rdx12t_inv_1 u_chain_48 (.A(n48), .Y(n49));
  rdx12t_inv_1 u_chain_49 (.A(n49), .Y(n50));
  rdx12t_inv_1 u_chain_50 (.A(n50), .Y(n51));
  rdx12t_inv_1 u_chain_51 (.A(n51), .Y(n52));
  rdx12t_inv_1 u_chain_52 (.A(n52), .Y(n53));
  rdx12t_inv_1 u_chain_53 (.A(n53), .Y(n54));
  rdx12t_inv_1 u_chain_54 (.A(n54), .Y(n55));
  rdx12t_inv_1 u_chain_55 (.A(n55), .Y(n56));
  rdx12t_inv_1 u_chain_56 (.A(n56), .Y(n57));
  rdx12t_inv_1 u_chain_57 (.A(n57), .Y(n58));
  rdx12t_inv_1 u_chain_58 (.A(n58), .Y(n59));
  rdx12t_inv_1 u_chain_59 (.A(n59), .Y(n60));
  rdx12t_inv_1 u_chain_60 (.A(n60), .Y(n61));
  rdx12t_inv_1 u_chain_61 (.A(n61), .Y(n62));
  rdx12t_inv_1 u_chain_62 (.A(n62), .Y(n63));
  rdx12t_inv_1 u_chain_63 (.A(n63), .Y(chain));

  // fan-out of 16 from the middle of the chain
  rdx12t_inv_1 u_fan_0 (.A(n32), .Y(fan0));
  rdx12t_inv_1 u_fan_1 (.A(n32), .Y(fan1));
  rdx12t_inv_1 u_fan_2 (.A(n32), .Y(fan2));
  rdx12t_inv_1 u_fan_3 (.A(n32), .Y(fan3));
  rdx12t_inv_1 u_fan_4 (.A(n32), .Y(fan4));
  rdx12t_inv_1 u_fan_5 (.A(n32), .Y(fan5));
  rdx12t_inv_1 u_fan_6 (.A(n32), .Y(fan6));
  rdx12t_inv_1 u_fan_7 (.A(n32), .Y(fan7));
  rdx12t_inv_1 u_fan_8 (.A(n32), .Y(fan8));
  rdx12t_inv_1 u_fan_9 (.A(n32), .Y(fan9));
  rdx12t_inv_1 u_fan_10 (.A(n32), .Y(fan10));
  rdx12t_inv_1 u_fan_11 (.A(n32), .Y(fan11));
  rdx12t_inv_1 u_fan_12 (.A(n32), .Y(fan12));
  rdx12t_inv_1 u_fan_13 (.A(n32), .Y(fan13));
  rdx12t_inv_1 u_fan_14 (.A(n32), .Y(fan14));
  rdx12t_inv_1 u_fan_15 (.A(n32), .Y(fan15));

  // tie cells drive inverter inputs
  rdx12t_tiehi u_tiehi (.L_HI(hi));
  rdx12t_tielo u_tielo (.L_LO(lo));
  rdx12t_inv_1 u_hi_0 (.A(hi), .Y(hi0));
  rdx12t_inv_1 u_hi_1 (.A(hi), .Y(hi1));
  rdx12t_inv_1 u_lo_0 (.A(lo), .Y(lo0));
  rdx12t_inv_1 u_lo_1 (.A(lo), .Y(lo1));

  // 4-bit ripple-carry adder and the parity of its sum
  rdx12t_fa_1 u_add_0 (.A(x0), .B(y0), .CI(cin), .CO(c1), .S(sum0));
  rdx12t_fa_1 u_add_1 (.A(x1), .B(y1), .CI(c1), .CO(c2), .S(sum1));
  rdx12t_fa_1 u_add_2 (.A(x2), .B(y2), .CI(c2), .CO(c3), .S(sum2));
  rdx12t_fa_1 u_add_3 (.A(x3), .B(y3), .CI(c3), .CO(cout), .S(sum3));
  rdx12t_xor2_1 u_parity_0 (.A(sum0), .B(sum1), .Y(parity0));
  rdx12t_xor2_1 u_parity_1 (.A(parity0), .B(sum2), .Y(parity1));
  rdx12t_xor2_1 u_parity_2 (.A(parity1), .B(sum3), .Y(parity));

  // the sum taken at both edges of the clock port
  rdx12t_detff6_1 u_reg_0 (.CLK(clk), .D(sum0), .Q(q0));
  rdx12t_detff6_1 u_reg_1 (.CLK(clk), .D(sum1), .Q(q1));
  rdx12t_detff6_1 u_reg_2 (.CLK(clk), .D(sum2), .Q(q2));
  rdx12t_detff6_1 u_reg_3 (.CLK(clk), .D(sum3), .Q(q3));
endmodule
