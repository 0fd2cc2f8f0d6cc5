#!/usr/bin/env tclsh
# vco -- command bench of the LC VCO (coil + lc_vco + amp_reader, 40 fF per side of divider load).
# Runs from the project root; writes its decks in $SIGNOFF_DIR, each including $SIGNOFF_HEADER and
# $SIGNOFF_NETLIST; runs ngspice -b; prints figures as "name = number".
#
# What it does:
#  1. Calibrated code (cal_code): at band 7, VTUNE 0.9 V, DET_EN = 0, a bisection over AMP (six runs, swing
#     only, so a code that does not start reads as a small swing) finds the least code with Vpp >= 1.2 V.
#  2. AMP_START (40) and the calibrated code at band 7, VTUNE 0.9: f at each and the push between them;
#     one run at the calibrated code with DET_EN = 1 gives the detector's load shift.
#  3. Each band's calibrated code: one run at the band-7 code (VTUNE 0.9), the code scaled by
#     1.2 V / its Vpp (swing taken as proportional to the code). Then every band at its code, DET_EN = 0:
#     one deck a band, VTUNE 0.4 0.65 0.9 1.15 1.4 V in turn (an operating point at each, then a kick):
#     f over 20 cycles from 5.2 ns, Vpp over the last 2 ns (8..10 ns).
#  Figures: f_min_ghz (band 0 at 0.4 V), f_max_ghz (band 15 at 1.4 V), overlap (15, share of the narrower
#  band), vpp (32: each band at 0.4 and 1.4 V), kvco_band_max_mhz_per_v (16), kvco_max_mhz_per_v,
#  kvco_min_mhz_per_v, amp_start_code, cal_code, band_cal_code (16), f_amp_start_ghz, f_cal_ghz,
#  push_mhz, vpp_amp_start, vpp_cal, det_shift_mhz, idd_ma (VCO cell supply at cal_code, band 7).
set amp_start 40
set vts {0.4 0.65 0.9 1.15 1.4}
foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($v)]} { puts "vco: $v is not set"; exit 1 }
}
set dir $::env(SIGNOFF_DIR)
file mkdir $dir

proc bits {code n} {
    set l {}
    for {set i [expr {$n-1}]} {$i >= 0} {incr i -1} { lappend l [expr {($code >> $i) & 1}] }
    return $l
}
# One deck: band, AMP code, DET_EN, a list of VTUNE values; one transient each.
proc deck {name band amp det vlist {fmeas 1}} {
    global dir
    set b [bits $band 4]; set a [bits $amp 6]
    set f [open [file join $dir $name.sp] w]
    puts $f "* vco bench run $name: band $band, AMP $amp, DET_EN $det"
    puts $f ".include $::env(SIGNOFF_HEADER)"
    puts $f ".include $::env(SIGNOFF_NETLIST)"
    puts $f "vdd vdd 0 {vdd}"
    puts $f "vdda vdda 0 {vdd}"
    puts $f "vt vt 0 [lindex $vlist 0]"
    set i 3; foreach x $b { puts $f "vb$i b$i 0 {vdd*$x}"; incr i -1 }
    set i 5; foreach x $a { puts $f "va$i a$i 0 {vdd*$x}"; incr i -1 }
    puts $f "vden den 0 {vdd*$det}"
    puts $f "vclk clk 0 pulse(0 {vdd} 0.7n 30p 30p 0.97n 2n)"
    puts $f "xvco outp outn vt b3 b2 b1 b0 a5 a4 a3 a2 a1 a0 vdd 0 lc_vco"
    puts $f "xcoil outp outn 0 coil"
    puts $f "* divider input load estimate, 40 fF a side"
    puts $f "cdp outp 0 40f"
    puts $f "cdn outn 0 40f"
    puts $f "xamp outp outn a5 a4 a3 a2 a1 a0 0 vdda vdda den clk hi vdda 0 amp_reader"
    puts $f "ikick outn outp pulse(0 2m 50p 20p 20p 100p 1)"
    puts $f ".control"
    puts $f "option method=trap"
    foreach v $vlist {
        puts $f "alter vt dc = $v"
        puts $f "tran 4p 10n 0 4p"
        puts $f "let vd = v(outp)-v(outn)"
        puts $f "meas tran vx max vd from=8n to=10n"
        puts $f "meas tran vn min vd from=8n to=10n"
        puts $f "meas tran idd avg i(vdd) from=8n to=10n"
        if {$fmeas} {
            puts $f "meas tran ta when vd=0 rise=1 from=5.2n"
            puts $f "meas tran tb when vd=0 rise=21 from=5.2n"
            puts $f "let fg = 20/(tb-ta)/1e9"
        } else {
            puts $f "let fg = 0"
        }
        puts $f "let vpp = vx-vn"
        puts $f "let ima = -idd*1e3"
        puts $f "echo RESULT $v \$&fg \$&vpp \$&ima"
    }
    puts $f ".endc"
    puts $f ".end"
    close $f
}
# Run a deck; return a dict VTUNE -> {f vpp idd}; exit on any failure.
proc run {name nexp} {
    global dir
    set log [file join $dir $name.log]
    if {[catch {exec ngspice -b [file join $dir $name.sp] > $log 2>@1} err]} {
        puts "vco: ngspice failed on $name (see $log)"; exit 1
    }
    set fh [open $log]; set txt [read $fh]; close $fh
    foreach pat {{Error} {out of interval} {failed} {aborted} {Timestep too small}} {
        if {[string first $pat $txt] >= 0} { puts "vco: '$pat' in $name (see $log)"; exit 1 }
    }
    set res {}
    foreach line [split $txt \n] {
        if {[lindex $line 0] eq "RESULT"} {
            lassign [lrange $line 1 end] v fg vpp ima
            foreach x [list $fg $vpp $ima] {
                if {![string is double -strict $x] || $x != $x || abs($x) > 1e6} {
                    puts "vco: a non-finite figure in $name: $line"; exit 1
                }
            }
            dict set res $v [list $fg $vpp $ima]
        }
    }
    if {[dict size $res] != $nexp} { puts "vco: $name gave [dict size $res] results of $nexp"; exit 1 }
    return $res
}
proc at {res v i} { return [lindex [dict get $res $v] $i] }

