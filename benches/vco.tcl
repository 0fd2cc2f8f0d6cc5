#!/usr/bin/env tclsh
# vco -- command bench of the LC VCO on transistors: coil + lc_vco + amp_reader, loaded by its real next
# stage (the div2 cell, EN high) and by the wiring capacitors of spice/pll_top.spice on OUTP/OUTN.
# Runs from the project root; writes its decks in $SIGNOFF_DIR, each including $SIGNOFF_HEADER and
# $SIGNOFF_NETLIST; runs ngspice -b, at most two at once (one folder each, one thread each).
#
# Two ngspice runs side by side (bands 0..7 with the settling check, bands 8..15) hold every band's short
# transients, each from its own operating point (codes, TGT, DET_EN and VTUNE as DC sources set by 'alter',
# then a 2 mA kick), at the corner's own VDD and window (TUNE_LO = 2/9 VDD, TUNE_HI = 7/9 VDD), VTUNE at the
# window centre unless named:
#   t7     AMP 63, TGT 7, DET_EN 1: the comparator, clocked once at 7.7 ns, must read 0 (TGT 7 above any
#          reachable swing); REF - ENVS over 4.7..7.7 ns is the margin.
#   start  AMP_START, TGT 3, DET_EN 1, no comparator clock: f and Vpp, settled (below).
#   search the logic's amplitude search on the transistor detector and comparator, one run a trial, decided
#          in the deck's control script between runs, in the logic's order and with its rule: code = 0;
#          for bit 32 .. 1 try code | bit, keep the bit when AMP_HI = 0; then code + 1 (63 with AMP_ERR if
#          all six read 0). A trial clocks the comparator once, as the logic does, at the first of 3.7, 4.7,
#          5.7 .. 16.7 ns where REF - ENVS is settled enough, otherwise at 17.7 ns (rule at 'clocks'); the
#          decision is the comparator's reading. The check of code + 1 is the trial at that code (the trial
#          of the lowest bit left 0, which read 1): each trial starts from its own operating point, so the
#          same code is the same run; a check that reads 0 sets AMP_ERR.
#   c lo hi  the calibrated code, TGT 3, DET_EN 0, no clock, VTUNE at the window centre, TUNE_LO, TUNE_HI:
#          f (10 cycles) and Vpp, settled.
#   don    in bands 0, 7 and 15: the calibrated code at the centre with DET_EN 1 (no clock): f, settled.
# Settled f: from the operating point the swing rectifies on the varactor slices and pulls their gates
# below the ladder's taps, which they regain through 13k in about 20 ns (f 0.4..1.1 MHz high 10 ns after
# the start). The f runs put that charge back onto the gates at 2.0, 2.8 and 3.6 ns (their mean against the
# taps' operating point, 0.24 pF a volt) and read f and Vpp from 4.1 ns: within -0.12..+0.27 MHz of f after
# 40..55 ns over the corners (doc/notes/vco.md).
# Integration: trap, at most 3.9973 ps a step (a step that divides the 10 ps grid of the sources' corners,
# 4 ps, ended runs with "timestep too small" at a corner), and at most a fiftieth of a cycle in the f runs:
# start from f at code 63 x 1.1, the centre from f at AMP_START x 1.12, the window's ends from the centre's
# f x 1.03; a figure from fewer than 50 steps a cycle ends the bench.
# The settling check (band 7, AMP_START, DET_EN 0): f at 10 ns against f after 55 ns from the operating
# point with the gates' charge left alone, and the f run's f against the latter.
# Figures ("name = number"): f_min_ghz, f_max_ghz, overlap (15), vpp (32), kvco_band_max_mhz_per_v (16, the
# larger of the two half-window slopes), kvco_band_mean_mhz_per_v (16, over the window), kvco_max_mhz_per_v,
# kvco_min_mhz_per_v, f_centre_ghz (16), band_step_mhz (15), band_cal_code (16), amp_start_code,
# f_amp_start_ghz (16), vpp_amp_start (16), vpp_amp_start_min, push_mhz (16), det_shift_mhz (3: DET_EN 1
# less 0, bands 0, 7, 15), amp_err_bands, tgt7_hi_bands,
# tgt7_margin_mv, idd_ma (lc_vco supply, band 7 at its code, window centre), settle_10_55_pct, f_set_error_mhz.
# Lines without '=' are tables. Any failed run or measure, or a figure that is not finite, exits 1 with a
# one-line reason and prints no figure.
set amp_start 44
set nbands 16
# bands where the detector's share of f is read (DET_EN 1 against 0 at the calibrated code, centre)
set det_bands {0 7 15}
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
set points [list c $vc lo $vlo hi $vhi]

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

