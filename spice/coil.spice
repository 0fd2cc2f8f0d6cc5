* coil -- the tank inductor as a pi model; it stays outside the drawn VCO cell.
* Ports: A B VSS.
* coil_pi: L 1.2 nH differential between A and B; series R = wL/10 = 3.68 ohm at 4.88 GHz (Q 10);
*          40 fF from each end to VSS (winding-to-substrate and underpass capacitance).
.subckt coil A B VSS
xpi A B VSS coil_pi
.ends coil
