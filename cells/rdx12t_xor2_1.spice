* rdx12t_xor2_1
.subckt rdx12t_xor2_1 A B Y VDD VSS
* nor2
XMN1 nor A VSS VSS sg13_lv_nmos w=1.19u l=0.13u ng=1 m=1
XMN2 nor B VSS VSS sg13_lv_nmos w=1.19u l=0.13u ng=1 m=1
XMP1 nor_p A VDD VDD sg13_lv_pmos w=1.78u l=0.13u ng=1 m=1
XMP2 nor B nor_p VDD sg13_lv_pmos w=1.78u l=0.13u ng=1 m=1
* aoi21, Y = !(A & B | nor)
XMN3 Y nor VSS VSS sg13_lv_nmos w=1.19u l=0.13u ng=1 m=1
XMN4 Y A and_n VSS sg13_lv_nmos w=1.19u l=0.13u ng=1 m=1
XMN5 and_n B VSS VSS sg13_lv_nmos w=1.19u l=0.13u ng=1 m=1
XMP3 aoi_p nor VDD VDD sg13_lv_pmos w=1.78u l=0.13u ng=1 m=1
XMP4 Y A aoi_p VDD sg13_lv_pmos w=1.78u l=0.13u ng=1 m=1
XMP5 Y B aoi_p VDD sg13_lv_pmos w=1.78u l=0.13u ng=1 m=1
.ends rdx12t_xor2_1
