* tank coil, pi model
.subckt coil A B VSS
* 1.2 nH, Q 10 at 4.88 GHz
xpi A B VSS coil_pi
.ends coil
