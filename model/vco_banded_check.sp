* katydid-lo: check of model/vco_banded.va -- f_I at VTUNE 0.4, 0.9, 1.4 V on bands 0, 7, 15
* (placeholder coefficients: 5.18 GHz - 40 MHz a code at 0.9 V, 50 MHz/V). Run from the repository root.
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