# Timing (ns): comparator clocks, readings, f windows
# a trial's clock: at the first possible time where ENVS is above REF by 2 mV (from the operating point the
# margin only falls, so an early 1 stands: from 3.7 ns on), or REF above ENVS by more than ENVS still rises
# after it: g0 (55, 25, 10, 5, 3, 2 mV at 5.7, 7.7 .. 15.7 ns, from ss_hot: doc/notes/vco.md; between them
# the geometric mean; no 0 before 5.7 ns), or, from 6.7 ns on, by more than 2 mV after three times its fall
# over the last nanosecond (the fall decays by 0.66 a nanosecond: what is left of it is under twice the
# last); otherwise at 17.7 ns
set clocks {3.7 4.7 5.7 6.7 7.7 8.7 9.7 10.7 11.7 12.7 13.7 14.7 15.7 16.7 17.7}
set g1  {0.002 0.002 0.002 0.002 0.002 0.002 0.002 0.002 0.002 0.002 0.002 0.002 0.002 0.002}
set g0  {9 9 0.055 0.037 0.025 0.0158 0.010 0.0071 0.005 0.0039 0.003 0.0024 0.002 0.002}
set kfall 3.0
set gfall 0.002
set t_read 0.9
# a trial pauses this long before each possible clock, to set the clock or go on
set t_pause 0.05
# f runs: the varactor gates' charge set right at 2.0, 2.8 and 3.6 ns, f (10 cycles) and Vpp from 4.1 ns
# over 2.7 ns (10 cycles and the wait for the first crossing at 4.28 GHz)
set cors {2.0 2.8 3.6}
set t_f  4.1
set wlen 2.7
set tmax 3.9973e-12
# charge a volt on a gate node (coupling MIM and varactor, about 0.24 pF), and the width of its pulse
set cy 0.24e-12
set tq 40e-12
proc bits {code n} {
    set l {}
    for {set i [expr {$n-1}]} {$i >= 0} {incr i -1} { lappend l [expr {($code >> $i) & 1}] }
    return $l
}
proc head {f title band amp tgt det vt clocked} {
    global div2_inc wires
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
    puts $f "* each run starts from its own operating point; a differential kick starts the oscillation"
    puts $f "ikick outn outp pulse(0 2m 50p 20p 20p 100p 1)"
    puts $f "* charge onto the varactor gates (lc_vco_var's YP1..3, YN1..3), set by 'alter' in the f runs"
    foreach i {1 2 3} { foreach s {p n} { puts $f "iy$s$i 0 xvco.xvar.y$s$i pulse(0 0 100n 10p 10p 30p 1)" } }
    set i 3; foreach x [bits $band 4] { puts $f "vb$i b$i 0 {vdd*$x}"; incr i -1 }
    set i 5; foreach x [bits $amp 6]  { puts $f "va$i a$i 0 {vdd*$x}"; incr i -1 }
    set i 2; foreach x [bits $tgt 3]  { puts $f "vtg$i tg$i 0 {vdd*$x}"; incr i -1 }
    puts $f "vden den 0 {vdd*$det}"
    puts $f "vt vt 0 $vt"
    puts $f "* comparator clock: one pulse a run, its time set by 'alter'"
    puts $f "vclk clk 0 pulse(0 [expr {$clocked ? {{vdd}} : 0}] 7.7n 30p 30p 0.97n 100n)"
    puts $f "xamp outp outn a5 a4 a3 a2 a1 a0 tg2 tg1 tg0 den clk hi vdet 0 amp_reader"
}
# control lines: set the AMP sources from the vector (or number) x
proc set_amp {x} {
    set l {}
    for {set i 5} {$i >= 0} {incr i -1} {
        lappend l "let s = $::vdd*(floor($x/[expr {1 << $i}]) - 2*floor($x/[expr {2 << $i}]))" "alter va$i dc = \$&s"
    }
    return [join $l \n]
}
proc set_clock {td} {
    set v [expr {$td > 0 ? $::vdd : 0}]
    return "alter @vclk\[pulse\] = \[ 0 $v [expr {$td > 0 ? $td : 1}]n 30p 30p 0.97n 100n \]"
}
# control lines: f over 10 cycles (vector fname), Vpp (vname) and the supply's mean current (iname) from t0
proc meas_f {t0 fname {vname ""} {iname ""}} {
    global wlen
    set t1 [expr {$t0 + $wlen}]
    set l [list "let vd = v(outp)-v(outn)" \
        "meas tran ta when vd=0 rise=1 from=${t0}n to=${t1}n" \
        "meas tran tb when vd=0 rise=11 from=${t0}n to=${t1}n" \
        "let $fname = 10/(tb-ta)"]
    if {$vname ne ""} {
        lappend l "meas tran vx max vd from=${t0}n to=${t1}n" "meas tran vn min vd from=${t0}n to=${t1}n" "let $vname = vx-vn"
    }
    if {$iname ne ""} { lappend l "meas tran id avg i(vdd) from=${t0}n to=${t1}n" "let $iname = id" }
    return [join $l \n]
}
# control lines: REF - ENVS over the 0.5 ns before pause k (mk), and AMP_HI 0.9 ns after clock k (hk)
proc pause_at {k} { return [format %.2f [expr {[lindex $::clocks $k] - $::t_pause}]] }
proc meas_margin {k} {
    set p [pause_at $k]
    return "let dd = v(xamp.ref)-v(xamp.envs)\nmeas tran m$k avg dd from=[format %.2f [expr {$p - 0.5}]]n to=${p}n"
}
proc meas_read {k} {
    set t [expr {[lindex $::clocks $k] + $::t_read}]
    return "meas tran h$k find v(hi) at=[format %.2f $t]n"
}
# control lines: the step bound for an f run, 50 steps a cycle at f x margin, at most tmax
proc set_step {fvec margin} {
    return "let tm = 1/(50*$margin*$fvec)\nif tm > $::tmax\nlet tm = $::tmax\nend"
}
# control lines: from the stop at time 'from' on to the stop at 'to' (ns), or past every stop to the run's
# end at tend (to = end); the stops are the same for every run (::stops, sorted)
proc nresume {from to {tend 0}} {
    set n 0
    foreach t $::stops {
        if {$t > $from + 1e-6 && ($to eq "end" ? $t < $tend - 1e-6 : $t < $to + 1e-6)} { incr n }
    }
    if {$to eq "end"} { incr n }
    return [join [lrepeat $n resume] \n]
}
# control lines: a run to tend (ns) at step bound tmv, through every stop
proc run {tend tmv} {
    return "tran 4p ${tend}n 0 $tmv\n[nresume [lindex $::stops 0] end $tend]"
}
# control lines: an f run from the operating point, to tend. Its swing rectifies on the varactor slices and
# drives their gates (YP, YN) below the ladder's taps (VB1..VB3), which they regain through 13k in about
# 20 ns (f 0.4..1.1 MHz high at 10 ns). Once the swing stands, the run pauses at each of cors, takes the gates'
# mean (YP + YN)/2 over the 0.8 ns before against the taps' operating point, and puts that charge (cy a
# volt) onto each gate in 40 ps: the gates sit at their settled mean, as after a long run.
proc iy_off {} {
    set l {}
    foreach i {1 2 3} { foreach s {p n} { lappend l "alter @iy$s$i\[pulse\] = \[ 0 0 100n 10p 10p 30p 1 \]" } }
    return [join $l \n]
}
proc frun {tend tmv} {
    global cors cy tq
    set l [list "tran 4p ${tend}n 0 $tmv"]
    foreach i {1 2 3} { lappend l "let vo$i = v(xvco.xvar.vb$i)\[0\]" }
    set at [lindex $::stops 0]
    foreach c $cors {
        set p [expr {$c - 0.05}]
        lappend l [nresume $at $p]
        set at $p
        foreach i {1 2 3} {
            lappend l "let yy = (v(xvco.xvar.yp$i)+v(xvco.xvar.yn$i))/2" \
                "meas tran ym$i avg yy from=[format %.2f [expr {$c - 0.85}]]n to=[format %.2f $p]n" \
                "let qi = (vo$i - ym$i)*$cy/$tq"
            foreach s {p n} { lappend l "alter @iy$s$i\[pulse\] = \[ 0 \$&qi [format %.2f $c]n 10p 10p 30p 1 \]" }
        }
    }
    lappend l [nresume $at end $tend] [iy_off]
    return [join $l \n]
}

