* coil bench, Z = v(a)/i of the series branch
* prints q_488 and l_nh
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
