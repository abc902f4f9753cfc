* rdx12t_fill_1
.subckt rdx12t_fill_1 VDD VSS
.ends rdx12t_fill_1