# control lines: a detector decision as a trial takes it. The run pauses 50 ps before each possible clock
# and 0.95 ns after it (the stops of the search, sorted in ::stops); the comparator is clocked once, at the
# first pause where REF - ENVS over the 0.5 ns before is settled enough (ENVS above REF by g1, REF above
# ENVS by more than g0, or by more than gfall after kfall times its fall over the last nanosecond), else at
# the last; the run goes on to the reading and ends there. ahi = the reading, k = its clock, md = REF - ENVS
# before it.
proc decide {} {
    global clocks g1 g0 vdd t_read kfall gfall
    set th [expr {0.5 * $vdd}]
    set n [llength $clocks]
    set l [list "let ahi = -1" [nresume [lindex $::stops 0] [pause_at 0]]]
    for {set k 0} {$k < $n} {incr k} {
        set p [pause_at $k]
        if {$k > 0} { lappend l "if ahi < -0.5" [nresume [pause_at [expr {$k-1}]] $p] }
        lappend l [meas_margin $k] "let md = m$k" "let k = $k" "let fire = 0"
        if {$k < $n - 1} {
            lappend l "if m$k < -[lindex $g1 $k]" "let fire = 1" "end" "if m$k > [lindex $g0 $k]" "let fire = 1" "end"
            set km [expr {$k - 1}]
            if {$k >= 3 && abs([lindex $clocks $k] - [lindex $clocks $km] - 1.0) < 1e-6} {
                lappend l "let fall = m$km - m$k" "if fall > 0" "if m$k - $kfall*fall > $gfall" "let fire = 1" "end" "end"
            }
        } else {
            lappend l "let fire = 1"
        }
        lappend l "if fire > 0.5" [set_clock [lindex $clocks $k]] \
            [nresume $p [expr {[lindex $clocks $k] + $t_read + 0.05}]] [meas_read $k] \
            "let ahi = 0" "if h$k > $th" "let ahi = 1" "end" "end"
    }
    for {set k 1} {$k < $n} {incr k} { lappend l "end" }
    return [join $l \n]
}
# control lines: the stops of every run: 50 ps before each possible clock and 0.95 ns after it (the
# search), and at the charge times (the f runs); a run that does not use a stop goes on through it
proc set_stops {ts} {
    set ::stops [lsort -real -unique $ts]
    return [join [lmap t $::stops {format "stop when time = %sn" $t}] \n]
}

