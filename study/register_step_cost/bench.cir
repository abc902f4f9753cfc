.lib cornerMOSlv.lib mos_tt
.include ../../build/extracted/sg13g2_dfrbpq_1.spice
.temp 25

Vvdd vdd 0 1.2
Vvss vss 0 0
Vreset rb 0 1.2
Vclk clk 0 pulse(0 1.2 0.5n 50p 50p 0.45n 1n)
Vd d 0 pulse(0 1.2 0.2n 50p 50p 0.95n 2n)

X1 q clk d rb vdd vss sg13g2_dfrbpq_1
Cload q 0 5f
