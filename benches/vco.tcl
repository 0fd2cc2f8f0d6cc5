#!/usr/bin/env tclsh
# vco -- command bench of the LC VCO on transistors: coil + lc_vco + amp_reader, loaded by its real next
# stage (the div2 cell, EN high) and by the wiring capacitors of spice/pll_top.spice on OUTP/OUTN.
# Runs from the project root; writes its decks in $SIGNOFF_DIR, each including $SIGNOFF_HEADER and
# $SIGNOFF_NETLIST; runs ngspice -b, at most two at once (one folder each, one thread each).
#
# Short runs, each from its own operating point (codes, TGT, DET_EN and VTUNE as DC sources, then a 2 mA
# kick), at the corner's own VDD and window (TUNE_LO = 2/9 VDD, TUNE_HI = 7/9 VDD). Per band:
#   t7     AMP 63, TGT 7, DET_EN 1, window centre: the comparator, clocked at 5.7, 7.7 and 9.7 ns, must read
#          0 at 7.7 and 9.7 ns (TGT 7 above any reachable swing); REF - ENVS over 6.7..9.7 ns is the margin.
#   start  AMP_START, TGT 3, DET_EN 1, window centre, no comparator clock: f and Vpp over the f window.
#   search the logic's amplitude search on the transistor detector and comparator, one run a trial, the
#          decisions taken here between runs in the logic's order: code = 0; for bit 32 .. 1 try
#          code | bit, keep the bit when AMP_HI = 0; then code + 1 checked once more (63 with AMP_ERR if
#          all six read 0; a check that reads 0 sets AMP_ERR too). A trial (TGT 3, DET_EN 1, window
#          centre) clocks the comparator at 5.7, 7.7 and 9.7 ns; its decision is the first reading of 1
#          taken with ENVS at least 2 mV above REF over the 0.5 ns before that clock (from the operating
#          point the swing only builds up, so such a reading stays 1), otherwise the reading at 9.7 ns
#          (the detector is within 1 mV of its settled value 10 ns after the start: doc/notes/vco.md).
#   check  the calibrated code, TGT 3, DET_EN 1, window centre: the search's last check (clocks as a
#          trial, read at 9.7 ns) and f with the detector on over the f window.
#   c lo q1 q3 hi   the calibrated code, DET_EN 0, VTUNE at the window centre, TUNE_LO, 13/36, 23/36 VDD,
#          TUNE_HI: f and Vpp over the f window.
# f window: f over 20 cycles from 11 ns, Vpp over 11..16 ns. From the operating point f drifts down as
# the varactor gate ladder takes up the swing's rectified share (about 6 ns): at 11 ns f is within
# 0.2..0.7 MHz of its value after 25 ns (doc/notes/vco.md, "Short runs").
# Integration: trap, at most 3.9973 ps a step (about 50 a cycle; a step that divides the 10 ps grid of the
# sources' corners, 4 ps, ended runs with "timestep too small" at a corner).
# One more run (band 7, AMP_START, 110 ns) compares f at 10 ns with f after 100 ns (varactor bias settling).
# Figures ("name = number"): f_min_ghz, f_max_ghz, overlap (15), vpp (32), kvco_band_max_mhz_per_v (16),
# kvco_max_mhz_per_v, kvco_min_mhz_per_v, f_centre_ghz (16), band_step_mhz (15), band_cal_code (16),
# amp_start_code, f_amp_start_ghz (16), vpp_amp_start (16), vpp_amp_start_min, push_mhz (16),
# det_shift_mhz (16), amp_err_bands, tgt7_hi_bands, tgt7_margin_mv, idd_ma (lc_vco supply, band 7 at its
# code, window centre), settle_10_100_pct.
# Lines without '=' are tables. Any failed run or measure, or a figure that is not finite, exits 1 with a
# one-line reason and prints no figure.
set amp_start 44
set nbands 16
# ngspice runs at once: 2, or 1 when VCO_BENCH_JOBS=1 (three corners side by side on a shared machine)
set jobs 2
if {[info exists ::env(VCO_BENCH_JOBS)] && $::env(VCO_BENCH_JOBS) eq "1"} { set jobs 1 }
foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($v)]} { puts "vco: $v is not set"; exit 1 }
}
set dir [file normalize $::env(SIGNOFF_DIR)]
file mkdir $dir
# On a failure, the ngspice runs this bench started are ended by their parent's id, then exit 1.
set ::shells {}
proc fail {msg} {
    foreach pid $::shells { catch {exec pkill -P $pid} }
    puts "vco: $msg"; exit 1
}

