# The iq and monitor benches (one script, two benches), on the deck benches/iq/lo_chain.sp: div2 driven from
# the VCO's tank impedance (1.2 Vpp differential at 4.88 GHz behind 184 ohm a side, with the VCO-to-divider
# wire), loaded by lo_buf through the top level's wires, the mixer load (150 fF + 21 fF of LO line on each LO
# output) and the iq_monitor cell.
#   tclsh benches/iq.tcl iq        the monitor off (EN = 0, its controls low): after the start-up, the I/Q
#                                  error at the mixer inputs by tcl/iq.tcl over the measured LO cycles
#   tclsh benches/iq.tcl monitor   the same circuit with the monitor on, run by the logic (tb/iqmon_cosim.sv
#                                  in d_cosim, compiled into the run folder): its four readings, and the
#                                  I/Q error measured as in iq mode over the readings' span
# signoff runs it once a corner, and for a samples = 30 row 30 times at tt with the kit's mismatch models
# and fixed seeds, all carried by $SIGNOFF_HEADER; the bench sets no seed and no temperature.
# Figures (iq): error_deg = |signed mean| (row iq_error_*), error_signed_deg, rise_deg, fall_deg, f_lo_ghz at
# the mixer inputs; div2_signed_deg, div2_rise_deg, div2_fall_deg: the same measurement on div2's CML outputs
# (IP - IN against QP - QN), the divider's share of the error.
# Reads SIGNOFF_HEADER, SIGNOFF_NETLIST and works in SIGNOFF_DIR. Any failed simulation or measure ends
# the bench with a one-line reason and no figure.
package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
foreach f {meas.tcl iq.tcl loopdecks.tcl} { source [file join $root tcl $f] }

set fvco    4.88e9  ;# the VCO at the middle of the channels (LO 2.44 GHz)
# iq mode: start-up, then the measured LO cycles
set t_start 10e-9   ;# lo_buf's AC coupling (100 fF x 51 kohm) and div2's latches settled
set n_meas  24      ;# whole LO cycles averaged (9.8 ns)

proc fail {msg} {
    puts stderr "iq bench: $msg"
    exit 1
}
proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set (run under signoff)" }
    return $::env($name)
}

# Whether a netlist (or a file it includes) defines a subcircuit.
proc netlist_has {file cell {depth 0}} {
    if {$depth > 3 || ![file readable $file]} { return 0 }
    set fh [open $file]; set txt [read $fh]; close $fh
    if {[regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $txt]} { return 1 }
    foreach {- inc} [regexp -all -inline -nocase {\.include\s+"?([^"\s]+)"?} $txt] {
        if {[netlist_has $inc $cell [expr {$depth + 1}]]} { return 1 }
    }
    return 0
}

# The deck, with the monitor's controls as given.
proc deck {cfg controls tstop save after} {
    global fvco
    set t [loopdecks::template lo_chain.sp benches/iq]
    if {[dict get $cfg monitor]} {
        set mon "xmon lo_ip lo_in lo_qp lo_qn en tap5 tap4 tap3 tap2 tap1 tap0 sel1 sel0 clk cmp cnt_i cnt_q vdd 0 iq_monitor"
    } else {
        set mon "* (no iq_monitor cell in the bench's netlist: the LO lines carry no monitor)"
    }
    return [string map [list @HEADER@ [dict get $cfg header] @NETLIST@ [dict get $cfg netlist] \
        @FVCO@ $fvco @MONITOR@ $mon @CONTROLS@ $controls @SAVE@ $save @AFTER@ $after \
        @TSTEP@ [format %.5g [expr {1.0 / $fvco / 50}]] @TSTOP@ [format %.5g $tstop] @WAVE@ lo.txt] $t]
}

proc iq_mode {cfg} {
    global t_start n_meas fvco
    set tlo [expr {2.0 / $fvco}]
    set tb [expr {$t_start + ($n_meas + 0.5) * $tlo}]
    set tstop [expr {$tb + 0.2e-9}]
    set controls "* monitor off: EN, TAP, SEL and CLK held low\n"
    foreach n {en tap5 tap4 tap3 tap2 tap1 tap0 sel1 sel0 clk} { append controls "v$n $n 0 0\n" }
    loopdecks::run $cfg iq [deck $cfg $controls $tstop "" ""]
    set wave [file join [dict get $cfg dir] lo.txt]
    set r [iq::from_file $wave $t_start $tb]
    # the same measurement on div2's CML outputs (IP - IN against QP - QN): the divider's share
    set rd [iq::from_file $wave $t_start $tb {v(ip) v(in) v(qp) v(qn)}]
    puts [format "# iq at %s: %d LO cycles from %.1f ns, period %.2f ps; rising %+.4f, falling %+.4f deg" \
        [dict get $cfg corner] [dict get $r cycles] [expr {$t_start * 1e9}] [expr {[dict get $r period_s] * 1e12}] \
        [dict get $r rise_deg] [dict get $r fall_deg]]
    meas::figure error_deg        [dict get $r error_deg]
    meas::figure error_signed_deg [dict get $r signed_deg]
    meas::figure rise_deg         [dict get $r rise_deg]
    meas::figure fall_deg         [dict get $r fall_deg]
    meas::figure f_lo_ghz         [expr {1e-9 / [dict get $r period_s]}]
    meas::figure div2_signed_deg  [dict get $rd signed_deg]
    meas::figure div2_rise_deg    [dict get $rd rise_deg]
    meas::figure div2_fall_deg    [dict get $rd fall_deg]
}

proc main {mode} {
    global root
    if {$mode ni {iq monitor}} { fail "mode must be iq or monitor, not '$mode'" }
    set cfg [dict create header [need_env SIGNOFF_HEADER] netlist [need_env SIGNOFF_NETLIST] \
        dir [file normalize [need_env SIGNOFF_DIR]] corner [need_env SIGNOFF_CORNER] root $root]
    file mkdir [dict get $cfg dir]
    foreach c {div2 lo_buf} {
        if {![netlist_has [dict get $cfg netlist] $c]} { fail "no $c cell in the bench's netlist" }
    }
    dict set cfg monitor [netlist_has [dict get $cfg netlist] iq_monitor]
    if {![dict get $cfg monitor]} {
        if {$mode eq "monitor"} { fail "no iq_monitor cell in the bench's netlist" }
        puts "# iq: no iq_monitor cell in the bench's netlist; the LO lines carry no monitor load"
    }
    if {$mode eq "iq"} { iq_mode $cfg } else { monitor_mode $cfg }
}

if {[catch {main [lindex $argv 0]} err]} { fail $err }
