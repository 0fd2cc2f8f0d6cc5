# selftest bench, under signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_DIR)
# cases at 2.403 GHz (slowest CLK), doc/notes/monitor.md
package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
foreach f {meas.tcl loopdecks.tcl} { source [file join $root tcl $f] }

proc fail {msg} {
    puts stderr "selftest bench: $msg"
    exit 1
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set (run under signoff)" }
    return $::env($name)
}

# reset and start one REF cycle each: EN 22 ns, DONE 182 ns, read 186 ns
set rst_cyc  1
set start_at 1
set tread    186e-9
set tstop    188e-9
set f_lo     2.403e9
set f_slow   1.8e9

# line sources
proc line_sources {kind skew} {
    set clk {pulse(0 {vdd} %s {tr} {tr} {per/2-tr} %s)}
    set ip [format $clk {{0.25*per}} {{per}}]
    set in [format $clk {{0.75*per}} {{per}}]
    set qp [format $clk "{0.5*per+$skew/360*per}" {{per}}]
    set qn [format $clk "{1.0*per+$skew/360*per}" {{per}}]
    switch -- $kind {
        skew     { }
        qstuck   { set qp 0; set qn {{vdd}} }
        qthird   { set qp [format $clk {{0.5*per}} {{3*per}}]; set qn [format $clk {{2.0*per}} {{3*per}}] }
        imissing { set ip 0; set in {{vdd}} }
        loslow   { }
        default  { error "unknown case kind $kind" }
    }
    return [join [list "vsip sip 0 $ip" "vsin sin 0 $in" "vsqp sqp 0 $qp" "vsqn sqn 0 $qn"] \n]
}

proc case_start {cfg name what kind skew} {
    global root rst_cyc start_at tread tstop f_lo f_slow
    set dir [loopdecks::rundir $cfg $name 1]
    set vvp [file join $dir iqmon_cosim.vvp]
    if {[catch {exec iverilog -g2012 -s iqmon_cosim -P iqmon_cosim.RST_CYC=$rst_cyc -P iqmon_cosim.START_AT=$start_at \
                    -o $vvp [file join $root tb iqmon_cosim.sv] [file join $root rtl iq_mon.sv] \
                    [file join $root rtl sync2.sv] 2>@1} out]} {
        error "the logic did not compile: [string range $out 0 200]"
    }
    set deck [string map [list @NAME@ $name @WHAT@ $what @HEADER@ [dict get $cfg header] \
                  @NETLIST@ [dict get $cfg netlist] @SOURCES@ [line_sources $kind $skew] @VVP@ $vvp \
                  @TSTOP@ [format %.4e $tstop] @TREAD@ [format %.4e $tread]] [loopdecks::template case.sp benches/selftest]]
    set deck [string map [list @FLO@ [expr {$kind eq "loslow" ? $f_slow : $f_lo}] \
                  @VMID@ [expr {0.5 * [dict get $cfg vdd]}]] $deck]
    return [loopdecks::start $cfg $name $deck 1]
}

# meas values, each name required
proc measures {name ltext names} {
    set d [dict create]
    foreach line [split $ltext \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> n v] && [string is double -strict $v]} { dict set d $n $v }
    }
    foreach n $names {
        if {![dict exists $d $n]} { error "$name: the log has no value for $n" }
    }
    return $d
}

# logic outputs at the end of a case
proc case_result {cfg name h} {
    set ltext [loopdecks::finish $h]
    set bits {r7 r6 r5 r4 r3 r2 r1 r0 valid flag done}
    set d [measures $name $ltext [concat $bits en_max en_at_end cnti_pp cntq_pp t_en t_done]]
    dict for {n v} $d {
        if {[catch {expr {abs($v) < 1e30}} ok] || !$ok} { error "$name: $n is not a finite number ($v)" }
    }
    set half [expr {0.5 * [dict get $cfg vdd]}]
    set b [dict create]
    foreach n [concat $bits en_at_end] {
        set v [dict get $d $n]
        if {abs($v - $half) < 0.25 * $half} { error "$name: $n ends at [format %.3f $v] V, neither 0 nor 1" }
        dict set b $n [expr {$v > $half}]
    }
    if {[dict get $d en_max] < $half} { error "$name: EN never rose" }
    if {![dict get $b done]} { error "$name: DONE is low at the end of the run (no reading)" }
    if {[dict get $b en_at_end]} { error "$name: EN is still high after DONE" }
    set code 0
    foreach n {r7 r6 r5 r4 r3 r2 r1 r0} { set code [expr {($code << 1) | [dict get $b $n]}] }
    if {$code >= 128} { incr code -256 }
    return [dict create reading $code valid [dict get $b valid] flag [dict get $b flag] \
                cnti_pp [dict get $d cnti_pp] cntq_pp [dict get $d cntq_pp] \
                en_done_ns [expr {([dict get $d t_done] - [dict get $d t_en]) * 1e9}]]
}

