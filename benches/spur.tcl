# reference spur at I, channel 26 transmit
# prints ref_dbc, doc/notes/spur.md
package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
foreach f {meas.tcl loopdecks.tcl} { source [file join $root tcl $f] }

proc fail {msg} {
    puts stderr "spur bench: $msg"
    exit 1
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set (run under signoff)" }
    return $::env($name)
}

# channel 26 transmit
set ch(name)    ch26_tx
set ch(n)       24.80
set ch(fvco)    [expr {2 * $ch(n) * 100e6}]
set tref        10e-9

namespace eval spur {
    variable th_open {0 -100}   ;# open-loop divider phases, ps
    variable nopen   6          ;# open-loop cycles
    variable nsettle 20         ;# settling cycles
    variable nmeas   10         ;# measured cycles
    variable nharm   5          ;# harmonics
    variable tmax    20e-12     ;# max step, 0.5 % charge at 10 ps
    variable t0      0.5e-9     ;# window start
}

# closed-loop deck
proc spur::deck {cfg kps vlock th0 icp ncyc wave} {
    variable tmax; variable t0
    global tref
    set codes [loopdecks::code_sources icp 3 $icp]
    set tstop [expr {$t0 + $ncyc * $tref + 0.2e-9}]
    return [string map [list @HEADER@ [dict get $cfg header] @NETLIST@ [dict get $cfg netlist] \
                            @KPS@ [format %.6e $kps] @VLOCK@ [format %.5f $vlock] @TH0@ [format %.3f $th0] \
                            @CODES@ $codes @TSTEP@ 5p @TSTOP@ [format %.4e $tstop] \
                            @TMAX@ [format %.3e $tmax] @WAVE@ $wave] \
                [loopdecks::template loop.sp benches/spur]]
}

# net pump charge a cycle
proc spur::charge {d a b} {
    variable t0
    global tref
    set t [dict get $d time]
    set i [dict get $d i(vcpm)]
    return [expr {[meas::average $t $i [expr {$t0 + $a * $tref}] [expr {$t0 + $b * $tref}]] * $tref}]
}

# lock phase, zero net charge
proc spur::lock_phase {cfg vlock icp} {
    variable th_open; variable nopen
    set hs {}
    foreach th $th_open k {a b} {
        lappend hs [list $th open_$k [loopdecks::start $cfg open_$k [deck $cfg 0 $vlock $th $icp $nopen open_$k.txt] 1]]
    }
    set q {}
    foreach h $hs {
        lassign $h th name hd
        loopdecks::finish $hd
        set d [meas::read_wrdata [file join [loopdecks::rundir $cfg $name 1] $name.txt]]
        set qc [charge $d [expr {$nopen - 4}] $nopen]
        puts [format "loop open, divider %+.1f ps on REF: the pump's net charge %+.3f fC a cycle" $th [expr {$qc * 1e15}]]
        lappend q $qc
    }
    lassign $th_open tha thb
    lassign $q qa qb
    # charge slope, about -Icp
    set slope [expr {($qb - $qa) / ($thb - $tha)}]
    set icp_nom [expr {(70 + 20 * $icp) * 1e-6}]
    if {$slope >= 0 || -$slope * 1e12 < 0.25 * $icp_nom} {
        error "no lock: the pump's charge does not fall as the divider leads ([format %.3g [expr {-$slope * 1e12}]] A against Icp [format %.3g $icp_nom] A)"
    }
    set th [expr {$tha - $qa / $slope}]
    puts [format "lock point: the pump's charge is zero with the divider %+.1f ps on REF (charge against phase %.1f uA)" \
              $th [expr {-$slope * 1e18}]]
    if {abs($th) > 5000} { error "no lock: the pump balances only with the divider [format %.0f $th] ps off REF, beyond half a cycle" }
    return $th
}

