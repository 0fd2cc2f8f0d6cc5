* bias_gen bench: reference current into a 0.4 V load (the pump's IBIAS node sits at 0.39 V at tt), supply power,
* the current at the supply's ends, and the current with EN = 0.
.param vload=0.4
vdd vdd 0 dc {vdd}
ven en 0 dc {vdd}
vl load 0 dc {vload}
xbg load en vdd 0 bias_gen
.control
op
let ibias_ua = -1e6*i(vl)
let bias_power_uw = -1e6*v(vdd)*i(vdd)
print ibias_ua bias_power_uw
* supply ends 1.71 and 1.89 V, same load
dc vdd 1.71 1.89 0.09
let ibv = -1e6*i(vl)
meas dc ib_lo find ibv at=1.71
meas dc ib_mid find ibv at=1.8
meas dc ib_hi find ibv at=1.89
let ibias_vdd_pct = 100*(ib_hi - ib_lo)/ib_mid
print ibias_vdd_pct
alter ven dc = 0
op
let ibias_off_na = -1e9*i(vl)
print ibias_off_na
.endc
.end
