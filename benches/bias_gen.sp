* bias_gen bench: bias_gen loaded by its real next stage, the cpump cell's IBIAS input (pump enabled, UP and
* DN off, ICP code 0, CPOUT held at the window centre VDD/2), through a 0 V source that reads the current and
* the 8 fF of the IBIAS wire (spice/pll_top.spice). The pump has its own supply, which follows VDD.
* Prints the reference current and the IBIAS node voltage, bias_gen's supply power, the output over the
* reference branch's current (mirror_ratio: bias_gen draws only its reference branch from VDD), the current change over
* the supply's ends (1.71 and 1.89 V), and the current with EN = 0.
vdd vdd 0 dc {vdd}
ven en 0 dc {vdd}
xbg ibg en vdd 0 bias_gen
vib ibp ibg dc 0
cwib ibp 0 8f
* the pump: UP and DN low (UPB, DNB high), EN high, ICP 000, VT_HOLD low
epump vddp 0 vdd 0 1
vcp cpo 0 dc {vdd/2}
xcp 0 vddp 0 vddp vddp 0 0 0 0 ibp cpo tlo thi vddp 0 cpump
.control
op
let ibias_ua = 1e6*i(vib)
let vibias = v(ibp)
let bias_power_uw = -1e6*v(vdd)*i(vdd)
let mirror_ratio = i(vib)/(-i(vdd))
if ibias_ua <= 0
  echo bias_gen bench: no reference current
  quit 1
end
print ibias_ua vibias bias_power_uw mirror_ratio
* supply ends 1.71 and 1.89 V, pump supply following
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
