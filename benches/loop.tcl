# loop, model and amperr benches
# usage: tclsh benches/loop.tcl loop|model|amperr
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

# channel 26 transmit, or ch11_rx from KATYDID_CHANNEL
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
