* rdx12t_detff6_1
* dual-edge register: latch r holds from the rising edge, latch f from the falling edge,
* and transmission gates pass the holding latch to the output buffer
.subckt rdx12t_detff6_1 CLK D Q VDD VSS
* clock phases
XMN1 ckb CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMP1 ckb CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMN2 ck ckb VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMP2 ck ckb VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
* data input
XMN3 dn D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMP3 dn D VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* latch r, open while CLK is low
XMN4 ar ckb dn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP4 ar ck dn VDD sg13_lv_pmos w=0.22u l=0.13u ng=1 m=1
XMN5 br ar VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMP5 br ar VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMN6 ar ck knr VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN7 knr br VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP6 ar ckb kpr VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMP7 kpr br VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* latch f, open while CLK is high
XMN8 af ck dn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP8 af ckb dn VDD sg13_lv_pmos w=0.22u l=0.13u ng=1 m=1
XMN9 bf af VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMP9 bf af VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMN10 af ckb knf VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN11 knf bf VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP10 af ck kpf VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMP11 kpf bf VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* output multiplexer: latch r while CLK is high, latch f while CLK is low
XMN12 x ck br VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMP12 x ckb br VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMN13 x ckb bf VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMP13 x ck bf VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* output buffer
XMN14 xn x VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMP14 xn x VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1
XMN15 Q xn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP15 Q xn VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
.ends rdx12t_detff6_1