# The corner's supply, from the header (.param vdd=...).
set vdd ""
set fh [open $::env(SIGNOFF_HEADER)]
foreach line [split [read $fh] \n] {
    if {[regexp -nocase {^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)} $line -> v]} { set vdd $v }
}
close $fh
if {![string is double -strict $vdd] || $vdd < 1.5 || $vdd > 2.0} { fail "no .param vdd in $::env(SIGNOFF_HEADER)" }
set vlo [expr {$vdd * 2.0 / 9}];  set vhi [expr {$vdd * 7.0 / 9}]
set vc  [expr {$vdd / 2.0}]
set vq1 [expr {$vdd * 13.0 / 36}]; set vq3 [expr {$vdd * 23.0 / 36}]
set points [list c $vc lo $vlo q1 $vq1 q3 $vq3 hi $vhi]

# The next stage: div2 from the bench's netlist, or its schematic netlist when the bench's cells lack it.
proc netlist_has {file cell {depth 0}} {
    if {$depth > 3 || ![file readable $file]} { return 0 }
    set fh [open $file]; set txt [read $fh]; close $fh
    if {[regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $txt]} { return 1 }
    foreach {- inc} [regexp -all -inline -nocase {\.include\s+"?([^"\s]+)"?} $txt] {
        if {[netlist_has $inc $cell [expr {$depth + 1}]]} { return 1 }
    }
    return 0
}
set div2_inc ""
if {![netlist_has $::env(SIGNOFF_NETLIST) div2]} {
    set f [file normalize build/cells/div2.sp]
    if {![netlist_has $f div2]} { fail "no div2 cell in the bench's netlist nor in build/cells/div2.sp (make netlists)" }
    set div2_inc ".include $f"
    puts "vco: div2 is not among the bench's cells; its schematic netlist build/cells/div2.sp loads the VCO"
}
# The wiring capacitors on OUTP/OUTN, as spice/pll_top.spice has them.
set wires {}
set fh [open spice/pll_top.spice]
foreach line [split [read $fh] \n] {
    if {[regexp -nocase {^\s*(cw\w+)\s+(OUTP|OUTN)\s+VSS\s+(\S+)} $line -> n node val]} {
        lappend wires "$n [string tolower $node] 0 $val"
    }
}
close $fh
if {[llength $wires] == 0} { fail "no wiring capacitors on OUTP/OUTN in spice/pll_top.spice" }

# Timing (ns)
set clocks {5.7 7.7 9.7}
set t_read 0.9
set t_f    11.0
set wlen   5.0
set guard  0.002

