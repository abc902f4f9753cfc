* an inverter whose output settles through a resistor, so a heavy load settles slowly
* written for the characteriser's window tests; parameter r sets the time constant with the load
.param r=6.26k
.subckt slow_inv A Y VDD VSS
bswitch inner VSS v = v(VDD, VSS) * 0.5 * (1 - tanh(50 * (v(A, VSS) - 0.5 * v(VDD, VSS))))
rout inner Y {r}
.ends slow_inv