# 1. calibrated code: least AMP with Vpp >= 1.2 at band 7, VTUNE 0.9, DET_EN = 0 (bisection, 6 runs)
set lo 0; set hi 63
while {$hi - $lo > 1} {
    set mid [expr {($lo + $hi) / 2}]
    deck cal$mid 7 $mid 0 {0.9} 0
    set r [run cal$mid 1]
    if {[at $r 0.9 1] >= 1.2} { set hi $mid } else { set lo $mid }
}
set cal $hi
# 2. push from AMP_START to the calibrated code; detector load
deck start 7 $amp_start 0 {0.9}; set rs [run start 1]
deck calc 7 $cal 0 {0.9};        set rc [run calc 1]
deck deton 7 $cal 1 {0.9};       set rd [run deton 1]
# 3. each band's own code: one run at the band-7 code and VTUNE 0.9, then the code scaled to 1.2 Vpp
#    (swing taken as proportional to the code); every band then swept at its own code
for {set b 0} {$b < 16} {incr b} {
    deck pre$b $b $cal 0 {0.9}
    set rp [run pre$b 1]
    set code($b) [expr {max(1, min(63, round($cal * 1.2 / [at $rp 0.9 1])))}]
    deck band$b $b $code($b) 0 $vts
    set band($b) [run band$b [llength $vts]]
}
# table (no '=' signs: not figures)
puts "# band  f(GHz) at VTUNE $vts  |  Vpp at 0.4 / 1.4 V | AMP code  (DET_EN 0)"
for {set b 0} {$b < 16} {incr b} {
    set row [format "# %2d " $b]
    foreach v $vts { append row [format " %.4f" [at $band($b) $v 0]] }
    append row [format "  |  %.3f %.3f | %d" [at $band($b) 0.4 1] [at $band($b) 1.4 1] $code($b)]
    puts $row
}
puts [format "f_min_ghz = %.4f" [at $band(0) 0.4 0]]
puts [format "f_max_ghz = %.4f" [at $band(15) 1.4 0]]
for {set b 0} {$b < 15} {incr b} {
    set lo0 [at $band($b) 0.4 0]; set hi0 [at $band($b) 1.4 0]
    set lo1 [at $band([expr {$b+1}]) 0.4 0]; set hi1 [at $band([expr {$b+1}]) 1.4 0]
    set w [expr {min($hi0 - $lo0, $hi1 - $lo1)}]
    puts [format "overlap = %.3f" [expr {(min($hi0,$hi1) - max($lo0,$lo1)) / $w}]]
}
for {set b 0} {$b < 16} {incr b} {
    puts [format "vpp = %.3f" [at $band($b) 0.4 1]]
    puts [format "vpp = %.3f" [at $band($b) 1.4 1]]
}
set kmax -1e9; set kmin 1e9
for {set b 0} {$b < 16} {incr b} {
    set bmax -1e9
    for {set i 0} {$i < [llength $vts] - 1} {incr i} {
        set v0 [lindex $vts $i]; set v1 [lindex $vts [expr {$i+1}]]
        set k [expr {([at $band($b) $v1 0] - [at $band($b) $v0 0]) * 1e3 / ($v1 - $v0)}]
        set bmax [expr {max($bmax, $k)}]; set kmax [expr {max($kmax, $k)}]; set kmin [expr {min($kmin, $k)}]
    }
    puts [format "kvco_band_max_mhz_per_v = %.1f" $bmax]
}
puts [format "kvco_max_mhz_per_v = %.1f" $kmax]
puts [format "kvco_min_mhz_per_v = %.1f" $kmin]
puts "amp_start_code = $amp_start"
puts "cal_code = $cal"
for {set b 0} {$b < 16} {incr b} { puts "band_cal_code = $code($b)" }
puts [format "f_amp_start_ghz = %.4f" [at $rs 0.9 0]]
puts [format "f_cal_ghz = %.4f" [at $rc 0.9 0]]
puts [format "push_mhz = %.2f" [expr {([at $rs 0.9 0] - [at $rc 0.9 0]) * 1e3}]]
puts [format "vpp_amp_start = %.3f" [at $rs 0.9 1]]
puts [format "vpp_cal = %.3f" [at $rc 0.9 1]]
puts [format "det_shift_mhz = %.2f" [expr {([at $rd 0.9 0] - [at $rc 0.9 0]) * 1e3}]]
puts [format "idd_ma = %.3f" [at $rc 0.9 2]]