proc bits {code n} {
    set l {}
    for {set i [expr {$n-1}]} {$i >= 0} {incr i -1} { lappend l [expr {($code >> $i) & 1}] }
    return $l
}
proc head {f title band amp tgt det vt clocked} {
    global div2_inc wires clocks
    puts $f "* vco bench run: $title"
    puts $f ".include $::env(SIGNOFF_HEADER)"
    puts $f ".include $::env(SIGNOFF_NETLIST)"
    if {$div2_inc ne ""} { puts $f $div2_inc }
    puts $f "vdd vdd 0 {vdd}"
    puts $f "vdet vdet 0 {vdd}"
    puts $f "vdiv vdiv 0 {vdd}"
    puts $f "xcoil outp outn 0 coil"
    puts $f "xvco outp outn vt b3 b2 b1 b0 a5 a4 a3 a2 a1 a0 vdd 0 lc_vco"
    puts $f "* next stage: div2, EN high, on its own supply"
    puts $f "xdiv2 outp outn ip in qp qn vdiv vdiv 0 div2"
    puts $f "* wiring on OUTP/OUTN, from spice/pll_top.spice"
    foreach w $wires { puts $f $w }
    puts $f "ikick outn outp pulse(0 2m 50p 20p 20p 100p 1)"
    set i 3; foreach x [bits $band 4] { puts $f "vb$i b$i 0 {vdd*$x}"; incr i -1 }
    set i 5; foreach x [bits $amp 6]  { puts $f "va$i a$i 0 {vdd*$x}"; incr i -1 }
    set i 2; foreach x [bits $tgt 3]  { puts $f "vtg$i tg$i 0 {vdd*$x}"; incr i -1 }
    puts $f "vden den 0 {vdd*$det}"
    puts $f "vt vt 0 $vt"
    if {$clocked} {
        set s "pwl(0 0"
        foreach t $clocks { append s " ${t}n 0 [expr {$t + 0.03}]n {vdd} [expr {$t + 0.97}]n {vdd} [expr {$t + 1.0}]n 0" }
        puts $f "vclk clk 0 $s)"
    } else {
        puts $f "vclk clk 0 0"
    }
    puts $f "xamp outp outn a5 a4 a3 a2 a1 a0 tg2 tg1 tg0 den clk hi vdet 0 amp_reader"
    puts $f ".control"
    puts $f "option method=trap"
}
# The f window's measures (f over 20 cycles, Vpp, supply current) as RESULT lines.
proc meas_window {f t0} {
    global wlen
    set t1 [expr {$t0 + $wlen}]
    puts $f "let vd = v(outp)-v(outn)"
    puts $f "meas tran ta when vd=0 rise=1 from=${t0}n to=${t1}n"
    puts $f "meas tran tb when vd=0 rise=21 from=${t0}n to=${t1}n"
    puts $f "meas tran vx max vd from=${t0}n to=${t1}n"
    puts $f "meas tran vn min vd from=${t0}n to=${t1}n"
    puts $f "meas tran id avg i(vdd) from=${t0}n to=${t1}n"
    puts $f "let fw = 20/(tb-ta)"
    puts $f "let vw = vx-vn"
    puts $f "echo RESULT f \$&fw"
    puts $f "echo RESULT v \$&vw"
    puts $f "echo RESULT i \$&id"
}
# A detector reading: AMP_HI latched after the clock at t, and REF - ENVS over the 0.5 ns before it.
proc meas_read {f k t} {
    global t_read
    puts $f "let dd = v(xamp.ref)-v(xamp.envs)"
    puts $f "meas tran h$k find v(hi) at=[expr {$t + $t_read}]n"
    puts $f "meas tran m$k avg dd from=[expr {$t - 0.5}]n to=${t}n"
    puts $f "echo RESULT h$k \$&h$k \$&m$k"
}
# One run. kind: t7, start, trial, check, or a VTUNE point (c lo q1 q3 hi).
proc deck {band kind amp} {
    global dir vdd vc points clocks t_read t_f wlen guard
    set name b${band}_$kind
    if {$kind eq "trial"} { append name _$amp }
    set f [open [file join $dir $name.sp] w]
    switch -- $kind {
        t7 {
            head $f "band $band, AMP 63, TGT 7: the TGT 7 check" $band 63 7 1 $vc 1
            puts $f "tran 4p [expr {[lindex $clocks end] + $t_read}]n 0 3.9973p"
            set k 0; foreach t $clocks { meas_read $f $k $t; incr k }
            puts $f "meas tran m7 avg dd from=[expr {[lindex $clocks end] - 3.0}]n to=[lindex $clocks end]n"
            puts $f "echo RESULT m7 \$&m7"
        }
        start {
            head $f "band $band, AMP_START $amp, TGT 3, DET_EN 1" $band $amp 3 1 $vc 0
            puts $f "tran 4p [expr {$t_f + $wlen}]n 0 3.9973p"
            meas_window $f $t_f
        }
        trial {
            head $f "band $band, search trial at AMP $amp" $band $amp 3 1 $vc 1
            # breakpoints after the first two readings; the run ends at the first settled 1
            set th [expr {0.5 * $vdd}]
            foreach t [lrange $clocks 0 end-1] { puts $f "stop when time = [expr {$t + $t_read}]n" }
            puts $f "tran 4p [expr {[lindex $clocks end] + $t_read}]n 0 3.9973p"
            set n [llength $clocks]
            for {set k 0} {$k < $n} {incr k} {
                meas_read $f $k [lindex $clocks $k]
                if {$k < $n - 1} {
                    puts $f "if (h$k > $th) & (m$k < -$guard)"
                    puts $f "echo RESULT decided $k"
                    puts $f "else"
                    puts $f "resume"
                }
            }
            puts $f "echo RESULT decided [expr {$n - 1}]"
            for {set k 0} {$k < $n - 1} {incr k} { puts $f "end" }
        }
        check {
            head $f "band $band, the search's check at AMP $amp, DET_EN 1" $band $amp 3 1 $vc 1
            puts $f "tran 4p [expr {$t_f + $wlen}]n 0 3.9973p"
            set k 0; foreach t $clocks { meas_read $f $k $t; incr k }
            meas_window $f $t_f
        }
        default {
            head $f "band $band, AMP $amp, DET_EN 0, VTUNE $kind" $band $amp 0 0 [dict get $points $kind] 0
            puts $f "tran 4p [expr {$t_f + $wlen}]n 0 3.9973p"
            meas_window $f $t_f
        }
    }
    puts $f ".endc"
    puts $f ".end"
    close $f
    return $name
}
# The settling check: band 7 at AMP_START, DET_EN 0, VTUNE at the centre, f at 10 ns and at 105 ns.
proc settle_deck {} {
    global dir amp_start vc
    set name settle
    set f [open [file join $dir $name.sp] w]
    head $f "band 7 at AMP_START, f at 10 ns and after 100 ns" 7 $amp_start 0 0 $vc 0
    puts $f "tran 4p 111n 0 3.9973p"
    puts $f "let vd = v(outp)-v(outn)"
    foreach {w t0} {early 10 late 105} {
        puts $f "meas tran ta_$w when vd=0 rise=1 from=${t0}n"
        puts $f "meas tran tb_$w when vd=0 rise=21 from=${t0}n"
        puts $f "let f_$w = 20/(tb_$w-ta_$w)"
        puts $f "echo RESULT f_$w \$&f_$w"
    }
    puts $f ".endc"
    puts $f ".end"
    close $f
    return $name
}

