* rdx12t_inv_1 rise energy at a slew of 18.6 ps and a load of 1 fF
.lib {models}/cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25
xdut a y vdd vss rdx12t_inv_1
vvdd vdd 0 1.2
vvss vss 0 0
va a 0 pwl(0 1.2 200p 1.2 231p 0)
cload y 0 1f
.option method=gear reltol=1e-4 chgtol=1e-17
.tran 0.1p 3n 0 0.5p
.meas tran leak find i(vvdd) at=150p
.meas tran charge integ i(vvdd) from=200p to=3n
.meas tran vstart find v(y) at=200p
.meas tran vend find v(y) at=3n
.end
