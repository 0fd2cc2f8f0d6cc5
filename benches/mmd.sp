* mmd bench, CK 2.48 GHz from lo_buf's CK_MMD
* prints modulus_p7..p10, wrong_cycles, latency_ck, latency_ns, p_mmd_mw, ck_cin_ff
.param tck = {1/2.48e9}
vdd vdd 0 {vdd}
vddk vddk 0 {vdd}
vddp vddp 0 {vdd}
vsin sin 0 sin(1.55 0.23 {1/tck} 0 0 180)
vcm cm 0 1.55
rin sin bin 800
rip cm bip 800
rqp cm bqp 800
rqn cm bqn 800
xbuf bip bin bqp bqn lo_ip lo_in lo_qp lo_qn ckw vddk vddk 0 lo_buf
clip lo_ip 0 171f
cwck ckw 0 8f
vick ckw ck 0
vrst rstn 0 pwl(0 0 {12.75*tck} 0 {12.75*tck+50p} {vdd})
vp3 p3u 0 pwl(0 0 49184p 0 49234p 1 180232p 1 180282p 0 189506p 0 189556p 1 229829p 1 229879p 0 239103p 0 239153p 1 269748p 1 269798p 0 279023p 0 279073p 1 299184p 1 299234p 0 308458p 0 308508p 1)
vp2 p2u 0 pwl(0 1 49184p 1 49234p 0 180232p 0 180282p 1 189506p 1 189556p 0 229829p 0 229879p 1 239103p 1 239153p 0 269748p 0 269798p 1 279023p 1 279073p 0 299184p 0 299234p 1 308458p 1 308508p 0)
vp1 p1u 0 pwl(0 1 49184p 1 49234p 0 128216p 0 128266p 1 170152p 1 170202p 0 180232p 0 180282p 1 199990p 1 200040p 0 219345p 0 219395p 1 239103p 1 239153p 0 249184p 0 249234p 1 259668p 1 259718p 0 269748p 0 269798p 1 279023p 1 279073p 0 288700p 0 288750p 1 308458p 1 308508p 0)
vp0 p0u 0 pwl(0 1 49184p 1 49234p 0 87894p 0 87944p 1 128216p 1 128266p 0 170152p 0 170202p 1 189506p 1 189556p 0 229829p 0 229879p 1 249184p 1 249234p 0 259668p 0 259718p 1 279023p 1 279073p 0 299184p 0 299234p 1 318539p 1 318589p 0)
ep3 p3 0 p3u 0 {vdd}
ep2 p2 0 p2u 0 {vdd}
ep1 p1 0 p1u 0 {vdd}
ep0 p0 0 p0u 0 {vdd}
xdut ck p3 p2 p1 p0 rstn fdiv vdd 0 mmd
cwfd fdiv 0 16f
xpfd 0 fdiv up upb dn dnb ref_dly fdiv_dly vddp 0 pfd
.options method=trap
.tran {tck/50} {840*tck}
.control
run
compose pexp values 7 7 7 7 7 8 8 8 8 9 9 9 9 10 10 10 10 9 7 10 8 8 10 7 9 10 9 7 8 10 7 9
let tck = 1/2.48e9
let vh = 0.5*v(vdd)[0]
meas tran trel when v(rstn)=vh rise=1
meas tran tr1 when v(fdiv)=vh rise=1
let lat_ns = (tr1 - trel)*1e9
let lat_ck = (tr1 - trel)/tck
let tprev = tr1
let n = 1
let wrong = 0
let s7 = 0
let s8 = 0
let s9 = 0
let s10 = 0
while n < 33
  let k = n + 1
  meas tran trk when v(fdiv)=vh rise=$&k
  if trk <= tprev
    echo mmd bench: FDIV rise $&k not found
    quit 1
  end
  let per = (trk - tprev)/tck
  if floor(per + 0.5) ne 16 + pexp[n-1]
    let wrong = wrong + 1
  end
  if n >= 3 and n <= 5
    let s7 = s7 + per/3
  end
  if n >= 7 and n <= 9
    let s8 = s8 + per/3
  end
  if n >= 11 and n <= 13
    let s9 = s9 + per/3
  end
  if n >= 15 and n <= 17
    let s10 = s10 + per/3
  end
  let tprev = trk
  let n = n + 1
end
meas tran idd avg i(vdd) from=tr1 to=trk
let p_mw = -idd*v(vdd)[0]*1000
let iabs = abs(i(vick))
let tq0 = 812*tck
let tq1 = 836*tck
meas tran qa integ iabs from=$&tq0 to=$&tq1
let cin_ff = qa/2/24/v(vdd)[0]*1e15
if cin_ff <= 0
  echo mmd bench: no charge drawn by the CK pin
  quit 1
end
echo modulus_p7 = $&s7
echo modulus_p8 = $&s8
echo modulus_p9 = $&s9
echo modulus_p10 = $&s10
echo wrong_cycles = $&wrong
echo latency_ck = $&lat_ck
echo latency_ns = $&lat_ns
echo p_mmd_mw = $&p_mw
echo ck_cin_ff = $&cin_ff
.endc
.end