# Parse a log: dict name -> list of numbers; any failure exits.
proc results {name} {
    global dir
    set log [file join $dir $name.log]
    set fh [open $log]; set txt [read $fh]; close $fh
    foreach pat {{Error} {error:} {out of interval} {failed} {aborted} {Timestep too small} {no simulations run}} {
        if {[string first $pat $txt] >= 0} { fail "'$pat' in $name (see $log)" }
    }
    set res {}
    foreach line [split $txt \n] {
        if {[lindex $line 0] eq "RESULT"} {
            set vals [lrange $line 2 end]
            foreach x $vals {
                if {![string is double -strict $x] || $x != $x || abs($x) > 1e12} { fail "a measure in $name is not a number: $line" }
            }
            dict set res [lindex $line 1] $vals
        }
    }
    return $res
}
proc need {res name keys} {
    foreach k $keys { if {![dict exists $res $k]} { fail "$name: no result $k" } }
}

# The runs: a queue of {name callback}; a callback may queue more runs (the search's next trial).
set queue {}
proc enqueue {name cb {front 0}} {
    if {$front} { set ::queue [linsert $::queue 0 [list $name $cb]] } else { lappend ::queue [list $name $cb] }
}
proc run_all {} {
    global dir
    set running {}
    while {[llength $::queue] || [llength $running]} {
        while {[llength $running] < $::jobs && [llength $::queue]} {
            lassign [lindex $::queue 0] n cb
            set ::queue [lrange $::queue 1 end]
            file delete -force [file join $dir $n.rc]
            set pid [exec sh -c "cd '$dir' && ngspice -b '$n.sp' > '$n.log' 2>&1; echo \$? > '$n.rc'" &]
            lappend ::shells $pid
            lappend running [list $n $cb]
        }
        after 200
        set still {}
        foreach r $running {
            lassign $r n cb
            set rcf [file join $dir $n.rc]
            set rc ""
            if {[file exists $rcf]} { set fh [open $rcf]; set rc [string trim [read $fh]]; close $fh }
            if {$rc eq ""} { lappend still $r; continue }
            if {$rc != 0} { fail "ngspice exited $rc on $n (see [file join $dir $n.log])" }
            if {$cb ne ""} { {*}$cb $n }
        }
        set running $still
    }
}

