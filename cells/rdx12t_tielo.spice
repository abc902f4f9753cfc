* rdx12t_tielo
* the diode-connected pMOS holds gate net hi, which turns the nMOS on
.subckt rdx12t_tielo L_LO VDD VSS
XMN L_LO hi VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP hi hi VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends rdx12t_tielo
