#!/usr/bin/env tclsh
# vco phase noise at 1 MHz, isf and .noise, model/pn_isf.py
# prints pn_1mhz_dbc referred to 4.9 GHz, doc/notes/noise.md
package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl modeldecks.tcl]
source [file join $root tcl vconoise.tcl]

set amp_start 44        ;# AMP_START
set amp_target 1.2      ;# calibration target, TGT 3
set f_target 4.96e9     ;# channel 26 transmit at the VCO
set f_ref 4.9e9         ;# row carrier
set q_kick 10e-15       ;# about 2 % of the tank charge
set n_kick 48           ;# 24 differential, 24 common
set t_kick0 12e-9       ;# first kick
set t_space 2.5e-9      ;# kick spacing
set n_bias 16           ;# noise bias points

proc fail {msg} { puts "pn: $msg"; exit 1 }
foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { fail "$v is not set (run under signoff)" }
}
set dir [file normalize $::env(SIGNOFF_DIR)]
file mkdir $dir
set vdd $::env(SIGNOFF_VDD)
if {![string is double -strict $vdd] || $vdd < 1.5 || $vdd > 2.0} { fail "SIGNOFF_VDD is '$vdd'" }
set vc [expr {$vdd / 2.0}]
set cfg [dict create dir $dir header $::env(SIGNOFF_HEADER) netlist $::env(SIGNOFF_NETLIST) vdd $vdd]
set t0_bench [clock milliseconds]

# cell text and lc_vco body
if {[catch {modeldecks::netlist_text $::env(SIGNOFF_NETLIST)} ntext]} { fail "cannot read the netlist: $ntext" }
foreach cell {coil lc_vco amp_reader div2} {
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $ntext]} { fail "no cell $cell in the bench's netlist" }
}
# lc_vco instances, coil and wiring
if {[catch {vconoise::cells $cfg} cl]} { fail $cl }
foreach k {flat inner lcoil rcoil wires} { set $k [dict get $cl $k] }

