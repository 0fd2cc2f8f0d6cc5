# The loop, model and amperr benches (one script, three benches).
#   tclsh benches/loop.tcl loop    measure the blocks on transistors at the corner signoff gives, fit the
#                              behavioural VCO and dividers, settle the behavioural loop at channel 26
#                              transmit, then run the whole transistor deck once from that lock: ten
#                              reference cycles (pfd_error_ns, power_mw), a 1 ns REF step and ten more,
#                              against the model run from the transistors' state at the step
#                              (step_error_pct)
#   tclsh benches/loop.tcl model   the same measurements at the corner, the fit, then the model's cold start
#                              (tcl/modelbench.tcl)
#   tclsh benches/loop.tcl amperr  the amplitude path at the middle band on transistors, its fit, and the
#                              model's cold start at TGT 7 to the first calibration's end: amp_error_flag
#                              (tcl/amperrbench.tcl)
# The loop mode's steps are in tcl/loopbench.tcl, the model mode's in tcl/modelbench.tcl.
# Reads SIGNOFF_HEADER (models, corner), SIGNOFF_NETLIST (the cells) and works in SIGNOFF_DIR.
# Any failed simulation or measure ends the bench with a one-line reason and no figure.
package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
foreach f {meas.tcl loopdecks.tcl loopbench.tcl modelbench.tcl amperrbench.tcl} { source [file join $root tcl $f] }

proc fail {msg} {
    puts stderr "loop bench: $msg"
    exit 1
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set (run under signoff)" }
    return $::env($name)
}

# The channel: channel 26 transmit (LO 2.480 GHz, VCO 4.960 GHz, N = 24.80), the one the rows are about.
# KATYDID_CHANNEL=ch11_rx (`make ch11`) runs the loop bench at channel 11 receive instead: LO 2.403 GHz
# (2405 MHz less the 2 MHz IF), VCO 4.806 GHz, N = 24.03, the lowest LO and the smallest fraction.
array set channels {ch26_tx 24.80 ch11_rx 24.03}
set ch(name)    ch26_tx
if {[info exists ::env(KATYDID_CHANNEL)] && $::env(KATYDID_CHANNEL) ne ""} { set ch(name) $::env(KATYDID_CHANNEL) }
if {![info exists channels($ch(name))]} {
    puts stderr "loop bench: KATYDID_CHANNEL '$ch(name)' is not one of [lsort [array names channels]]"
    exit 1
}
set ch(n)       $channels($ch(name))
set ch(frac)    [expr {int(round(($ch(n) - 24) * (1 << 20)))}]
set ch(fvco)    [expr {2 * $ch(n) * 100e6}]
set tref        10e-9

proc main {mode} {
    global ch tref root
    if {$mode ni {loop model amperr}} { fail "mode must be loop, model or amperr, not '$mode'" }
    set cfg [dict create \
        header  [need_env SIGNOFF_HEADER] \
        netlist [need_env SIGNOFF_NETLIST] \
        dir     [need_env SIGNOFF_DIR] \
        vdd     [need_env SIGNOFF_VDD] \
        corner  [need_env SIGNOFF_CORNER] \
        temp    [need_env SIGNOFF_TEMP] \
        root    $root]
    if {$mode eq "loop"} {
        puts [format "channel %s: N = %.2f, VCO %.4f GHz, frac word %d" $ch(name) $ch(n) [expr {$ch(fvco) / 1e9}] $ch(frac)]
        loopbench::main $cfg
    } elseif {$mode eq "model"} {
        modelbench::main $cfg
    } else {
        amperrbench::main $cfg
    }
}

if {[catch {main [lindex $argv 0]} err]} { fail $err }
