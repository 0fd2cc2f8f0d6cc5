* div2 bench: 1.0 Vpp differential sine at {fin} from a 0.9 V common mode (the VCO's),
* outputs loaded with 10 fF each (lo_buf converter input and wiring). Prints the division
* ratio measured over 32 output periods after 4 ns of start-up, and the supply current.
.param tin = {1/fin}
vdd vdd 0 {vdd}
vinp inp 0 sin(0.9 0.25 {fin})
vinn inn 0 sin(0.9 -0.25 {fin})
ven en 0 {vdd}
xdut inp inn ip in qp qn en vdd 0 div2
cip ip 0 10f
cin in 0 10f
cqp qp 0 10f
cqn qn 0 10f
.ic v(ip)=1.8 v(in)=1.4 v(qp)=1.8 v(qn)=1.4
.options method=trap
.tran {tin/50} {4n + 36*2*tin}
.control
run
let vi = v(inp) - v(inn)
let vo = v(ip) - v(in)
meas tran ti0 when vi=0 rise=20
meas tran ti1 when vi=0 rise=84
meas tran to0 when vo=0 rise=10
meas tran to1 when vo=0 rise=42
meas tran idd avg i(vdd) from=to0 to=to1
let tper_in = (ti1 - ti0) / 64
let tper_out = (to1 - to0) / 32
let r = tper_out / tper_in
let i_ma = -idd * 1000
if r > 0 and r < 100
  echo ratio = $&r
else
  echo div2 bench: ratio not finite
  quit 1
end
echo i_div2_ma = $&i_ma
.endc
.end
