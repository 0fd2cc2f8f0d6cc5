#!/usr/bin/env tclsh
# vco -- command bench of the LC VCO on transistors: coil + lc_vco + amp_reader, loaded by its real next
# stage (the div2 cell, EN high) and by the wiring capacitors of spice/pll_top.spice on OUTP/OUTN.
# Runs from the project root; writes its decks in $SIGNOFF_DIR, each including $SIGNOFF_HEADER and
# $SIGNOFF_NETLIST; runs ngspice -b, at most two at once (one folder each, one thread each).
#
# One transient a band (16 runs), at the corner's own VDD and window (TUNE_LO = 2/9 VDD, TUNE_HI = 7/9 VDD):
#   0 .. 20 ns    AMP 63, TGT 7, DET_EN 1: the comparator is clocked at 18 ns; AMP_HI must read 0 (TGT 7
#                 above any reachable swing); REF - ENVS over 15..18 ns is the TGT 7 margin.
#   20 ns         AMP = AMP_START, TGT 3 (1.2 Vpp). f and Vpp at AMP_START over 33..38 ns (DET_EN 1).
#   40 .. 180 ns  the logic's amplitude search on the transistor detector and comparator: a small SAR in
#                 d_cosim (Icarus; its source is written below) steps AMP every 20 ns, two REF cycles (the
#                 detector is within 1 mV 10 ns after a code step; 15 ns left the first trial after
#                 AMP_START high at ss_hot), MSB first, the comparator clocked 2 ns before each step; bit
#                 kept when AMP_HI = 0; then code + 1 applied and checked once more (63 with AMP_ERR if all
#                 six read 0; a check that reads 0 sets AMP_ERR too). f with DET_EN 1 at the found code
#                 over 173..178 ns.
#   180.5 ns      DET_EN = 0. Then, in the settled state, f (20 cycles) and Vpp over 5 ns windows at the
#                 window centre (192 ns), TUNE_LO, 13/36, 23/36 VDD and TUNE_HI (VTUNE ramps in 1 ns, then
#                 settles 10 to 12 ns: f is then within 0.8..1.4 MHz of its value 25 ns after the step,
#                 doc/notes/cost.md).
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

