* rdx12t_tiehi
* the diode-connected nMOS holds gate net lo, which turns the pMOS on
.subckt rdx12t_tiehi L_HI VDD VSS
XMN lo lo VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP L_HI lo VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends rdx12t_tiehi