# control lines of one band, every run from its own operating point; RESULT lines carry the band
proc band_lines {band} {
    global vdd vc points clocks t_read t_f wlen amp_start tmax
    set tend [expr {$t_f + $wlen}]
    set l [list "* band $band: TGT 7 check, AMP_START, amplitude search, window"]
    set i 3; foreach x [bits $band 4] { lappend l "alter vb$i dc = [expr {$vdd * $x}]"; incr i -1 }
    lappend l "let code = 0\nlet bit = 32\nlet cal = 0\nlet err = 0"
    lappend l "* TGT 7 check: AMP 63, TGT 7, DET_EN 1, the comparator clocked at 7.7 ns: must read 0"
    lappend l [set_amp 63] "alter vtg2 dc = $vdd\nalter vtg1 dc = $vdd\nalter vtg0 dc = $vdd\nalter vden dc = $vdd\nalter vt dc = $vc"
    lappend l [set_clock 7.7]
    set k7 [lsearch $clocks 7.7]
    lappend l [run [expr {7.7 + $t_read + 0.1}] $tmax] [meas_read $k7]
    lappend l "let dd = v(xamp.ref)-v(xamp.envs)" "meas tran m7 avg dd from=4.7n to=7.7n" [meas_f 3.0 ff7] "let f7 = ff7"
    lappend l "echo RESULT $band t7 \$&h$k7 \$&m7" "destroy all"
    lappend l "* AMP_START, TGT 3, DET_EN 1, no comparator clock"
    lappend l [set_amp $amp_start] "alter vtg2 dc = 0" [set_clock 0] [set_step f7 1.1]
    lappend l [frun $tend {$&tm}] [meas_f $t_f fs vs] "let fst = fs"
    lappend l "echo RESULT $band start \$&fs \$&vs \$&tm" "destroy all"
    lappend l "* the amplitude search: code = 0; for bit 32 .. 1 try code | bit, keep the bit when AMP_HI = 0"
    lappend l "while bit > 0.5" [set_clock 0] "let try = code + bit" [set_amp try]
    lappend l "tran 4p [format %.2f [expr {[lindex $clocks end] + $t_read + 0.15}]]n 0 $tmax" [decide]
    lappend l "echo RESULT $band trial \$&try \$&ahi \$&k \$&md"
    lappend l "if ahi < 0.5\nlet code = try\nend" "let bit = floor(bit/2)" "destroy all" "end"
    lappend l "* code + 1, or 63 when the code reached 63"
    lappend l "let cal = code + 1\nif code > 62.5\nlet cal = 63\nlet err = 1\nend" "echo RESULT $band cal \$&cal \$&err"
    lappend l "* the window at the calibrated code, DET_EN 0, no comparator clock: centre, TUNE_LO, TUNE_HI"
    lappend l [set_amp cal] "alter vden dc = 0" [set_clock 0] [set_step fst 1.12]
    foreach {p v} $points {
        lappend l "alter vt dc = $v" [frun $tend {$&tm}] [meas_f $t_f fw vw iw]
        lappend l "echo RESULT $band $p \$&fw \$&vw \$&iw \$&tm"
        if {$p eq "c"} { lappend l "let fcn = fw" [set_step fcn 1.03] }
        lappend l "destroy all"
    }
    if {$band in $::det_bands} {
        lappend l "* the detector's share: the same code at the centre with DET_EN 1 (no clock)"
        lappend l "alter vt dc = $vc" "alter vden dc = $vdd" [frun $tend {$&tm}] [meas_f $t_f fw]
        lappend l "echo RESULT $band don \$&fw \$&tm" "destroy all"
    }
    return [join $l \n]
}
# The settling check: band 7 at AMP_START, DET_EN 0, VTUNE at the centre: f at 10 ns and after 55 ns from
# the operating point (the gates' charge left alone; 45 ns is more than six of their time constants), and
# f of an f run (the charge set right, f from 4.1 ns) against the latter.
proc settle_lines {} {
    global amp_start vc vdd t_f wlen
    set l [list "* band 7 at AMP_START, DET_EN 0, the gates' charge left alone: f at 10 ns and after 55 ns"]
    set i 3; foreach x [bits 7 4] { lappend l "alter vb$i dc = [expr {$vdd * $x}]"; incr i -1 }
    lappend l [set_amp $amp_start] "alter vtg2 dc = 0\nalter vtg1 dc = 0\nalter vtg0 dc = 0\nalter vden dc = 0\nalter vt dc = $vc" [set_clock 0]
    lappend l [run 61 3.9973e-12] [meas_f 10 fa] "echo RESULT 7 f_early \$&fa" [meas_f 55 fb] "echo RESULT 7 f_late \$&fb" "destroy all"
    lappend l "* the same, an f run" [frun [expr {$t_f + $wlen}] 3.9973e-12] [meas_f $t_f fe] "echo RESULT 7 f_set \$&fe" "destroy all"
    return [join $l \n]
}
# A deck: one ngspice process for a list of bands (and the settling check), the sources set by 'alter'
proc deck {name bands settle} {
    global dir vc clocks t_read tmax
    set f [open [file join $dir $name.sp] w]
    head $f "bands [join $bands { }][expr {$settle ? {, settling check} : {}}]" [lindex $bands 0] 63 7 1 $vc 1
    puts $f ".control"
    puts $f "option method=trap"
    # vectors kept over the runs (made before the first run, in the constant plot)
    puts $f "let code = 0\nlet bit = 32\nlet try = 0\nlet ahi = 0\nlet k = 0\nlet md = 0\nlet cal = 0\nlet err = 0\nlet f7 = 0\nlet fst = 0\nlet fcn = 0\nlet tm = $tmax\nlet s = 0\nlet fire = 0\nlet fall = 0"
    puts $f "let vo1 = 0\nlet vo2 = 0\nlet vo3 = 0\nlet qi = 0"
    set tp [lmap t $clocks {format %.2f [expr {$t - $::t_pause}]}]
    set tr [lmap t $clocks {format %.2f [expr {$t + $t_read + 0.05}]}]
    set tc [lmap c $::cors {format %.2f [expr {$c - 0.05}]}]
    puts $f [set_stops [concat $tp $tr $tc]]
    if {$settle} { puts $f [settle_lines] }
    foreach b $bands { puts $f [band_lines $b] }
    puts $f ".endc"
    puts $f ".end"
    close $f
    return $name
}

