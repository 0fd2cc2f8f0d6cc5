* pfd bench, FDIV offsets -2..+2 ns at 100 MHz
* prints the UP - DN width differences, reset pulse, REF_DLY and FDIV_DLY delays, supply current
.param t0=33n
vdd vdd 0 dc {vdd}
vdd0 vdd0 0 dc {vdd}
vref ref 0 pulse(0 {vdd} 3n 50p 50p 4.95n 10n)
vfm2 fm2 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vfm02 fm02 0 pulse(0 {vdd} 3.2n 50p 50p 4.95n 10n)
vf0 f0 0 pulse(0 {vdd} 3n 50p 50p 4.95n 10n)
vfp02 fp02 0 pulse(0 {vdd} 2.8n 50p 50p 4.95n 10n)
vfp2 fp2 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
* copy name gives the offset
xm2 ref fp2x upm2 ubm2 dnm2 dbm2 rdm2 fdm2 vdd 0 pfd
xm02 ref fp02x upm02 ubm02 dnm02 dbm02 rdm02 fdm02 vdd 0 pfd
x0 ref f0 up0 ub0 dn0 db0 rd0 fd0 vdd0 0 pfd
xp02 ref fm02x upp02 ubp02 dnp02 dbp02 rdp02 fdp02 vdd 0 pfd
xp2 ref fm2x upp2 ubp2 dnp2 dbp2 rdp2 fdp2 vdd 0 pfd
rfm2 fp2 fp2x 1
rfm02 fp02 fp02x 1
rfp02 fm02 fm02x 1
rfp2 fm2 fm2x 1
cl1 upm2 0 20f
cl2 dnm2 0 20f
cl3 upm02 0 20f
cl4 dnm02 0 20f
cl5 up0 0 20f
cl6 dn0 0 20f
cl7 upp02 0 20f
cl8 dnp02 0 20f
cl9 upp2 0 20f
cl10 dnp2 0 20f
cl11 ub0 0 20f
cl12 db0 0 20f
.control
tran 2p 45n
let vh = {vdd}/2
meas tran um2r when v(upm2)=vh rise=1 from=30n
meas tran um2f when v(upm2)=vh fall=1 from=30n
meas tran dm2r when v(dnm2)=vh rise=1 from=30n
meas tran dm2f when v(dnm2)=vh fall=1 from=30n
meas tran um02r when v(upm02)=vh rise=1 from=30n
meas tran um02f when v(upm02)=vh fall=1 from=30n
meas tran dm02r when v(dnm02)=vh rise=1 from=30n
meas tran dm02f when v(dnm02)=vh fall=1 from=30n
meas tran u0r when v(up0)=vh rise=1 from=30n
meas tran u0f when v(up0)=vh fall=1 from=30n
meas tran d0r when v(dn0)=vh rise=1 from=30n
meas tran d0f when v(dn0)=vh fall=1 from=30n
meas tran up02r when v(upp02)=vh rise=1 from=30n
meas tran up02f when v(upp02)=vh fall=1 from=30n
meas tran dp02r when v(dnp02)=vh rise=1 from=30n
meas tran dp02f when v(dnp02)=vh fall=1 from=30n
meas tran up2r when v(upp2)=vh rise=1 from=30n
meas tran up2f when v(upp2)=vh fall=1 from=30n
meas tran dp2r when v(dnp2)=vh rise=1 from=30n
meas tran dp2f when v(dnp2)=vh fall=1 from=30n
meas tran trf when v(ref)=vh rise=1 from=30n
meas tran trd when v(rd0)=vh rise=1 from=30n
meas tran tff when v(f0)=vh rise=1 from=30n
meas tran tfd when v(fd0)=vh rise=1 from=30n
meas tran tub when v(ub0)=vh fall=1 from=30n
meas tran idd0 avg i(vdd0) from=23n to=43n
let updn_diff_ns_m2 = 1e9*((um2f - um2r) - (dm2f - dm2r))
let updn_diff_ns_m02 = 1e9*((um02f - um02r) - (dm02f - dm02r))
let updn_diff_ns_0 = 1e9*((u0f - u0r) - (d0f - d0r))
let updn_diff_ns_p02 = 1e9*((up02f - up02r) - (dp02f - dp02r))
let updn_diff_ns_p2 = 1e9*((up2f - up2r) - (dp2f - dp2r))
let min_pulse_ns = 1e9*(u0f - u0r)
let dn_pulse_ns = 1e9*(d0f - d0r)
let up_delay_ns = 1e9*(u0r - trf)
let upb_skew_ps = 1e12*(tub - u0r)
let ref_dly_ns = 1e9*(trd - trf)
let fdiv_dly_ns = 1e9*(tfd - tff)
let pfd_idd_ua = -1e6*idd0
let pfd_power_uw = pfd_idd_ua*mean(v(vdd0))
echo "updn_diff_ns_m2 = $&updn_diff_ns_m2"
echo "updn_diff_ns_m02 = $&updn_diff_ns_m02"
echo "updn_diff_ns_0 = $&updn_diff_ns_0"
echo "updn_diff_ns_p02 = $&updn_diff_ns_p02"
echo "updn_diff_ns_p2 = $&updn_diff_ns_p2"
echo "min_pulse_ns = $&min_pulse_ns"
echo "dn_pulse_ns = $&dn_pulse_ns"
echo "up_delay_ns = $&up_delay_ns"
echo "upb_skew_ps = $&upb_skew_ps"
echo "ref_dly_ns = $&ref_dly_ns"
echo "fdiv_dly_ns = $&fdiv_dly_ns"
echo "pfd_power_uw = $&pfd_power_uw"
.endc
.end