# The search of one band, as the logic runs it.
proc trial_next {band} {
    global sar
    set try [expr {$sar($band,code) | $sar($band,bit)}]
    enqueue [deck $band trial $try] [list trial_done $band $try] 1
}
proc trial_done {band try name} {
    global sar vdd
    set r [results $name]
    need $r $name decided
    set k [lindex [dict get $r decided] 0]
    need $r $name h$k
    lassign [dict get $r h$k] h m
    set hi [expr {$h > 0.5 * $vdd}]
    lappend sar($band,trials) [format "%d:%d@%.1f" $try $hi [lindex $::clocks $k]]
    if {!$hi} { set sar($band,code) $try }
    set sar($band,bit) [expr {$sar($band,bit) >> 1}]
    if {$sar($band,bit) > 0} { trial_next $band; return }
    # all six bits: apply code + 1 (63 and AMP_ERR when the code reached 63) and check it
    set code $sar($band,code)
    if {$code == 63} { set sar($band,err) 1; set cal 63 } else { set cal [expr {$code + 1}] }
    set sar($band,cal) $cal
    enqueue [deck $band check $cal] {} 1
    foreach p {c lo q1 q3 hi} { enqueue [deck $band $p $cal] {} }
}

for {set b 0} {$b < $nbands} {incr b} {
    set sar($b,code) 0; set sar($b,bit) 32; set sar($b,err) 0; set sar($b,trials) {}
    trial_next $b
}
set queue [lreverse $queue]
for {set b 0} {$b < $nbands} {incr b} {
    enqueue [deck $b t7 63] {}
    enqueue [deck $b start $amp_start] {}
}
enqueue [settle_deck] {}
run_all

set fw {f v i}
for {set b 0} {$b < $nbands} {incr b} {
    set cal($b) $sar($b,cal)
    set aerr($b) $sar($b,err)
    # the TGT 7 check: both settled readings 0
    set r [results b${b}_t7]
    need $r b${b}_t7 {h1 h2 m7}
    set t7($b) [expr {[lindex [dict get $r h1] 0] > 0.5 * $vdd || [lindex [dict get $r h2] 0] > 0.5 * $vdd}]
    set m7($b) [expr {[dict get $r m7] * 1e3}]
    # the check at the calibrated code: AMP_HI = 0 sets AMP_ERR
    set r [results b${b}_check]
    need $r b${b}_check [concat h2 $fw]
    if {[lindex [dict get $r h2] 0] < 0.5 * $vdd} { set aerr($b) 1 }
    set F($b,deton) [expr {[dict get $r f] / 1e9}]
    foreach w {start c lo q1 q3 hi} {
        set n [expr {$w eq "start" ? "b${b}_start" : "b${b}_$w"}]
        set r [results $n]
        need $r $n $fw
        set F($b,$w) [expr {[dict get $r f] / 1e9}]
        set V($b,$w) [dict get $r v]
        set I($b,$w) [dict get $r i]
        if {$F($b,$w) < 3.0 || $F($b,$w) > 7.0} { fail "$n: f [format %.4f $F($b,$w)] GHz, no 20 cycles in the window" }
    }
    set idd($b) [expr {-$I($b,c) * 1e3}]
}
set r [results settle]
need $r settle {f_early f_late}
set f10 [dict get $r f_early]; set f100 [dict get $r f_late]

