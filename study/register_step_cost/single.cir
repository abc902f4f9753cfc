* sg13g2_dfrbpq_1 one transient
.include bench.cir

* step and stop come from ngspice -D
.control
echo tranline tran $step $stop 0 $step
tran $step $stop 0 $step
meas tran clkq trig v(clk) val=0.6 rise=2 targ v(q) val=0.6 fall=1 td=1.5n
let tend = time[length(time)-1]
echo tend $&tend
rusage time
.endc
.end
