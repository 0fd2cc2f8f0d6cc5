# The loop bench's own part (benches/loop.tcl loop): channel 26 transmit on transistors.
#   measure the blocks on transistors at the corner signoff gives, fit the behavioural VCO and dividers,
#   settle the behavioural loop at channel 26 transmit, then run the whole transistor deck for ten
#   reference cycles started in lock: prints pfd_error_ns and power_mw.
namespace eval loopbench {}

proc loopbench::main {cfg} {
    global ch tref window root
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
