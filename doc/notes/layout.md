# Layout: the drawn divide-by-two (div2)

`layout/div2.tcl` draws div2 (`spice/div2.spice`, `xschem/div2/*.sch`) in Magic from the kit's device
generators, every wire a rectangle at explicit coordinates. `make layout` writes `build/layout/div2.gds` (not
committed); `make layout-plot` draws `doc/plots/div2_layout.png` (`layout/plot_layout.py`; the plot is of the layout
at 7a46466).

![div2 layout](../plots/div2_layout.png)

## Floor plan (49.7 x 75.2 um)

The latch (`div2_latch`) is drawn once and placed twice, the slave (Q) mirrored (`h`), so both latches and
their wiring are alike. From the top: the loads under the VDD rail; tracks A (met3): VSS, QP, QN, VSS, DN, DP,
VSS, so no I track runs beside a Q track and each net is as long as its pair's; the latch pairs and clock
switches (multiplied devices as fingers); tracks C with the clock crossing at the centre; the tails over the
VSS rail; the input MIMs; the bias below. The ring crosses at the centre, QP's jog on met4.

## Checks

`signoff run signoff/div2.toml` on the layout of 7a46466 (latch pairs W 4 x 3 L 0.3): SIGNOFF PASS; DRC no
violation (KLayout and Magic); LVS 32 devices and 9 ports match; 254.8 fF of wiring, 3740.7 um2;
div2_drawn_toggles_1vpp 2 at every corner at 4.78 and 4.98 GHz; the fault div2_clock_untwisted caught by LVS.
The other configurations simulate the extracted netlist through div2's `layout` key (`netlist = ""`).

The wiring capacitance by net below is of the first-cut layout (cb86c93), not yet re-extracted by net: wiring capacitance of the quadrature nets (`signoff extract signoff/div2.toml div2`), fF: IP 17.6, IN 18.0,
QP 17.2, QN 18.0, CKP 20.3, CKN 19.6; IN-IP 3.8 and QN-QP 3.6 of it between the lines of a pair. At tt the
extracted divider gives lo_iq_deg 90.131 against 89.999 on the schematic (lobuf bench).
