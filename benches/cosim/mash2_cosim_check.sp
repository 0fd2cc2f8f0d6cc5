* mash2 co-simulation check: the RTL (tb/mash2_cosim.sv around rtl/mash2.sv) in Icarus through
* d_cosim, clocked by an analog 100 MHz source, frac 838861 (0.80 of 2^20, the highest channel).
* Run from the repository root after
*   make build/cosim/mash2_cosim_838861.vvp
* (make cosim-check does both and compares the printed sequence with the RTL bench's).
* Fails (quit 1) if a sample is not a clean logic level, y leaves -1..2, sum(y) misses
* N frac / 2^20 by more than the modulator's bound (1.1 counts over N cycles, see tb/mash2_tb.sv),
* or P does not settle within 100 ps of the clock edge (or a measure finds nothing).

.param vdd=1.8

* 100 MHz clock, first rising edge at 2 ns; rst_n released at 25 ns, halfway between edges
Vclk  clk  0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
Vrst  rstn 0 pwl(0 0 25n 0 25.05n {vdd})

* analog -> digital at mid-supply, 1 ps delay (the XSPICE default is 1 ns). Between in_low and in_high
* the bridge gives X; the wrapper takes only a clean 1 as 1. The bridge sees the crossing at the first
* time point past it: up to one time step (10 ps here) late.
aadc  [clk rstn] [clk_d rstn_d] mash_adc
.model mash_adc adc_bridge(in_low={0.5*vdd-0.01} in_high={0.5*vdd+0.01} rise_delay=1p fall_delay=1p)

* the modulator: inputs [clk rst_n], outputs P = 8 + y, most significant bit first
amash [clk_d rstn_d] [p3_d p2_d p1_d p0_d] mash2_838861
.model mash2_838861 d_cosim(simulation="ivlng" sim_args=["build/cosim/mash2_cosim_838861.vvp"] delay=10p)

* digital -> analog: 0 / vdd with 50 ps edges
adac  [p3_d p2_d p1_d p0_d] [p3 p2 p1 p0] mash_dac
.model mash_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)
Rl3 p3 0 100k
Rl2 p2 0 100k
Rl1 p1 0 100k
Rl0 p0 0 100k

.control
set num_threads=1
* 304 clock cycles; samples 5 ns after each rising edge
tran 10p 3.05u 0 10p
linearize v(clk) v(p3) v(p2) v(p1) v(p0)
* 1.8 here is the vdd of the .param line above
let pv = (8*v(p3) + 4*v(p2) + 2*v(p1) + v(p0)) / 1.8
let frac  = 838861
let ncyc  = 300
let kfirst = 4
let bad   = 0
let sumy  = 0
let ymin  = 9
let ymax  = -9
let n = 0
while n < ncyc
  let idx = 700 + 1000*(kfirst + n)
  let pk = pv[idx]
  let yk = pk - 8
  let dev = abs(pk - floor(pk + 0.5))
  if dev > 0.05
    let bad = bad + 1
  end
  let yr = floor(yk + 0.5)
  if yr < ymin
    let ymin = yr
  end
  if yr > ymax
    let ymax = yr
  end
  let sumy = sumy + yr
  echo "seq $&n $&yr"
  let n = n + 1
end
* output delay: y goes 0 -> 2 (P 8 -> 10, p1 rises) at the sixth rising edge (52 ns)
* a failed meas keeps the old value: these make the delay negative, which fails the check
let tclk = 1
let tp1 = -1
meas tran tclk when v(clk)=0.9 rise=6
meas tran tp1 when v(p1)=0.9 rise=1
let p_delay_ps = (tp1 - tclk) * 1e12
if p_delay_ps < 0
  let bad = bad + 1
end
if p_delay_ps > 100
  let bad = bad + 1
end
let sumerr = sumy - ncyc*frac/1048576
if ymin < -1
  let bad = bad + 1
end
if ymax > 2
  let bad = bad + 1
end
if abs(sumerr) > 1.1
  let bad = bad + 1
end
print ncyc sumy sumerr ymin ymax p_delay_ps bad
if bad > 0
  echo "mash2 cosim check failed"
  quit 1
end
echo "mash2 cosim check passed"
quit 0
.endc
.end
