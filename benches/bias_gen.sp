* bias_gen bench into the pump's IBIAS
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ven en 0 dc {vdd} pwl(0 0 10u {vdd})
xbg ibg en vdd 0 bias_gen
vib ibp ibg dc 0
cwib ibp 0 8f
* pump, legs off, ICP 000
epump vddp 0 vdd 0 1
vcp cpo 0 dc {vdd/2}
xcp 0 vddp 0 vddp vddp 0 0 0 0 ibp cpo tlo thi vddp 0 cpump
* second bias_gen into VDD/2
vdd2 vdd2 0 dc {vdd}
xbg2 ib2 vdd2 vdd2 0 bias_gen
vib2 ib2 0 dc {vdd/2}
.control
op
let ibias_ua = 1e6*i(vib)
let vibias = v(ibp)
let bias_power_uw = -1e6*v(vdd)*i(vdd)
let out_ratio = i(vib)/(-i(vib2))
if ibias_ua <= 0
  echo bias_gen bench: no reference current
  quit 1
end
print ibias_ua vibias bias_power_uw out_ratio
set ib_op = "$&ibias_ua"
* start-up ramp
tran 20n 30u
meas tran ib_start find i(vib) at=30u
let startup_ua = 1e6*ib_start
let start_err = abs(startup_ua/$ib_op - 1)
if start_err > 0.01
  echo bias_gen bench: no start-up (ibias at 30 us $&startup_ua uA)
  quit 1
end
print startup_ua
* supply ends
dc vdd 1.71 1.89 0.09
let ibv = 1e6*i(vib)
meas dc ib_lo find ibv at=1.71
meas dc ib_mid find ibv at=1.8
meas dc ib_hi find ibv at=1.89
let ibias_vdd_pct = 100*(ib_hi - ib_lo)/ib_mid
print ibias_vdd_pct
alter ven dc = 0
op
let ibias_off_na = 1e9*i(vib)
print ibias_off_na
.endc
.end
