* rdx12t_detff6_1 capture at the falling edge of D rising {lead} before it; D low from power-up,
* CLK high at power-up and falling 2 ns before the loading rise; slews 18.6 ps, load 1 fF
{model_lines}
.include {netlist}
.temp {temp}
xdut clk d q vdd vss rdx12t_detff6_1
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl(0 {vdd} 200p {vdd} 231p 0 2200p 0 2231p {vdd} 4200p {vdd} 4231p 0)
vd d 0 pwl(0 0 {start} 0 {end} {vdd})
cload q 0 1f
.option method=gear reltol=1e-4 chgtol=1e-17
.tran 0.1p 6n 0 1p
.meas tran qbefore find v(q) at=4200p
.meas tran tclk when v(clk)={half} fall=2
.meas tran tq when v(q)={half} rise=1 td=4200p
.end
