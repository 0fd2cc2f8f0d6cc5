* vco_banded.va check, bands 0, 7, 15
vt   vtune 0 0.9
vb   band 0 0
nv   vtune band fi vcob
.model vcob katydid_vco_fv_banded
.control
pre_osdi ../build/model/vco_banded.osdi
set num_threads=1
foreach b 0 7 15
  alter vb dc = $b
  dc vt 0.4 1.4 0.5
  let f = v(fi)
  let fmid = f[1]
  let kv = (f[2] - f[0])
  echo band $b
  print fmid kv
  destroy all
end
.endc
.end