# closed loop
proc spur::closed {cfg kvco vlock th icp lo hi} {
    variable nsettle; variable nmeas; variable nharm; variable t0
    global ch tref
    set vdd [dict get $cfg vdd]
    # divider lead rate
    set kps [expr {1e12 * $kvco / (2 * $ch(n) * 100e6)}]
    set ncyc [expr {$nsettle + $nmeas}]
    loopdecks::run $cfg closed [deck $cfg $kps $vlock $th $icp [expr {$ncyc + 1}] closed.txt]
    set d [meas::read_wrdata [file join [dict get $cfg dir] closed.txt]]
    set t [dict get $d time]
    set ta [expr {$t0 + $nsettle * $tref}]
    set tb [expr {$ta + $nmeas * $tref}]
    # lock check
    set half [expr {0.5 * $vdd}]
    set ref [meas::crossings_in $t [dict get $d v(ref)] $half rise $ta $tb]
    set div [meas::crossings $t [dict get $d v(fdiv)] $half rise]
    if {[llength $ref] != $nmeas} { error "the closed run gave [llength $ref] REF edges in its $nmeas measured cycles" }
    if {[llength $div] < $ncyc} { error "no lock: the divider gave [llength $div] edges in $ncyc REF cycles" }
    set offs [meas::edge_offsets $ref $div $tref]
    set worst [meas::worst_offset $ref $div $tref]
    set vt [dict get $d v(vtune)]
    set vmean [meas::average $t $vt $ta $tb]
    set inet [expr {[charge $d $nsettle $ncyc] / $tref}]
    set icp_nom [expr {(70 + 20 * $icp) * 1e-6}]
    puts [format "closed loop, cycles %d..%d: DIV - REF %+.1f..%+.1f ps, VTUNE mean %.5f V (%+.2f mV from VLOCK), %.3f mV p-p, the pump's mean current %+.4f uA" \
              [expr {$nsettle + 1}] $ncyc [expr {1e12 * [tcl::mathfunc::min {*}$offs]}] [expr {1e12 * [tcl::mathfunc::max {*}$offs]}] \
              $vmean [expr {1e3 * ($vmean - $vlock)}] [expr {1e3 * [meas::pp $t $vt $ta $tb]}] [expr {1e6 * $inet}]]
    if {$worst >= 1e-9} { error "no lock: |DIV - REF| reaches [format %.3f [expr {$worst * 1e9}]] ns in the measured cycles (under 1 ns in lock)" }
    if {abs($inet) > 0.01 * $icp_nom} { error "no lock: the pump's mean current [format %.3g $inet] A is over 1 % of Icp ([format %.3g $icp_nom] A): the loop is still pulling" }
    if {$vmean < $lo || $vmean > $hi} { error "no lock: VTUNE's mean [format %.4f $vmean] V is outside the window [format %.3f $lo]..[format %.3f $hi] V" }
    set out {}
    for {set k 1} {$k <= $nharm} {incr k} {
        set a [meas::harmonic $t $vt $ta $tref $nmeas $k]
        if {!($a > 0)} { error "VTUNE's harmonic $k is [format %g $a] V: no spur can be taken from it" }
        set dbc [expr {20 * log10(0.5 * $kvco * $a / (2 * $k * 100e6))}]
        puts [format "VTUNE at %d x 100 MHz: %.3f uV; spur at I, %d x 100 MHz from the carrier: %.1f dBc" $k [expr {$a * 1e6}] $k $dbc]
        lappend out $dbc
    }
    return $out
}

proc spur::main {} {
    global ch root
    set t_start [clock milliseconds]
    set cfg [dict create header [need_env SIGNOFF_HEADER] netlist [need_env SIGNOFF_NETLIST] \
                 dir [need_env SIGNOFF_DIR] vdd [need_env SIGNOFF_VDD] corner [need_env SIGNOFF_CORNER] root $root]
    file mkdir [dict get $cfg dir]
    set loopdecks::vco_template benches/spur/vco.sp
    lassign [loopdecks::window $cfg] lo hi vc
    puts [format "corner %s: window %.4f..%.4f V, centre %.4f V" [dict get $cfg corner] $lo $hi $vc]

    # lock point
    set lp [loopdecks::lock_point $cfg $ch(fvco)]
    dict with lp {}
    puts [format "VCO measured in %.1f s" [expr {([clock milliseconds] - $t_start) / 1000.0}]]

    # lock phase and closed loop
    set th [lock_phase $cfg $vlock $icp]
    set spurs [closed $cfg $kvco $vlock $th $icp $lo $hi]
    puts [format "the bench took %.1f s" [expr {([clock milliseconds] - $t_start) / 1000.0}]]
    meas::figure ref_dbc [tcl::mathfunc::max {*}$spurs]
}

if {[catch {spur::main} err]} { fail $err }
