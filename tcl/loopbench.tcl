# The loop bench's own part (benches/loop.tcl loop): channel 26 transmit on transistors.
#   measure the blocks on transistors at the corner signoff gives, fit the behavioural VCO, dividers,
#   pump and filter, settle the behavioural loop at channel 26 transmit, then run the whole transistor
#   deck from that lock once: ten reference cycles (pfd_error_ns, power_mw), a 1 ns step of REF and ten
#   more cycles. The model is run from the transistors' own state at the step (the filter's three
#   nodes, the divider's phase against REF, the MASH's place in its sequence), stepped and unstepped;
#   step_error_pct is the largest difference between the transistors' VTUNE cycle means after the step
#   and the stepped model's, as a share of the model's largest response (stepped minus unstepped).
# The VCO's band, calibration and tuning runs use the spur bench's deck, benches/spur/vco.sp: the tank
# with everything on its nets, without the MMD, PFD, pump, filter and bias (6.6 s a run against 22 s for
# the whole chain, benches/loop/chain.sp); the closed run is the whole pll_top.
# The tuning window is the corner's own, TUNE_LO..TUNE_HI = 2/9..7/9 of SIGNOFF_VDD.
namespace eval loopbench {}

proc loopbench::main {cfg} {
    global ch tref
    set t_start [clock milliseconds]
    set loopdecks::vco_template benches/spur/vco.sp
    lassign [loopdecks::window $cfg] lo hi vc
    set target [expr {$ch(fvco) / 1e9}]
    puts [format "window %.4f..%.4f V, centre %.4f V (2/9, 7/9 and 1/2 of VDD %.3f V)" $lo $hi $vc [dict get $cfg vdd]]

    # 1. The VCO on transistors, loaded by the dividers, in the sequencer's order: amplitude calibration
    #    at the middle band from AMP_START; band search at that code with VTUNE parked at the window
    #    centre; calibration again in the chosen band; then the verify races at the target plus and minus
    #    half a band step (f at the centre with the calibrated code within half a step of the channel),
    #    stepping the band toward the channel if either fails, at most once (a second failure is BAND_ERR).
    # the dividers deck (independent of the band) runs beside the band search
    set divjob [loopdecks::dividers_start $cfg $ch(fvco)]
    lassign [loopdecks::calibrate $cfg 8 $loopdecks::amp_start] amp f8 v8
    puts "band 8: the band search runs at amplitude code $amp (its first try, band 8 at that code, is the calibration's last run)"
    lassign [loopdecks::band_search $cfg $ch(fvco) $amp [list 8 [list $f8 $v8]]] band fband vband bstep
    set half [expr {0.5 * $bstep}]
    puts [format "band %d chosen (%.4f GHz at the centre at code %d); band step %.1f MHz, race offset %.1f MHz" \
              $band [expr {$fband / 1e9}] $amp [expr {$bstep / 1e6}] [expr {$half / 1e6}]]
    lassign [loopdecks::calibrate $cfg $band $amp $vband] amp fc vcal
    lassign [loopdecks::verify $cfg $ch(fvco) $band $amp $fc $vcal $half] band amp fc vcal
    set rc [list $fc $vcal]
    # (the dividers deck is done by now; waiting for it here keeps two runs at most during the tuning)
    set div [loopdecks::dividers_result $cfg $divjob]
    set tune [loopdecks::tuning $cfg $band $amp [dict create [format %.4f $vc] $rc]]
    set fit  [loopdecks::fit_vco $tune]
    set flo  [meas::polyval [dict get $fit coef] [expr {$lo - 0.9}]]
    set fhi  [meas::polyval [dict get $fit coef] [expr {$hi - 0.9}]]
    if {$target < $flo || $target > $fhi} {
        error "band $band covers [format %.4f $flo]..[format %.4f $fhi] GHz inside the window, not $target GHz (TUNE_LO or TUNE_HI at lock)"
    }
    set vlock [expr {[meas::polysolve [dict get $fit coef] $target [expr {$lo - 0.9}] [expr {$hi - 0.9}]] + 0.9}]
    lassign [dict get $fit coef] c0 c1 c2 c3
    set x [expr {$vlock - 0.9}]
    set klock [expr {1e3 * ($c1 + 2 * $c2 * $x + 3 * $c3 * $x * $x)}]
    set icp [lindex $loopdecks::icp_table $band]
    puts [format "band %d: VTUNE for %.0f Hz is %.4f V (%+.0f mV from the centre, %.0f %% of the half window); gain there %.1f MHz/V at the VCO, %.1f to %.1f over the window, window mean %.1f; ICP code %d from the table" \
              $band $ch(fvco) $vlock [expr {1e3 * ($vlock - $vc)}] [expr {100 * ($vlock - $vc) / ($hi - $vc)}] \
              $klock [dict get $fit kvco_min_mhz] [dict get $fit kvco_max_mhz] [dict get $fit kvco_mean_mhz] $icp]

    # 2. The pump at the table's code and the filter at this corner (the dividers on transistors, their
    #    ratio, modulus and delays, and REF's buffer ran beside the band search).
    set blk [loopdecks::blocks $cfg $icp $vlock]
    puts [format "Icp x Kvco,I at the lock point: %.0f uA x %.1f MHz/V = %.2f of the filter's design point (100 uA x 60 MHz/V)" \
              [expr {1e6 * [dict get $blk icp]}] [expr {0.5 * $klock}] \
              [expr {[dict get $blk icp] * 0.5 * $klock / (100e-6 * 60)}]]

    # 3. The behavioural loop, fitted, settled at channel 26 transmit: the transistor run's start.
    set settled [loopdecks::settle_model $cfg $fit $div $blk $vlock]

    # 4. The whole transistor deck from lock: ten locked cycles, the 1 ns step, ten more cycles.
    set t_tr [clock milliseconds]
    set res [loopdecks::transistor_loop $cfg $band $amp $icp $settled [dict get $div tbuf]]
    puts [format "transistor run took %.1f min; the bench so far %.1f min" \
              [expr {([clock milliseconds] - $t_tr) / 60000.0}] [expr {([clock milliseconds] - $t_start) / 60000.0}]]
    puts [format "lock: band %d, VTUNE %.4f V (window %.3f..%.3f V, centre %.3f V)" $band [dict get $res vtune] $lo $hi $vc]

    # 5. The model from the transistors' state at the step, stepped and unstepped. The response of each
    #    is taken against the unstepped model run (its own drift and the MASH's ripple on the cycle means
    #    come off); the difference of the two is the transistors' cycle means less the stepped model's.
    set mod [loopdecks::model_from_state $cfg $fit $div $blk $res]
    set k 1
    foreach o [dict get $mod offsets] {
        puts [format "model from the step state, cycle %d after the step: DIV - REF %+.4f ns" $k [expr {$o * 1e9}]]
        incr k
    }
    set tresp {}
    set mresp {}
    foreach a [dict get $res step_means] b [dict get $mod model_step] u [dict get $mod model_nostep] {
        lappend tresp [expr {$a - $u}]
        lappend mresp [expr {$b - $u}]
    }
    puts [format "step after %d locked cycles; response over %d REF cycles after it (REF-cycle means of VTUNE less the unstepped model's from the same state):" \
              $loopdecks::step_pre $loopdecks::step_post]
    set k 1
    foreach a $tresp m $mresp {
        puts [format "step cycle %2d: transistors %+8.2f mV, model %+8.2f mV" $k [expr {1e3 * $a}] [expr {1e3 * $m}]]
        incr k
    }
    set err [meas::step_error_pct $tresp $mresp]
    meas::figure pfd_error_ns   [expr {[dict get $res pfd_error] * 1e9}]
    meas::figure power_mw       [expr {[dict get $res power] * 1e3}]
    meas::figure step_error_pct $err
}