# Run decks, two at once; each writes NAME.log and NAME.rc.
proc run_all {names} {
    global dir
    set queue $names; set running {}
    while {[llength $queue] || [llength $running]} {
        while {[llength $running] < $::jobs && [llength $queue]} {
            set n [lindex $queue 0]; set queue [lrange $queue 1 end]
            file delete -force [file join $dir $n.rc]
            # a pipe, so that the run is waited for (its time counts in the parent's)
            set ch [open |[list sh -c "cd '$dir' && ngspice -b '$n.sp' > '$n.log' 2>&1; echo \$? > '$n.rc'"] r]
            lappend ::shells {*}[pid $ch]
            set chan($n) $ch
            lappend running $n
        }
        after 500
        set still {}
        foreach n $running {
            if {[file exists [file join $dir $n.rc]]} {
                set fh [open [file join $dir $n.rc]]; set rc [string trim [read $fh]]; close $fh
                if {$rc eq ""} { lappend still $n; continue }
                catch {close $chan($n)}
                if {$rc != 0} { fail "ngspice exited $rc on $n (see [file join $dir $n.log])" }
            } else { lappend still $n }
        }
        set running $still
    }
}
# Parse a log: res(band) gets its list of {name values}; any failure exits.
proc results {name} {
    global dir
    set log [file join $dir $name.log]
    set fh [open $log]; set txt [read $fh]; close $fh
    foreach pat {{Error} {error:} {out of interval} {failed} {aborted} {Timestep too small} {no simulations run} {ignored}} {
        if {[string first $pat $txt] >= 0} { fail "'$pat' in $name (see $log)" }
    }
    foreach line [split $txt \n] {
        if {[lindex $line 0] eq "RESULT"} {
            set vals [lrange $line 3 end]
            foreach x $vals {
                if {![string is double -strict $x] || $x != $x || abs($x) > 1e12} { fail "a measure in $name is not a number: $line" }
            }
            lappend ::res([lindex $line 1]) [lindex $line 2] $vals
        }
    }
}
# f (Hz) over 10 cycles, with at least 50 steps a cycle
proc fcheck {what f tm} {
    if {$f < 3e9 || $f > 7e9} { fail "$what: f [format %.4f [expr {$f / 1e9}]] GHz, no oscillation in the window" }
    if {$tm > 0 && 1.0 / ($f * $tm) < 49.999} { fail "$what: [format %.1f [expr {1.0 / ($f * $tm)}]] steps a cycle" }
    return [expr {$f / 1e9}]
}

