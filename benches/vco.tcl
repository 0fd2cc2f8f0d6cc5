#!/usr/bin/env tclsh
# vco bench on transistors, loaded as in spice/pll_top.spice
# figures are 'name = number' lines, tables carry no '=', doc/notes/vco.md
set amp_start 44
set nbands 16
# detector share bands
set det_bands {0 7 15}
# ngspice runs at once, VCO_BENCH_JOBS (two also under make test: one deck after the other ran past 60 min)
set jobs 2
if {[info exists ::env(VCO_BENCH_JOBS)] && $::env(VCO_BENCH_JOBS) eq "1"} { set jobs 1 }
foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($v)]} { puts "vco: $v is not set"; exit 1 }
}
set dir [file normalize $::env(SIGNOFF_DIR)]
file mkdir $dir
# failure exit
set ::shells {}
proc fail {msg} {
    foreach pid $::shells { catch {exec pkill -P $pid} }
    puts "vco: $msg"; exit 1
}

# corner supply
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

# next stage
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
# OUTP/OUTN wiring
set wires {}
set fh [open spice/pll_top.spice]
foreach line [split [read $fh] \n] {
    if {[regexp -nocase {^\s*(cw\w+)\s+(OUTP|OUTN)\s+VSS\s+(\S+)} $line -> n node val]} {
        lappend wires "$n [string tolower $node] 0 $val"
    }
}
close $fh
if {[llength $wires] == 0} { fail "no wiring capacitors on OUTP/OUTN in spice/pll_top.spice" }

# comparator clocks, doc/notes/vco.md
set clocks {3.7 4.7 5.7 6.7 7.7 8.7 9.7 10.7 11.7 12.7 13.7 14.7 15.7 16.7 17.7}
set g1  {0.002 0.002 0.002 0.002 0.002 0.002 0.002 0.002 0.002 0.002 0.002 0.002 0.002 0.002}
set g0  {9 9 0.055 0.037 0.025 0.0158 0.010 0.0071 0.005 0.0039 0.003 0.0024 0.002 0.002}
set kfall 3.0
set gfall 0.002
set t_read 0.9
# pause before a clock
set t_pause 0.05
# gate charge times
set cors {2.0 2.8 3.6}
set t_f  4.1
set wlen 2.7
set tmax 3.9973e-12
# 0.24 pF a volt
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
# AMP sources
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
# f, Vpp and supply current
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
# margin and reading
proc pause_at {k} { return [format %.2f [expr {[lindex $::clocks $k] - $::t_pause}]] }
proc meas_margin {k} {
    set p [pause_at $k]
    return "let dd = v(xamp.ref)-v(xamp.envs)\nmeas tran m$k avg dd from=[format %.2f [expr {$p - 0.5}]]n to=${p}n"
}
proc meas_read {k} {
    set t [expr {[lindex $::clocks $k] + $::t_read}]
    return "meas tran h$k find v(hi) at=[format %.2f $t]n"
}
# step bound, 50 a cycle
proc set_step {fvec margin} {
    return "let tm = 1/(50*$margin*$fvec)\nif tm > $::tmax\nlet tm = $::tmax\nend"
}
# resume between stops
proc nresume {from to {tend 0}} {
    set n 0
    foreach t $::stops {
        if {$t > $from + 1e-6 && ($to eq "end" ? $t < $tend - 1e-6 : $t < $to + 1e-6)} { incr n }
    }
    if {$to eq "end"} { incr n }
    return [join [lrepeat $n resume] \n]
}
# run through the stops
proc run {tend tmv} {
    return "tran 4p ${tend}n 0 $tmv\n[nresume [lindex $::stops 0] end $tend]"
}
# varactor gate charge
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

# detector decision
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
# stops
proc set_stops {ts} {
    set ::stops [lsort -real -unique $ts]
    return [join [lmap t $::stops {format "stop when time = %sn" $t}] \n]
}

