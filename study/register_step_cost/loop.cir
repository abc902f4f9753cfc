* sg13g2_dfrbpq_1 nine transients in one session
.include bench.cir

.control
let td = 0.2n
let k = 0
while k < 9
  alter @vd[pulse] = [ 0 1.2 $&td 50p 50p 0.95n 2n ]
  echo tranline tran 1p 5n 0 1p data edge $&td
  tran 1p 5n 0 1p
  meas tran clkq trig v(clk) val=0.6 rise=2 targ v(q) val=0.6 fall=1 td=1.5n
  let tend = time[length(time)-1]
  echo tend $&tend
  rusage time
  let td = td + 25p
  let k = k + 1
end
.endc
.end
