* bias_gen bench: bias_gen loaded by its real next stage, the cpump cell's IBIAS input (pump enabled, UP and
* DN off, ICP code 0, CPOUT held at the window centre VDD/2), through a 0 V source that reads the current and
* the 8 fF of the IBIAS wire (spice/pll_top.spice). The pump has its own supply, which follows VDD.
* Prints the current into the pump and the IBIAS node voltage, bias_gen's supply power, out_ratio (the current
* into the pump's node over that of a second bias_gen into a pin held at VDD/2: the output mirror's loss at
* the pump's low node), the current change over the supply's ends (1.71 and 1.89 V), the current 20 us after
* a 10 us ramp of VDD and EN from 0 (the start-up), and the current with EN = 0.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ven en 0 dc {vdd} pwl(0 0 10u {vdd})
xbg ibg en vdd 0 bias_gen
vib ibp ibg dc 0
cwib ibp 0 8f
* the pump: UP and DN low (UPB, DNB high), EN high, ICP 000, VT_HOLD low
epump vddp 0 vdd 0 1
vcp cpo 0 dc {vdd/2}
xcp 0 vddp 0 vddp vddp 0 0 0 0 ibp cpo tlo thi vddp 0 cpump
* the same bias_gen into a pin at VDD/2, on its own supply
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
* start-up: VDD and EN from 0 over 10 us, read at 30 us
tran 20n 30u
meas tran ib_start find i(vib) at=30u
let startup_ua = 1e6*ib_start
let start_err = abs(startup_ua/$ib_op - 1)
if start_err > 0.01
  echo bias_gen bench: no start-up (ibias at 30 us $&startup_ua uA)
  quit 1
end
print startup_ua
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
