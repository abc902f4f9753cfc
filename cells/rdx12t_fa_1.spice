* rdx12t_fa_1
* mirror full adder: x = !CO from the carry stage, y = !S from the sum stage
.subckt rdx12t_fa_1 A B CI CO S VDD VSS
* carry stage, pull-down
XMN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN2 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN3 x CI n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN4 x A n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN5 n2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* carry stage, pull-up
XMP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP2 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP3 x CI p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP4 x A p2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP5 p2 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* sum stage, pull-down
XMN6 n3 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN7 n3 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN8 n3 CI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN9 y x n3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN10 y CI n4 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN11 n4 B n5 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN12 n5 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* sum stage, pull-up
XMP6 p3 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP7 p3 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP8 p3 CI VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP9 y x p3 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP10 y CI p4 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP11 p4 B p5 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP12 p5 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* output inverters
XMN13 CO x VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP13 CO x VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN14 S y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP14 S y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends rdx12t_fa_1