proc codes {band amp} {
    set l {}
    set i 3; foreach x [modeldecks::bits $band 4] { lappend l "vb$i b$i 0 {vdd*$x}"; incr i -1 }
    set i 5; foreach x [modeldecks::bits $amp 6] { lappend l "va$i a$i 0 {vdd*$x}"; incr i -1 }
    return [join $l \n]
}
# loaded vco deck
proc vco_deck {title band amp extra control} {
    global vc wires
    return [join [list "* pn bench run: $title" \
        ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" \
        "vdd vdd 0 {vdd}" "vt vt 0 $vc" [codes $band $amp] \
        "xcoil outp outn 0 coil" \
        "xvco outp outn vt b3 b2 b1 b0 a5 a4 a3 a2 a1 a0 vdd 0 lc_vco" \
        "* the detector off (DET_EN 0, clock low), as in lock" \
        "xamp outp outn a5 a4 a3 a2 a1 a0 0 0 0 0 0 hi vdd 0 amp_reader" \
        "* next stage: div2, EN high" "xdiv2 outp outn ip in qp qn vdd vdd 0 div2" \
        "* wiring on OUTP/OUTN, from spice/pll_top.spice" {*}$wires \
        "* start the oscillation with a differential kick" "ikick outn outp pulse(0 2m 50p 20p 20p 100p 1)" \
        $extra ".control" "option method=trap" $control "echo katydid run complete" ".endc" ".end"] \n]
}

# channel band at the calibrated code
proc point_deck {band amp} {
    set name b${band}_a$amp
    set ctl [join {
        "tran 3.9973p 10n 0 3.9973p"
        "let vd = v(outp) - v(outn)"
        "let ta = -1" "let tb = -1" "let vx = -99" "let vn = 99"
        "meas tran ta when vd=0 rise=1 from=5.2n"
        "meas tran tb when vd=0 rise=17 from=5.2n"
        "meas tran vx max vd from=8n to=10n"
        "meas tran vn min vd from=8n to=10n"
        "echo RESULT $&ta $&tb $&vx $&vn"} \n]
    modeldecks::queue_deck $::cfg $name [vco_deck "band $band, AMP $amp, 10 ns" $band $amp "" $ctl]
    return $name
}
proc point_result {name} {
    if {[catch {modeldecks::deck_log $::cfg $name} log]} { fail $log }
    if {![regexp {RESULT (\S+) (\S+) (\S+) (\S+)} $log -> ta tb vx vn]} { fail "$name: no result line" }
    foreach x [list $ta $tb $vx $vn] { if {![string is double -strict $x]} { fail "$name: '$x' is not a number" } }
    if {$ta <= 0 || $tb <= $ta || $vx < -90 || $vn > 90 || $vx - $vn < 0.1} { fail "$name: no oscillation measured" }
    return [list [expr {16.0 / ($tb - $ta)}] [expr {$vx - $vn}]]
}
proc run_points {pairs} {
    set names {}
    foreach p $pairs { lappend names [point_deck {*}$p] }
    if {[catch {modeldecks::run_all} err]} { fail $err }
    set out {}
    foreach p $pairs n $names {
        lassign [point_result $n] f v
        puts [format "band %2d at AMP %2d, VTUNE %.3f V: %.4f GHz, %.3f Vpp" {*}$p $::vc [expr {$f / 1e9}] $v]
        lappend out [list $f $v]
    }
    return $out
}
proc code_for {amp vpp} { return [expr {max(1, min(63, int(round($amp * $::amp_target / $vpp))))}] }

# bands 0 and 15 to 1.2 Vpp
proc at_target {runs} {
    lassign [lindex $runs end] a2 f2 v2
    if {[llength $runs] < 2} { return [list $a2 $f2] }
    lassign [lindex $runs end-1] a1 f1 v1
    if {abs($v2 - $v1) < 1e-3} { return [list $a2 $f2] }
    set u [expr {($::amp_target - $v1) / ($v2 - $v1)}]
    return [list [expr {$a1 + $u * ($a2 - $a1)}] [expr {$f1 + $u * ($f2 - $f1)}]]
}
lassign [run_points [list [list 0 $amp_start] [list 15 $amp_start]]] r0 r15
set hist(0) [list [list $amp_start {*}$r0]]; set hist(15) [list [list $amp_start {*}$r15]]
for {set k 0} {$k < 3} {incr k} {
    set pairs {}
    foreach b {0 15} {
        lassign [lindex $hist($b) end] a f v
        set next [code_for $a $v]
        if {abs($v - $amp_target) > 0.05 * $amp_target && $next != $a && [lsearch -index 0 $hist($b) $next] < 0} { lappend pairs [list $b $next] }
    }
    if {[llength $pairs] == 0} break
    foreach p $pairs r [run_points $pairs] { lappend hist([lindex $p 0]) [list [lindex $p 1] {*}$r] }
}
lassign [at_target $hist(0)] a0t f0t
lassign [at_target $hist(15)] a15t f15t
# band code from C linear in band
set x [expr {15.0 * (1.0 / ($f0t * $f0t) - 1.0 / ($f_target * $f_target)) / (1.0 / ($f0t * $f0t) - 1.0 / ($f15t * $f15t))}]
set b1 [expr {max(0, min(15, int(round($x))))}]
set b2 [expr {$x > $b1 ? min(15, $b1 + 1) : max(0, $b1 - 1)}]
if {$b2 == $b1} { set b2 [expr {$b1 == 0 ? 1 : 14}] }
set code [expr {max(1, min(63, int(round($a0t + ($a15t - $a0t) * $b1 / 15.0))))}]
puts [format "at 1.2 Vpp: band 0 %.4f GHz (code %.1f), band 15 %.4f GHz (code %.1f); band for %.3f GHz by the bank's capacitance: %.2f; bands %d and %d at AMP %d" \
          [expr {$f0t / 1e9}] $a0t [expr {$f15t / 1e9}] $a15t [expr {$f_target / 1e9}] $x $b1 $b2 $code]
lassign [run_points [list [list $b1 $code] [list $b2 $code]]] r1 r2
set band [expr {abs([lindex $r1 0] - $f_target) <= abs([lindex $r2 0] - $f_target) ? $b1 : $b2}]
set runs [list [list $code {*}[expr {$band == $b1 ? $r1 : $r2}]]]
set step [expr {abs($f15t - $f0t) / 15.0}]
# calibration and verify
proc calibrate {band runs} {
    for {set k 0} {$k < 4} {incr k} {
        lassign [lindex $runs end] a f v
        if {abs($v - $::amp_target) <= 0.05 * $::amp_target} break
        set next [code_for $a $v]
        if {$next == $a || [lsearch -index 0 $runs $next] >= 0} break
        lappend runs [list $next {*}[lindex [run_points [list [list $band $next]]] 0]]
    }
    # run nearest 1.2 Vpp
    set best [lindex $runs 0]
    foreach r $runs { if {abs([lindex $r 2] - $::amp_target) < abs([lindex $best 2] - $::amp_target)} { set best $r } }
    return $best
}
lassign [calibrate $band $runs] code fb vb
if {abs($fb - $f_target) > 0.5 * $step} {
    set nb [expr {$fb < $f_target ? min(15, $band + 1) : max(0, $band - 1)}]
    puts [format "verify: band %d at AMP %d is %+.1f MHz from %.3f GHz (half a band step %.1f MHz): band %d" \
              $band $code [expr {($fb - $f_target) / 1e6}] [expr {$f_target / 1e9}] [expr {0.5 * $step / 1e6}] $nb]
    if {$nb != $band} {
        set band $nb
        lassign [calibrate $band [list [list $code {*}[lindex [run_points [list [list $band $code]]] 0]]]] code fb vb
    }
}
if {abs($vb - $amp_target) > 0.1 * $amp_target} { fail [format "band %d: no code within 10 %% of %.1f Vpp (%.3f Vpp at AMP %d)" $band $amp_target $vb $code] }
puts [format "channel 26's band: %d at AMP %d (%.4f GHz, %.3f Vpp at the window centre after 10 ns)" $band $code [expr {$fb / 1e9}] $vb]

# impulse sensitivity
set per [expr {1.0 / $fb}]
set nper [expr {max(1, round($t_space / $per))}]
set kicks {}
for {set k 0} {$k < $n_kick} {incr k} {
    set type [expr {$k % 2 ? "c" : "d"}]
    set t [expr {$t_kick0 + $k * $nper * $per + ($k / 2) * $per / ($n_kick / 2)}]
    lappend kicks [list $t $type]
}
set t_stop [expr {[lindex $kicks end 0] + $nper * $per + 0.2e-9}]
proc pwl_kicks {kicks type} {
    set ipk [expr {2.0 * $::q_kick / 4e-12}]
    set s "pwl(0 0"
    foreach k $kicks {
        lassign $k t ty
        if {$ty ne $type} continue
        append s [format " %.6fn 0 %.6fn %.6g %.6fn 0" [expr {$t * 1e9}] [expr {$t * 1e9 + 0.002}] $ipk [expr {$t * 1e9 + 0.004}]]
    }
    return "$s)"
}
set savelist "v(outp) v(outn)"
foreach n $inner { append savelist " v(xvco.$n)" }
foreach run {ref kick} {
    set extra ""
    if {$run eq "kick"} {
        set extra [join [list "* differential kicks: +q into OUTP, -q into OUTN" "ikd outn outp [pwl_kicks $kicks d]" \
                             "* common kicks: +q into each" "ikcp 0 outp [pwl_kicks $kicks c]" "ikcn 0 outn [pwl_kicks $kicks c]"] \n]
    }
    set ctl [join [list "save $savelist" [format "tran 3.9973p %.6gn 0 3.9973p" [expr {$t_stop * 1e9}]] \
                       "set wr_singlescale" "set wr_vecnames" "wrdata $run.txt $savelist"] \n]
    modeldecks::queue_deck $cfg $run [vco_deck "band $band, AMP $code, $run run" $band $code $extra $ctl]
}
set t1 [clock milliseconds]
if {[catch {modeldecks::run_all} err]} { fail $err }
foreach run {ref kick} { if {[catch {modeldecks::deck_log $cfg $run} err]} { fail $err } }
set fk [open [file join $dir kicks.txt] w]
puts $fk "# time_s type (d: +q into OUTP and -q into OUTN; c: +q into both); q = $q_kick C"
foreach k $kicks { puts $fk [format "%.9e %s" {*}$k] }
close $fk
puts [format "ISF transients (reference and kicked, %.0f ns each, side by side) took %.0f s" [expr {$t_stop * 1e9}] [expr {([clock milliseconds] - $t1) / 1000.0}]]

# bias points and .noise
set isf [file join $root model pn_isf.py]
set cmd [list python3 $isf points --ref [file join $dir ref ref.txt] --before $t_kick0 --n $n_bias --inner {*}$inner]
if {[catch {exec {*}$cmd 2>@1} out]} { fail "pn_isf.py points: [lindex [split [string trim $out] \n] end]" }
set bias {}
foreach line [split $out \n] {
    if {[lindex $line 0] eq "POINT"} { lappend bias [lrange $line 1 end] }
}
if {[llength $bias] != $n_bias} { fail "pn_isf.py points gave [llength $bias] bias points, not $n_bias" }
set body [list "* pn bench: lc_vco's instances, frozen at bias points of the cycle (.noise)" \
    ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" \
    "vdd vdd 0 {vdd}" "vt vt 0 $vc" [codes $band $code] "* lc_vco's body, its inner nodes at top level" {*}$flat \
    "* OUTP and OUTN held: the noise currents into these sources are the tank's noise sources" \
    "vfp outp 0 dc $vc" "vfn outn 0 dc $vc"]
foreach n $inner { lappend body "vf_$n f_$n 0 dc $vc" "* held for the operating point, open at the noise frequencies" "lf_$n f_$n $n 1e3" }
lappend body "* differential part (i_P - i_N)/2 and common part (i_P + i_N)/2 of the noise currents, 1 V/A" \
    "bd nd 0 v = 0.5*(i(vfp) - i(vfn))" "bc nc 0 v = 0.5*(i(vfp) + i(vfn))" \
    "vdum dum 0 dc 0 ac 1" "rdum dum 0 1k" ".control"
set f0s [format %.6g $fb]
foreach p $bias {
    lassign $p j th vp vn
    set vin [lrange $p 4 end]
    lappend body "alter vfp dc = $vp" "alter vfn dc = $vn"
    foreach n $inner v $vin { lappend body "alter vf_$n dc = $v" }
    foreach o {d c} {
        lappend body "noise v(n$o) vdum dec 1 1e4 1e6" "setplot noise1" \
            "let s1 = onoise_spectrum\[0\]" "let s2 = onoise_spectrum\[1\]" "let s3 = onoise_spectrum\[2\]" \
            "echo NOISELF $j $o \$&s1 \$&s2 \$&s3" "destroy all" \
            "noise v(n$o) vdum lin 2 $f0s [format %.6g [expr {1.001 * $fb}]]" "setplot noise1" \
            "let s4 = onoise_spectrum\[0\]" "echo NOISEF0 $j $o \$&s4" "destroy all"
    }
}
lappend body "echo katydid run complete" ".endc" ".end"
modeldecks::queue_deck $cfg noise [join $body \n]
set t2 [clock milliseconds]
if {[catch {modeldecks::run_all} err]} { fail $err }
if {[catch {modeldecks::deck_log $cfg noise} nlog]} { fail $nlog }
set fn [open [file join $dir noise.txt] w]
puts $fn "# point part S(10 kHz) S(100 kHz) S(1 MHz) S(f0): short-circuit noise current, A/sqrt(Hz)"
set nn 0
foreach line [split $nlog \n] {
    if {[lindex $line 0] eq "NOISELF"} { set lf([lindex $line 1],[lindex $line 2]) [lrange $line 3 end] }
    if {[lindex $line 0] eq "NOISEF0"} { set hf([lindex $line 1],[lindex $line 2]) [lindex $line 3] }
}
foreach p $bias {
    set j [lindex $p 0]
    foreach o {d c} {
        if {![info exists lf($j,$o)] || ![info exists hf($j,$o)] || [llength $lf($j,$o)] != 3} { fail "the noise deck printed no $o noise at point $j" }
        puts $fn "$j $o $lf($j,$o) $hf($j,$o)"; incr nn
    }
}
close $fn
if {$nn != 2 * $n_bias} { fail "the noise deck printed $nn lines, not [expr {2 * $n_bias}]" }
puts [format ".noise at %d bias points took %.0f s" $n_bias [expr {([clock milliseconds] - $t2) / 1000.0}]]

# estimate
set cmd [list python3 $isf estimate --ref [file join $dir ref ref.txt] --kick [file join $dir kick kick.txt] \
             --kicks [file join $dir kicks.txt] --noise [file join $dir noise.txt] --before $t_kick0 \
             --temp $::env(SIGNOFF_TEMP) --lcoil $lcoil --rcoil $rcoil --fref $f_ref]
if {[catch {exec {*}$cmd 2>@1} out]} { fail "pn_isf.py estimate: [lindex [split [string trim $out] \n] end]" }
puts $out
puts [format "band = %d" $band]
puts [format "amp_code = %d" $code]
puts [format "pn bench took %.0f s" [expr {([clock milliseconds] - $t0_bench) / 1000.0}]]