# Tables (no '=')
puts [format "# vco bench at VDD %.2f V: window %.3f..%.3f V, AMP_START %d, TGT 3, short runs from the operating point" $vdd $vlo $vhi $amp_start]
puts "# band | f (GHz) at VTUNE lo q1 c q3 hi | Vpp at lo c hi | code | f, Vpp at AMP_START | DET on shift (MHz) | idd (mA)"
for {set b 0} {$b < $nbands} {incr b} {
    puts [format "# %2d | %.4f %.4f %.4f %.4f %.4f | %.3f %.3f %.3f | %2d%s | %.4f %.3f | %+.2f | %.3f" $b \
        $F($b,lo) $F($b,q1) $F($b,c) $F($b,q3) $F($b,hi) $V($b,lo) $V($b,c) $V($b,hi) $cal($b) \
        [expr {$aerr($b) ? " AMP_ERR" : ""}] $F($b,start) $V($b,start) [expr {($F($b,deton) - $F($b,c)) * 1e3}] $idd($b)]
}
puts "# band | search trials (code:AMP_HI@clock ns) | TGT 7 margin (mV)"
for {set b 0} {$b < $nbands} {incr b} {
    puts [format "# %2d | %s | %.1f" $b [join $sar($b,trials) " "] $m7($b)]
}
# Gains over the four quarter-window steps
set lv [list $vlo $vq1 $vc $vq3 $vhi]
set kmax -1e9; set kmin 1e9
for {set b 0} {$b < $nbands} {incr b} {
    set fl [list $F($b,lo) $F($b,q1) $F($b,c) $F($b,q3) $F($b,hi)]
    set bm -1e9
    for {set i 0} {$i < 4} {incr i} {
        set k [expr {([lindex $fl [expr {$i+1}]] - [lindex $fl $i]) * 1e3 / ([lindex $lv [expr {$i+1}]] - [lindex $lv $i])}]
        set bm [expr {max($bm, $k)}]; set kmax [expr {max($kmax, $k)}]; set kmin [expr {min($kmin, $k)}]
    }
    set kb($b) $bm
}
puts [format "f_min_ghz = %.4f" $F(0,lo)]
puts [format "f_max_ghz = %.4f" $F([expr {$nbands-1}],hi)]
for {set b 0} {$b < $nbands - 1} {incr b} {
    set b1 [expr {$b + 1}]
    set w [expr {min($F($b,hi) - $F($b,lo), $F($b1,hi) - $F($b1,lo))}]
    puts [format "overlap = %.3f" [expr {(min($F($b,hi), $F($b1,hi)) - max($F($b,lo), $F($b1,lo))) / $w}]]
}
for {set b 0} {$b < $nbands} {incr b} {
    puts [format "vpp = %.3f" $V($b,lo)]
    puts [format "vpp = %.3f" $V($b,hi)]
}
for {set b 0} {$b < $nbands} {incr b} { puts [format "kvco_band_max_mhz_per_v = %.1f" $kb($b)] }
puts [format "kvco_max_mhz_per_v = %.1f" $kmax]
puts [format "kvco_min_mhz_per_v = %.1f" $kmin]
for {set b 0} {$b < $nbands} {incr b} { puts [format "f_centre_ghz = %.4f" $F($b,c)] }
for {set b 0} {$b < $nbands - 1} {incr b} { puts [format "band_step_mhz = %.1f" [expr {($F([expr {$b+1}],c) - $F($b,c)) * 1e3}]] }
for {set b 0} {$b < $nbands} {incr b} { puts "band_cal_code = $cal($b)" }
puts "amp_start_code = $amp_start"
set vsmin 1e9
for {set b 0} {$b < $nbands} {incr b} {
    puts [format "f_amp_start_ghz = %.4f" $F($b,start)]
    set vsmin [expr {min($vsmin, $V($b,start))}]
}
for {set b 0} {$b < $nbands} {incr b} { puts [format "vpp_amp_start = %.3f" $V($b,start)] }
puts [format "vpp_amp_start_min = %.3f" $vsmin]
for {set b 0} {$b < $nbands} {incr b} { puts [format "push_mhz = %.2f" [expr {($F($b,c) - $F($b,start)) * 1e3}]] }
for {set b 0} {$b < $nbands} {incr b} { puts [format "det_shift_mhz = %.2f" [expr {($F($b,deton) - $F($b,c)) * 1e3}]] }
set ne 0; set nt 0; set mm 1e9
for {set b 0} {$b < $nbands} {incr b} { incr ne $aerr($b); incr nt $t7($b); set mm [expr {min($mm, $m7($b))}] }
puts "amp_err_bands = $ne"
puts "tgt7_hi_bands = $nt"
puts [format "tgt7_margin_mv = %.1f" $mm]
puts [format "idd_ma = %.3f" $idd(7)]
puts [format "settle_10_100_pct = %.4f" [expr {($f10 - $f100) / $f100 * 100}]]