# two decks side by side: the settling check and the lower half of the bands, and the upper half
set half [expr {$nbands / 2}]
set lower {}; set upper {}
for {set b 0} {$b < $nbands} {incr b} { if {$b < $half} { lappend lower $b } else { lappend upper $b } }
run_all [list [deck bands_lo $lower 1] [deck bands_hi $upper 0]]
results bands_lo
results bands_hi

for {set b 0} {$b < $nbands} {incr b} {
    if {![info exists res($b)]} { fail "band $b: no results" }
    set r $res($b)
    set trials {}
    set seen {}
    foreach {key vals} $r {
        lappend seen $key
        switch -- $key {
            t7 {
                lassign $vals h m
                set t7($b) [expr {$h > 0.5 * $vdd}]
                set m7($b) [expr {$m * 1e3}]
            }
            start {
                lassign $vals fs vs tm
                set F($b,start) [fcheck "band $b AMP_START" $fs $tm]; set V($b,start) $vs
            }
            trial {
                lassign $vals try hi k md
                lappend trials [list [expr {round($try)}] [expr {round($hi)}] [lindex $clocks [expr {round($k)}]]]
            }
            f_early - f_late - f_set {}
            don {
                lassign $vals fw tm
                set F($b,don) [fcheck "band $b centre, DET_EN 1" $fw $tm]
            }
            cal {
                lassign $vals c e
                set cal($b) [expr {round($c)}]; set err($b) [expr {round($e)}]
            }
            default {
                lassign $vals fw vw iw tm
                set F($b,$key) [fcheck "band $b VTUNE $key" $fw $tm]; set V($b,$key) $vw; set I($b,$key) $iw
            }
        }
    }
    foreach k [concat {t7 start trial cal c lo hi} [expr {$b in $det_bands ? "don" : ""}]] {
        if {$k ni $seen} { fail "band $b: no result $k" }
    }
    if {[llength $trials] != 6} { fail "band $b: [llength $trials] search trials, not 6" }
    # the check: code + 1 from its own operating point is the run of the trial at that code (the trial of
    # the lowest bit left 0, which read 1; 63 when every trial read 0), clocked by the same rule
    set ck {}
    foreach t $trials { if {[lindex $t 0] == $cal($b)} { set ck $t } }
    if {$ck eq ""} { fail "band $b: the calibrated code $cal($b) was not among the trials" }
    set aerr($b) [expr {$err($b) || [lindex $ck 1] == 0}]
    set ckread($b) [format "%d:%d@%.1f" {*}$ck]
    set sar($b) [lmap t $trials {format "%d:%d@%.1f" {*}$t}]
    set idd($b) [expr {-$I($b,c) * 1e3}]
}
set r [dict create]
foreach {k v} $res(7) { if {$k in {f_early f_late f_set}} { dict set r $k [lindex $v 0] } }
foreach k {f_early f_late f_set} { if {![dict exists $r $k]} { fail "settling check: no result $k" } }
set f10 [fcheck "settling check, 10 ns" [dict get $r f_early] 0]
set f55 [fcheck "settling check, 55 ns" [dict get $r f_late] 0]
set fset [fcheck "settling check, charge set" [dict get $r f_set] 0]