# The amplitude search as the logic runs it (common order), for d_cosim (one input and one output vector).
set sv [open [file join $dir amp_sar.sv] w]
puts $sv {// amp_sar -- written by benches/vco.tcl: the logic's amplitude search order for the vco bench.
// IN[1] step clock, IN[0] AMP_HI; OUT = {TGT7_HI, AMP_ERR, DONE, AMP[5:0]}.
// Edge 0: sample AMP_HI (the TGT 7 check at code 63) and apply START. Edge 1: code = 0, apply 32.
// Edges 2..7: keep the bit when AMP_HI = 0, apply the next trial; at edge 7 apply code + 1
// (63 and AMP_ERR when code reached 63). Edge 8: check once more (AMP_HI = 0 there sets AMP_ERR).
`timescale 1ps/1ps
module amp_sar #(parameter int START = 40) (input logic [1:0] IN, output logic [8:0] OUT);
    logic clk, hi, t7, err, done;
    logic [5:0] amp, code;
    logic [3:0] k;
    assign clk = (IN[1] === 1'b1);
    assign hi  = (IN[0] === 1'b1);
    initial begin amp = 6'd63; code = 6'd0; k = 4'd0; t7 = 1'b0; err = 1'b0; done = 1'b0; end
    always @(posedge clk) begin
        if (k == 0) begin t7 <= hi; amp <= START[5:0]; k <= 4'd1; end
        else if (k == 1) begin code <= 6'd0; amp <= 6'd32; k <= 4'd2; end
        else if (k <= 7) begin : step
            logic [5:0] b, c;
            b = 6'd1 << (7 - k);
            c = hi ? code : (code | b);
            code <= c;
            if (k < 7) amp <= c | (b >> 1);
            else if (c == 6'd63) begin amp <= 6'd63; err <= 1'b1; end
            else amp <= c + 6'd1;
            k <= k + 4'd1;
        end
        else if (k == 8) begin if (!hi) err <= 1'b1; done <= 1'b1; k <= 4'd9; end
    end
    assign OUT = {t7, err, done, amp};
endmodule}
close $sv
if {[catch {exec iverilog -g2012 -P amp_sar.START=$amp_start -o [file join $dir amp_sar.vvp] \
        [file join $dir amp_sar.sv] 2>@1} err]} { fail "iverilog failed on amp_sar.sv: [lindex [split $err \n] 0]" }

# Timing (ns)
set t_tgt7   20.0
set t_step   20.0
set edges    [list $t_tgt7 40]
for {set k 2} {$k <= 8} {incr k} { lappend edges [expr {40 + $t_step * ($k - 1)}] }
set t_off    [expr {[lindex $edges end] + 0.5}]
set w_start  33.0
set w_deton  [expr {[lindex $edges end] - 7.0}]
# VTUNE points after DET_EN = 0: {name level window-start}; each ramp starts when the previous window ends
set points [list [list c $vc 192] [list lo $vlo 209] [list q1 $vq1 225] [list q3 $vq3 243] [list hi $vhi 259]]
set t_stop 265
set wlen 5.0

proc bits {code n} {
    set l {}
    for {set i [expr {$n-1}]} {$i >= 0} {incr i -1} { lappend l [expr {($code >> $i) & 1}] }
    return $l
}
proc pwl_pulses {times width} {
    set s "pwl(0 0"
    foreach t $times { append s " [expr {$t}]n 0 [expr {$t + 0.03}]n {vdd} [expr {$t + $width}]n {vdd} [expr {$t + $width + 0.03}]n 0" }
    return "$s)"
}
proc head {f title} {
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
    puts $f "ikick outn outp pulse(0 2m 50p 20p 20p 100p 1)"
}
proc meas_window {f name t0} {
    global wlen
    set t1 [expr {$t0 + $wlen}]
    puts $f "meas tran ta_$name when vd=0 rise=1 from=${t0}n to=${t1}n"
    puts $f "meas tran tb_$name when vd=0 rise=21 from=${t0}n to=${t1}n"
    puts $f "meas tran vx_$name max vd from=${t0}n to=${t1}n"
    puts $f "meas tran vn_$name min vd from=${t0}n to=${t1}n"
    puts $f "meas tran id_$name avg i(vdd) from=${t0}n to=${t1}n"
    puts $f "echo RESULT f_$name \$&ta_$name \$&tb_$name"
    puts $f "echo RESULT v_$name \$&vx_$name \$&vn_$name"
    puts $f "echo RESULT i_$name \$&id_$name"
}
# One band's deck.
proc band_deck {band} {
    global dir vdd vlo vc vhi edges t_off w_start w_deton points t_stop t_tgt7
    set name band$band
    set f [open [file join $dir $name.sp] w]
    head $f "band $band: TGT 7 check, AMP_START, amplitude search, window at DET_EN 0"
    set i 3; foreach x [bits $band 4] { puts $f "vb$i b$i 0 {vdd*$x}"; incr i -1 }
    # VTUNE: centre, then the points after DET_EN = 0, each reached by a 1 ns ramp
    set pw "pwl(0 $vc"
    set prev $vc
    set tprev [expr {[lindex $points 0 2] + 5.0}]
    foreach p [lrange $points 1 end] {
        lassign $p - lev t0
        append pw " ${tprev}n $prev [expr {$tprev + 1.0}]n $lev"
        set prev $lev
        set tprev [expr {$t0 + 5.0}]
    }
    append pw ")"
    puts $f "vt vt 0 $pw"
    puts $f "vden den 0 pwl(0 {vdd} ${t_off}n {vdd} [expr {$t_off + 0.05}]n 0)"
    puts $f "* TGT 7 (111) until the TGT 7 check, then TGT 3 (011)"
    puts $f "vtg2 tg2 0 pwl(0 {vdd} [expr {$t_tgt7 + 0.5}]n {vdd} [expr {$t_tgt7 + 0.55}]n 0)"
    puts $f "vtg1 tg1 0 {vdd}"
    puts $f "vtg0 tg0 0 {vdd}"
    set cmp {}
    foreach e $edges { lappend cmp [expr {$e - 2.0}] }
    # no comparator clock before the search's first decision except the TGT 7 check
    set cmp [lreplace $cmp 1 1]
    puts $f "vclk clk 0 [pwl_pulses $cmp 1.0]"
    puts $f "vstep step 0 [pwl_pulses $edges 1.0]"
    puts $f "xamp outp outn a5 a4 a3 a2 a1 a0 tg2 tg1 tg0 den clk hi vdet 0 amp_reader"
    puts $f "* the logic's search order (bench model of the sequencer's calibration step), Icarus in d_cosim"
    puts $f ".model sar_adc adc_bridge(in_low={0.5*vdd-0.01} in_high={0.5*vdd+0.01} rise_delay=1p fall_delay=1p)"
    puts $f ".model sar_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)"
    puts $f ".model sar d_cosim(simulation=\"ivlng\" sim_args=\[\"[file join $dir amp_sar.vvp]\"\] delay=10p)"
    puts $f "asar_in \[step hi\] \[step_d hi_d\] sar_adc"
    puts $f "asar \[step_d hi_d\] \[t7_d err_d done_d a5_d a4_d a3_d a2_d a1_d a0_d\] sar"
    puts $f "asar_out \[t7_d err_d done_d a5_d a4_d a3_d a2_d a1_d a0_d\] \[t7 aerr done a5 a4 a3 a2 a1 a0\] sar_dac"
    foreach n {t7 aerr done} { puts $f "r$n $n 0 100k" }
    puts $f ".control"
    puts $f "option method=trap"
    puts $f "tran 4p ${t_stop}n 0 3.9973p"
    puts $f "let vd = v(outp)-v(outn)"
    puts $f "let dd = v(xamp.ref)-v(xamp.envs)"
    puts $f "meas tran m7 avg dd from=[expr {$t_tgt7 - 5}]n to=[expr {$t_tgt7 - 2}]n"
    puts $f "echo RESULT m7 \$&m7"
    set tend [expr {$t_stop - 1.0}]
    foreach n {t7 aerr done a5 a4 a3 a2 a1 a0} {
        puts $f "meas tran d_$n find v($n) at=${tend}n"
        puts $f "echo RESULT d_$n \$&d_$n"
    }
    meas_window $f start $w_start
    meas_window $f deton $w_deton
    foreach p $points { lassign $p pn - t0; meas_window $f $pn $t0 }
    puts $f ".endc"
    puts $f ".end"
    close $f
    return $name
}
# The settling check: band 7 at AMP_START, DET_EN 0, VTUNE at the centre, f at 10 ns and at 100 ns.
proc settle_deck {} {
    global dir amp_start vc
    set name settle
    set f [open [file join $dir $name.sp] w]
    head $f "band 7 at AMP_START, f at 10 ns and after 100 ns"
    set i 3; foreach x [bits 7 4] { puts $f "vb$i b$i 0 {vdd*$x}"; incr i -1 }
    set i 5; foreach x [bits $amp_start 6] { puts $f "va$i a$i 0 {vdd*$x}"; incr i -1 }
    puts $f "vt vt 0 $vc"
    puts $f "xamp outp outn a5 a4 a3 a2 a1 a0 0 0 0 0 0 hi vdet 0 amp_reader"
    puts $f ".control"
    puts $f "option method=trap"
    puts $f "tran 4p 111n 0 3.9973p"
    puts $f "let vd = v(outp)-v(outn)"
    meas_window $f early 10
    meas_window $f late 105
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
            set pid [exec sh -c "cd '$dir' && ngspice -b '$n.sp' > '$n.log' 2>&1; echo \$? > '$n.rc'" &]
            lappend ::shells $pid
            lappend running $n
        }
        after 500
        set still {}
        foreach n $running {
            if {[file exists [file join $dir $n.rc]]} {
                set fh [open [file join $dir $n.rc]]; set rc [string trim [read $fh]]; close $fh
                if {$rc eq ""} { lappend still $n; continue }
                if {$rc != 0} { fail "ngspice exited $rc on $n (see [file join $dir $n.log])" }
            } else { lappend still $n }
        }
        set running $still
    }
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
                if {![string is double -strict $x] || $x != $x || abs($x) > 1e6} { fail "a measure in $name is not a number: $line" }
            }
            dict set res [lindex $line 1] $vals
        }
    }
    return $res
}
proc fwin {res name} {
    lassign [dict get $res f_$name] ta tb
    if {$tb <= $ta} { fail "no 20 cycles in window $name" }
    return [expr {20.0 / ($tb - $ta) / 1e9}]
}
proc vwin {res name} { lassign [dict get $res v_$name] x n; return [expr {$x - $n}] }

set names {}
for {set b 0} {$b < $nbands} {incr b} { lappend names [band_deck $b] }
lappend names [settle_deck]
run_all $names

set need [list m7 d_t7 d_aerr d_done d_a5 d_a4 d_a3 d_a2 d_a1 d_a0]
foreach w [concat start deton c lo q1 q3 hi] { lappend need f_$w v_$w i_$w }
for {set b 0} {$b < $nbands} {incr b} {
    set r [results band$b]
    foreach k $need { if {![dict exists $r $k]} { fail "band $b: no result $k" } }
    set code 0
    foreach n {a5 a4 a3 a2 a1 a0} { set code [expr {2 * $code + ([dict get $r d_$n] > 0.5 * $vdd)}] }
    set cal($b) $code
    set done($b) [expr {[dict get $r d_done] > 0.5 * $vdd}]
    if {!$done($b)} { fail "band $b: the amplitude search did not finish" }
    set aerr($b) [expr {[dict get $r d_aerr] > 0.5 * $vdd}]
    set t7($b)   [expr {[dict get $r d_t7] > 0.5 * $vdd}]
    set m7($b)   [expr {[dict get $r m7] * 1e3}]
    foreach w {start deton c lo q1 q3 hi} {
        set F($b,$w) [fwin $r $w]; set V($b,$w) [vwin $r $w]
    }
    set idd($b) [expr {-[lindex [dict get $r i_c] 0] * 1e3}]
}
set r [results settle]
set f10 [fwin $r early]; set f100 [fwin $r late]

# Tables (no '=')
puts [format "# vco bench at VDD %.2f V: window %.3f..%.3f V, AMP_START %d, TGT 3, search every [format %.0f $t_step] ns" $vdd $vlo $vhi $amp_start]
puts "# band | f (GHz) at VTUNE lo q1 c q3 hi | Vpp at lo c hi | code | f, Vpp at AMP_START | DET on shift (MHz) | idd (mA)"
for {set b 0} {$b < $nbands} {incr b} {
    puts [format "# %2d | %.4f %.4f %.4f %.4f %.4f | %.3f %.3f %.3f | %2d%s | %.4f %.3f | %+.2f | %.3f" $b \
        $F($b,lo) $F($b,q1) $F($b,c) $F($b,q3) $F($b,hi) $V($b,lo) $V($b,c) $V($b,hi) $cal($b) \
        [expr {$aerr($b) ? " AMP_ERR" : ""}] $F($b,start) $V($b,start) [expr {($F($b,deton) - $F($b,c)) * 1e3}] $idd($b)]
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
