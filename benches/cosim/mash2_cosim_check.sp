* mash2 co-simulation check, frac 838861
* usage: make cosim-check

.param vdd=1.8

* 100 MHz clock, reset at 25 ns
Vclk  clk  0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
Vrst  rstn 0 pwl(0 0 25n 0 25.05n {vdd})

* adc bridge, 1 ps
aadc  [clk rstn] [clk_d rstn_d] mash_adc
.model mash_adc adc_bridge(in_low={0.5*vdd-0.01} in_high={0.5*vdd+0.01} rise_delay=1p fall_delay=1p)

* modulator
amash [clk_d rstn_d] [p3_d p2_d p1_d p0_d] mash2_838861
.model mash2_838861 d_cosim(simulation="ivlng" sim_args=["build/cosim/mash2_cosim_838861.vvp"] delay=10p)

* dac bridge
adac  [p3_d p2_d p1_d p0_d] [p3 p2 p1 p0] mash_dac
.model mash_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)
Rl3 p3 0 100k
Rl2 p2 0 100k
Rl1 p1 0 100k
Rl0 p0 0 100k

.control
set num_threads=1
* 304 cycles
tran 10p 3.05u 0 10p
linearize v(clk) v(p3) v(p2) v(p1) v(p0)
* vdd 1.8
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
* output delay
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
