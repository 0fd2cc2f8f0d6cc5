* coil bench: series branch of the pi model from an AC run.
* A driven with 1 V AC; B held at AC ground by an ammeter source, so the current in vb is the
* series-branch current alone (the 40 fF at B sees no voltage). Z = v(a)/i = R + jwL.
* Prints q_488 = Im(Z)/Re(Z) at 4.88 GHz and l_nh = Im(Z)/w in nH. {vdd} only biases the VSS-referred bench.
.param vsup={vdd}
xcoil a b 0 coil
va a 0 dc 0 ac 1
vb b 0 dc 0
rdummy a 0 1e12
.control
ac lin 3 4.87e9 4.89e9
let z = v(a)/i(vb)
let q = imag(z)/real(z)
let lnh = imag(z)/(2*pi*frequency)*1e9
meas ac q_488 find q at=4.88e9
meas ac l_nh find lnh at=4.88e9
let chk = q_488 + l_nh
if (q_488 < 0) or (l_nh < 0)
  echo coil bench: negative Q or L
  quit 1
end
.endc
.end
