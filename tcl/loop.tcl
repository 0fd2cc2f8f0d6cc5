# The loop and model benches (one script, two benches).
#   tclsh tcl/loop.tcl loop    measure the blocks on transistors at the corner signoff gives, fit the
#                              behavioural VCO and dividers, settle the behavioural loop at channel 26
#                              transmit, then run the whole transistor deck for ten reference cycles
#                              started in lock: prints pfd_error_ns and power_mw
#   tclsh tcl/loop.tcl model   (not built yet) the same measurements and fit, then the model's cold start
# Reads SIGNOFF_HEADER (models, corner), SIGNOFF_NETLIST (the cells) and works in SIGNOFF_DIR.
# Any failed simulation or measure ends the bench with a one-line reason and no figure.
package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here meas.tcl]
source [file join $here loopdecks.tcl]

proc fail {msg} {
    puts stderr "loop bench: $msg"
    exit 1
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set (run under signoff)" }
    return $::env($name)
}

# Channel 26 transmit: LO 2.480 GHz, VCO 4.960 GHz, N = 24.80.
set ch(name)    ch26_tx
set ch(n)       24.80
set ch(frac)    [expr {int(round(0.80 * (1 << 20)))}]
set ch(fvco)    [expr {2 * $ch(n) * 100e6}]
set tref        10e-9
set window      {0.4 1.4}

proc main {mode} {
    global ch tref window root
    if {$mode ni {loop model}} { fail "mode must be loop or model, not '$mode'" }
    set cfg [dict create \
        header  [need_env SIGNOFF_HEADER] \
        netlist [need_env SIGNOFF_NETLIST] \
        dir     [need_env SIGNOFF_DIR] \
        vdd     [need_env SIGNOFF_VDD] \
        corner  [need_env SIGNOFF_CORNER] \
        root    $root]
    if {$mode eq "model"} { fail "the model bench (cold start through the model) is not built yet" }

    # 1. The VCO on transistors, loaded by the dividers: the band search at the window centre,
    #    then the tuning curve of the band nearest the channel at its calibrated amplitude code.
    lassign [loopdecks::band_search $cfg $ch(fvco)] band fband vband
    set amp   [loopdecks::amp_estimate $vband]
    puts "band $band chosen; amplitude code $amp for [set loopdecks::amp_target] Vpp"
    # Verify after calibration, as the sequencer does: the amplitude code moves f (its push), so if the
    # channel now lies outside the band's window, step the band toward it and calibrate again.
    set lo [expr {[lindex $window 0] - 0.9}]
    set hi [expr {[lindex $window 1] - 0.9}]
    set target [expr {$ch(fvco) / 1e9}]
    for {set step 0} {1} {incr step} {
        set tune [loopdecks::tuning $cfg $band $amp]
        set fit  [loopdecks::fit_vco $tune]
        set flo  [meas::polyval [dict get $fit coef] $lo]
        set fhi  [meas::polyval [dict get $fit coef] $hi]
        if {$target >= $flo && $target <= $fhi} break
        if {$step >= 2} { error "band $band covers [format %.4f $flo]..[format %.4f $fhi] GHz, not $target GHz, after $step steps" }
        set band [expr {$target < $flo ? $band - 1 : $band + 1}]
        if {$band < 0 || $band > 15} { error "no band reaches $target GHz inside the window" }
        set vband [lindex [loopdecks::band_at $cfg $band] 1]
        set amp [loopdecks::amp_estimate $vband]
        puts "verify: the channel is outside the window after calibration; band $band, amplitude code $amp"
    }
    set vlock [meas::polysolve [dict get $fit coef] $target $lo $hi]
    set vlock [expr {$vlock + 0.9}]
    lassign [dict get $fit coef] c0 c1 c2 c3
    set x [expr {$vlock - 0.9}]
    set klock [expr {1e3 * ($c1 + 2 * $c2 * $x + 3 * $c3 * $x * $x)}]
    puts "band $band: VTUNE for $ch(fvco) Hz is [format %.4f $vlock] V; gain there [format %.1f $klock] MHz/V at the VCO, [format %.1f [dict get $fit kvco_min_mhz]] to [format %.1f [dict get $fit kvco_max_mhz]] over the window"

    # 2. The dividers on transistors: ratio, modulus and delay from the VCO to FDIV.
    set div [loopdecks::dividers $cfg $ch(fvco)]

    # 3. The behavioural loop, fitted, settled at channel 26 transmit.
    set settled [loopdecks::settle_model $cfg $fit $div $vlock]

    # 4. The whole transistor deck for ten reference cycles from lock.
    set res [loopdecks::transistor_loop $cfg $band $amp $settled]
    meas::figure pfd_error_ns [expr {[dict get $res pfd_error] * 1e9}]
    meas::figure power_mw     [expr {[dict get $res power] * 1e3}]
}

if {[catch {main [lindex $argv 0]} err]} { fail $err }
