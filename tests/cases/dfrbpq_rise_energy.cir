* sg13g2_dfrbpq_1 clock-to-Q energy with Q rising, clock slew 18.6 ps, load 1 fF
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.include {netlist}
.temp 25
xdut q clk d rb vdd vss sg13g2_dfrbpq_1
vvdd vdd 0 1.2
vvss vss 0 0
vrb rb 0 1.2
vclk clk 0 pwl(0 0 300p 0 331p 1.2 1000p 1.2 1031p 0 2000p 0 2031p 1.2)
vd d 0 pwl(0 0 1500p 0 1531p 1.2)
cload q 0 1f
.option method=gear reltol=1e-4 chgtol=1e-17
.tran 0.1p 3.2n 0 1p
.meas tran leak find i(vvdd) at=1950p
.meas tran charge integ i(vvdd) from=2000p to=3.1n
.meas tran vstart find v(q) at=2000p
.meas tran vend find v(q) at=3.1n
.end
