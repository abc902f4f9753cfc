* rdx12t_detff6_1 capture of D moving from {old} to {new} {lead} before the tested clock edge; D at {old} from
* power-up, and the clock's first edge 2 ns before the loading edge; slews 18.6 ps, load 1 fF
{model_lines}
.include {netlist}
.temp {temp}
xdut clk d q vdd vss rdx12t_detff6_1
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl(0 {first} 200p {first} 231p {second} 2200p {second} 2231p {first} 4200p {first} 4231p {second})
vd d 0 pwl(0 {old} {start} {old} {end} {new})
cload q 0 1f
.option method=gear reltol=1e-4 chgtol=1e-17
.tran 0.1p 6n 0 1p
.meas tran qbefore find v(q) at=4200p
.meas tran tclk when v(clk)={half} {clock_edge}=2
.meas tran tq when v(q)={half} {q_edge}=1 td=4200p
.end