# Tables (no '=')
puts [format "# vco bench at VDD %.2f V: window %.3f..%.3f V, AMP_START %d, TGT 3, short runs from the operating point" $vdd $vlo $vhi $amp_start]
puts "# band | f (GHz) at VTUNE lo c hi | Vpp at lo c hi | code | f, Vpp at AMP_START | idd (mA) | DET on shift (MHz)"
for {set b 0} {$b < $nbands} {incr b} {
    puts [format "# %2d | %.4f %.4f %.4f | %.3f %.3f %.3f | %2d%s | %.4f %.3f | %.3f | %s" $b \
        $F($b,lo) $F($b,c) $F($b,hi) $V($b,lo) $V($b,c) $V($b,hi) $cal($b) \
        [expr {$aerr($b) ? " AMP_ERR" : ""}] $F($b,start) $V($b,start) $idd($b) \
        [expr {[info exists F($b,don)] ? [format %+.2f [expr {($F($b,don) - $F($b,c)) * 1e3}]] : "-"}]]
}
puts "# band | search trials (code:AMP_HI@clock ns) | check | TGT 7 margin (mV)"
for {set b 0} {$b < $nbands} {incr b} {
    puts [format "# %2d | %s | %s | %.1f" $b [join $sar($b) " "] $ckread($b) $m7($b)]
}
# Gains over the two half-window steps, and over the whole window
set kmax -1e9; set kmin 1e9
for {set b 0} {$b < $nbands} {incr b} {
    set k1 [expr {($F($b,c) - $F($b,lo)) * 1e3 / ($vc - $vlo)}]
    set k2 [expr {($F($b,hi) - $F($b,c)) * 1e3 / ($vhi - $vc)}]
    set kb($b) [expr {max($k1, $k2)}]
    set km($b) [expr {($F($b,hi) - $F($b,lo)) * 1e3 / ($vhi - $vlo)}]
    set kmax [expr {max($kmax, $k1, $k2)}]; set kmin [expr {min($kmin, $k1, $k2)}]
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
for {set b 0} {$b < $nbands} {incr b} { puts [format "kvco_band_mean_mhz_per_v = %.1f" $km($b)] }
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
foreach b $det_bands { puts [format "det_shift_mhz = %.2f" [expr {($F($b,don) - $F($b,c)) * 1e3}]] }
set ne 0; set nt 0; set mm 1e9
for {set b 0} {$b < $nbands} {incr b} { incr ne $aerr($b); incr nt $t7($b); set mm [expr {min($mm, $m7($b))}] }
puts "amp_err_bands = $ne"
puts "tgt7_hi_bands = $nt"
puts [format "tgt7_margin_mv = %.1f" $mm]
puts [format "idd_ma = %.3f" $idd(7)]
puts [format "settle_10_55_pct = %.4f" [expr {($f10 - $f55) / $f55 * 100}]]
puts [format "f_set_error_mhz = %.3f" [expr {($fset - $f55) * 1e3}]]
