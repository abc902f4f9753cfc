* rdx12t_inv_1, the two devices of the layout without parasitics
.subckt rdx12t_inv_1 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends rdx12t_inv_1