# one band's runs
proc band_lines {band first} {
    global vdd vc points clocks t_read t_f wlen amp_start tmax
    set tend [expr {$t_f + $wlen}]
    set l [list "* band $band: TGT 7 check, AMP_START, amplitude search, window"]
    set i 3; foreach x [bits $band 4] { lappend l "alter vb$i dc = [expr {$vdd * $x}]"; incr i -1 }
    # code kept from the band before
    if {$first} { lappend l "let code = 0" }
    lappend l "let bit = 32\nlet cal = 0\nlet err = 0"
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
    set trial [list [set_clock 0] [set_amp try] \
        "tran 4p [format %.2f [expr {[lindex $clocks end] + $t_read + 0.15}]]n 0 $tmax" [decide] \
        "echo RESULT $band trial \$&try \$&ahi \$&k \$&md"]
    if {$first} {
        lappend l "* the amplitude search: code = 0; for bit 32 .. 1 try code | bit, keep the bit when AMP_HI = 0"
        lappend l "while bit > 0.5" "let try = code + bit" {*}$trial
        lappend l "if ahi < 0.5\nlet code = try\nend" "let bit = floor(bit/2)" "destroy all" "end"
    } else {
        lappend l "* the amplitude search from the band before's code: up while AMP_HI = 0, down while it reads 1,"
        lappend l "* until code reads 0 and code + 1 reads 1; code 0 reads 0 and code 64 reads 1 untried, as in the binary search"
        lappend l "let clo = 0\nlet chi = 64\nlet try = code\nif try < 0.5\nlet try = 1\nend"
        lappend l "while chi - clo > 1.5" {*}$trial "let up = ahi"
        lappend l "if up < 0.5\nlet clo = try\nlet try = try + 1\nend" "if up > 0.5\nlet chi = try\nlet try = try - 1\nend"
        lappend l "destroy all" "end" "let code = clo"
    }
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
# settling check
proc settle_lines {} {
    global amp_start vc vdd t_f wlen
    set l [list "* band 7 at AMP_START, DET_EN 0, the gates' charge left alone: f at 10 ns and after 55 ns"]
    set i 3; foreach x [bits 7 4] { lappend l "alter vb$i dc = [expr {$vdd * $x}]"; incr i -1 }
    lappend l [set_amp $amp_start] "alter vtg2 dc = 0\nalter vtg1 dc = 0\nalter vtg0 dc = 0\nalter vden dc = 0\nalter vt dc = $vc" [set_clock 0]
    lappend l [run 61 3.9973e-12] [meas_f 10 fa] "echo RESULT 7 f_early \$&fa" [meas_f 55 fb] "echo RESULT 7 f_late \$&fb" "destroy all"
    lappend l "* the same, an f run" [frun [expr {$t_f + $wlen}] 3.9973e-12] [meas_f $t_f fe] "echo RESULT 7 f_set \$&fe" "destroy all"
    return [join $l \n]
}
# one deck
proc deck {name bands settle} {
    global dir vc clocks t_read tmax
    set f [open [file join $dir $name.sp] w]
    head $f "bands [join $bands { }][expr {$settle ? {, settling check} : {}}]" [lindex $bands 0] 63 7 1 $vc 1
    puts $f ".control"
    puts $f "option method=trap"
    # kept vectors
    puts $f "let code = 0\nlet bit = 32\nlet clo = 0\nlet chi = 64\nlet up = 0\nlet try = 0\nlet ahi = 0\nlet k = 0\nlet md = 0\nlet cal = 0\nlet err = 0\nlet f7 = 0\nlet fst = 0\nlet fcn = 0\nlet tm = $tmax\nlet s = 0\nlet fire = 0\nlet fall = 0"
    puts $f "let vo1 = 0\nlet vo2 = 0\nlet vo3 = 0\nlet qi = 0"
    set tp [lmap t $clocks {format %.2f [expr {$t - $::t_pause}]}]
    set tr [lmap t $clocks {format %.2f [expr {$t + $t_read + 0.05}]}]
    set tc [lmap c $::cors {format %.2f [expr {$c - 0.05}]}]
    puts $f [set_stops [concat $tp $tr $tc]]
    if {$settle} { puts $f [settle_lines] }
    foreach b $bands { puts $f [band_lines $b [expr {$b == [lindex $bands 0]}]] }
    puts $f ".endc"
    puts $f ".end"
    close $f
    return $name
}

# run decks, two at once
proc run_all {names} {
    global dir
    set queue $names; set running {}
    while {[llength $queue] || [llength $running]} {
        while {[llength $running] < $::jobs && [llength $queue]} {
            set n [lindex $queue 0]; set queue [lrange $queue 1 end]
            file delete -force [file join $dir $n.rc]
            # waited pipe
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
# log parser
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
# f check
proc fcheck {what f tm} {
    if {$f < 3e9 || $f > 7e9} { fail "$what: f [format %.4f [expr {$f / 1e9}]] GHz, no oscillation in the window" }
    if {$tm > 0 && 1.0 / ($f * $tm) < 49.999} { fail "$what: [format %.1f [expr {1.0 / ($f * $tm)}]] steps a cycle" }
    return [expr {$f / 1e9}]
}

# two decks side by side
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
    if {[llength $trials] < 1 || [llength $trials] > 64} { fail "band $b: [llength $trials] search trials" }
    # code + 1 check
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

# tables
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
# gains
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
