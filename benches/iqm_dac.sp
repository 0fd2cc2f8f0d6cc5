* iqm_dac alone: V(TAP) in taps per code, then idd with EN = 0
* make iqm-dac, corner in .lib and .temp
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/iq_monitor/iqm_dac.spice
vdd vdd 0 1.8
ven en 0 1.8
venb enb 0 0
v5 t5 0 0
v4 t4 0 0
v3 t3 0 0
v2 t2 0 0
v1 t1 0 0
v0 t0 0 0
x1 t5 t4 t3 t2 t1 t0 en enb vt vdd 0 iqm_dac
.control
let c = 0
while c < 64
  alter v5 dc = 1.8*floor(c/32 % 2)
  alter v4 dc = 1.8*floor(c/16 % 2)
  alter v3 dc = 1.8*floor(c/8 % 2)
  alter v2 dc = 1.8*floor(c/4 % 2)
  alter v1 dc = 1.8*floor(c/2 % 2)
  alter v0 dc = 1.8*(c % 2)
  op
  let t = v(vt)/1.8*360 - 148
  let i = -i(vdd)*1e6
  echo "code $&c tap $&t idd_uA $&i"
  let c = c + 1
end
alter ven dc = 0
alter venb dc = 1.8
alter v5 dc = 1.8
op
let i = -i(vdd)*1e9
echo "EN 0, TAP 32: idd_nA $&i vt $&v(vt)"
alter v5 dc = 0
op
let i = -i(vdd)*1e9
echo "EN 0, TAP 0: idd_nA $&i vt $&v(vt)"
.endc
.end
