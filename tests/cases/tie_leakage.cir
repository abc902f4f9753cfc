* rdx12t_tiehi and rdx12t_tielo supply power with the outputs open
.lib {models}/cornerMOSlv.lib mos_tt
.include {tiehi}
.include {tielo}
.temp 25
xhi l_hi vdd_hi vss rdx12t_tiehi
xlo l_lo vdd_lo vss rdx12t_tielo
vhi vdd_hi 0 1.2
vlo vdd_lo 0 1.2
vvss vss 0 0
.control
op
let power_hi = -1.2 * i(vhi)
let power_lo = -1.2 * i(vlo)
print power_hi power_lo v(l_hi) v(l_lo)
.endc
.end
