* sg13g2_dfrbpq_1 capture of D rising with its 50 % point {lead} before the clock's, slews 18.6 ps, load 1 fF
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.include {netlist}
.temp 25
xdut q clk d rb vdd vss sg13g2_dfrbpq_1
vvdd vdd 0 1.2
vvss vss 0 0
vrb rb 0 1.2
vclk clk 0 pwl(0 0 300p 0 331p 1.2 1000p 1.2 1031p 0 3000p 0 3031p 1.2)
vd d 0 pwl(0 0 {start} 0 {end} 1.2)
cload q 0 1f
.option method=gear reltol=1e-4 chgtol=1e-17
.tran 0.1p 5n 0 1p
.meas tran tclk when v(clk)=0.6 rise=2
.meas tran tq when v(q)=0.6 rise=1 td=3000p
.end
