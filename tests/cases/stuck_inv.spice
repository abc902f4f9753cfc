* an inverter stand-in whose output sits at mid-rail, never at a rail before the edge
* written for the characteriser's tests
.subckt stuck_inv A Y VDD VSS
rup VDD Y 10k
rdown Y VSS 10k
ra A VSS 1meg
.ends stuck_inv