proc main {} {
    global root
    set cfg [dict create header [need_env SIGNOFF_HEADER] netlist [need_env SIGNOFF_NETLIST] \
                 dir [need_env SIGNOFF_DIR] vdd [need_env SIGNOFF_VDD] root $root]
    set cases {
        late5    {skew  5 "Q 5 degrees late"}
        early5   {skew -5 "Q 5 degrees early"}
        late1    {skew  1 "Q 1 degree late"}
        early1   {skew -1 "Q 1 degree early"}
        qstuck   {qstuck 0 "Q stuck (LO_QP low, LO_QN high)"}
        qthird   {qthird 0 "Q at a third of the I frequency"}
        imissing {imissing 0 "I stuck (LO_IP low, LO_IN high), Q running"}
        loslow   {loslow 0 "I and Q in quadrature at 1.8 GHz, too slow for the window"}
    }
    set t0 [clock milliseconds]
    set names [dict keys $cases]
    set res [dict create]
    while {[llength $names] > 0} {
        set hs {}
        foreach name [lrange $names 0 1] {
            lassign [dict get $cases $name] kind skew what
            lappend hs $name [case_start $cfg $name $what $kind $skew]
        }
        foreach {name h} $hs { dict set res $name [case_result $cfg $name $h] }
        set names [lrange $names 2 end]
    }
    dict for {name r} $res {
        set what [lindex [dict get $cases $name] 2]
        set sw [format "CNT_I swing %.2f V, CNT_Q swing %.2f V, EN to DONE %.1f ns" [dict get $r cnti_pp] \
                    [dict get $r cntq_pp] [dict get $r en_done_ns]]
        if {[dict get $r valid]} {
            puts [format "case %-8s (%s): reading %+.3f degrees (D = %+d), VALID 1, FLAG %d; %s" $name $what \
                      [expr {[dict get $r reading] / 8.0}] [dict get $r reading] [dict get $r flag] $sw]
        } else {
            puts [format "case %-8s (%s): invalid (VALID 0, FLAG %d), no angle; %s" $name $what [dict get $r flag] $sw]
        }
    }
    foreach name {late5 early5 late1 early1} {
        if {![dict get $res $name valid]} { error "$name reads invalid: no reading for a clean skew" }
    }
    puts [format "selftest bench: %.1f min for the eight cases" [expr {([clock milliseconds] - $t0) / 60000.0}]]
    meas::figure late_deg  [expr {[dict get $res late5 reading] / 8.0}]
    meas::figure early_deg [expr {[dict get $res early5 reading] / 8.0}]
    meas::figure gain [expr {([dict get $res late5 reading] - [dict get $res early5 reading]) / 80.0}]
    meas::figure late1_deg  [expr {[dict get $res late1 reading] / 8.0}]
    meas::figure early1_deg [expr {[dict get $res early1 reading] / 8.0}]
    meas::figure flags_5deg [expr {[dict get $res late5 flag] + [dict get $res early5 flag]}]
    meas::figure flags_1deg [expr {[dict get $res late1 flag] + [dict get $res early1 flag]}]
    meas::figure garbled_rejected [expr {!([dict get $res qstuck valid]) + !([dict get $res qthird valid])}]
    meas::figure i_missing_rejected [expr {!([dict get $res imissing valid])}]
    meas::figure slow_lo_rejected [expr {!([dict get $res loslow valid])}]
}

if {[catch {main} err]} { fail $err }
