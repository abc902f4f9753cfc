* rdx12t_tap
* NWell tie to VDD and substrate tie to VSS, no devices
.subckt rdx12t_tap VDD VSS
.ends rdx12t_tap
