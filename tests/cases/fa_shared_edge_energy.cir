* rdx12t_fa_1 with CO and S loaded, one input edge that moves both outputs
{model_lines}
.include {netlist}
.temp {temp}
.option method=gear reltol=1e-4 chgtol=1e-17 abstol=1e-12 vntol=1e-6
xdut a b ci co s vdd vss rdx12t_fa_1
vvdd vdd 0 {vdd}
vvss vss 0 0
va a 0 {a}
vb b 0 {b}
vci ci 0 {ci}
cco co 0 {load_co}
cs s 0 {load_s}
.tran 1p {stop} 0 2p
.meas tran leak_before find i(vvdd) at={edge_before}
.meas tran leak_settle find i(vvdd) at={settle}
.meas tran leak_after find i(vvdd) at={end}
.meas tran charge integ i(vvdd) from={edge_start} to={end}
.meas tran co_start find v(co) at={edge_start}
.meas tran co_end find v(co) at={end}
.meas tran s_start find v(s) at={edge_start}
.meas tran s_end find v(s) at={end}
.end
