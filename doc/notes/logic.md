# Logic: the second-order MASH, its bench and its co-simulation

## What is built

| file | what |
|---|---|
| `rtl/mash2.sv` | MASH 1-1, two 20-bit accumulators, 1-LSB dither, registered output |
| `tb/mash2_tb.sv` | Icarus bench (also prints a sequence for the co-simulation check) |
| `tb/mash2_cosim.sv` | d_cosim wrapper: `CK_RN[1:0]` = {clk, rst_n} in, `P[3:0]` = 8 + y out, parameter `FRAC` |
| `benches/cosim/mash2_cosim_check.sp` | ngspice check deck: analog 100 MHz clock -> adc_bridge -> d_cosim (ivlng) -> dac_bridge |
| `mk/logic.mk` | `rtl-tests`, `build/cosim/mash2_cosim_<FRAC>.vvp`, `cosim-check` |

`module mash2 (input logic clk, input logic rst_n, input logic [19:0] frac, output logic signed [2:0] y);`

- Stage 1 adds `frac + d` to acc1; stage 2 adds the registered acc1 to acc2 (one pipeline stage between
  the two adders, so the longest path is one 21-bit add). `y = c1(n-1) + c2(n) - c2(n-1)`, registered:
  `y = z^-1 (frac + d)/2^20 - (1 - z^-1)^2 E2`, y in {-1, 0, 1, 2}, changing only after a rising clk edge.
- Dither d: bit 0 of a 23-bit Fibonacci LFSR, x^23 + x^18 + 1 (maximal, period 2^23 - 1), seed 23'h5A3C96.
  Its mean, 2^22 / (2^23 - 1), adds 4.8e-7 of a modulus step to the mean of y.
- rst_n asynchronous, active low: clears acc1, acc2, the carries and y (y = 0, modulus 24), reloads the seed.
  Release it synchronously to clk.
- Latency: y after the first rising edge past reset is still 0; the second edge's y is the first that carries frac.
- Synthesis (`yosys -p "read_slang rtl/mash2.sv; synth -top mash2; stat"`): slang 0 errors, 0 warnings;
  291 generic cells, of which 68 flip-flops (23 LFSR, 40 accumulator, 2 carry, 3 y); check pass, 0 problems.

## Measured

`make rtl-tests` (from an empty build/; about 17 s): 2^17 cycles a case from reset, at 100 MHz.

| frac | mean(y) - frac/2^20 | y range | peak abs(sum(y) - n frac/2^20) |
|---|---|---|---|
| 31457 (0.03) | -9.5e-7 | -1..2 | 1.054 |
| 838861 (0.80) | -4.8e-6 | -1..2 | 0.999 |
| 0 | 0 | -1..1 | 1.000 |
| 1 | -9.5e-7 | -1..1 | 0.999 |
| 262144 (1/4) | 0 | -1..2 | 1.000 |
| 524288 (1/2) | 0 | -1..2 | 1.000 |
| 434343 | 9.5e-7 | -1..2 | 1.060 |
| 1048575 | 9.5e-7 | 0..2 | 1.000 |

All cases match, cycle by cycle, an integer model of the equations with its own copy of the LFSR; y never
moves between a falling edge and the next rising edge; rst_n low in mid-cycle clears y within 1 ns; the
0.03 case run again after reset repeats its sequence. Result: `failures = 0`
(`signoff sim signoff/katydid.toml rtl`: row logic_tests met, 0 of at most 0).
The peak accumulated error, about 1.06 counts of the divider's input clock (one LO period, 0.41 ns at
2.44 GHz), is the divider edge wander the PFD sees from the MASH alone.

The bench finds planted faults (run once on patched copies of the RTL, not kept): the dither forced to 0, 65532 mismatches;
the sign of c2(n-1) flipped, mean error 1.0 and y up to 3; the LFSR tap moved from 18 to 17, 54945 mismatches.

`make cosim-check` (ngspice-45 with Icarus 13 through d_cosim `ivlng`, 10 ps steps, about 11 s):
300 cycles at frac 838861 after reset, sum(y) 240 (error -5.7e-5 counts), y 0..2 in this stretch,
P crossing mid-supply 46 ps after the clock does (step quantisation about 10 ps, bridge 1 ps,
d_cosim delay 10 ps, half the 50 ps dac_bridge edge); the sequence equals the RTL bench's
(`vvp build/rtl/mash2_tb.vvp +seq=300 +frac=838861`) line for line.

## Using the MASH in a deck

Build the image for the channel's frac word first: `make build/cosim/mash2_cosim_838861.vvp`
(any decimal 0..1048575). In the deck, with the path absolute:

    .model mash_adc adc_bridge(in_low={0.5*vdd-0.01} in_high={0.5*vdd+0.01} rise_delay=1p fall_delay=1p)
    .model mash_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)
    .model mash2_838861 d_cosim(simulation="ivlng" sim_args=["/work/main/build/cosim/mash2_cosim_838861.vvp"] delay=10p)
    amash_in  [fdiv mash_rstn] [fdiv_d mash_rstn_d] mash_adc
    amash     [fdiv_d mash_rstn_d] [p3_d p2_d p1_d p0_d] mash2_838861
    amash_out [p3_d p2_d p1_d p0_d] [p3 p2 p1 p0] mash_dac

`fdiv` clocks it (rising edge), `mash_rstn` is its reset (low or mid-supply resets), and `p3 p2 p1 p0`
go to the mmd's `P3 P2 P1 P0`. In reset P = 8 (modulus 24). At the operating point the dac_bridge
outputs are 0 V until the first event at t = 10 ps sets P = 8. The adc_bridge sees a crossing at the
first time point past it, so the clock edge is late by up to one time step.

## Design failures

Moved to `doc/design-notes.md`, section 'Logic: the MASH'.

## Not done yet
- Periodic patterns at rational frac: at 0.80 the first 300 outputs repeat 0 2 0 2 0; the 1-LSB dither
  breaks the period only slowly. Spurs of this kind belong in the loop's phase-noise check.
- No gate-level (synthesised netlist) simulation; the logic's flow and timing at 8.5 ns are the flow's.
