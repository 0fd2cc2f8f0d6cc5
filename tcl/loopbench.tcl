# loop bench, channel 26 transmit on transistors
# doc/notes/model.md
namespace eval loopbench {}

proc loopbench::main {cfg} {
    global ch tref
    set t_start [clock milliseconds]
    set loopdecks::vco_template benches/spur/vco.sp
    lassign [loopdecks::window $cfg] lo hi vc
    puts [format "window %.4f..%.4f V, centre %.4f V (2/9, 7/9 and 1/2 of VDD %.3f V)" $lo $hi $vc [dict get $cfg vdd]]

    # lock point, dividers beside the band search
    set divjob [loopdecks::dividers_start $cfg $ch(fvco)]
    set lp [loopdecks::lock_point $cfg $ch(fvco) {set div [loopdecks::dividers_result $cfg $divjob]}]
    dict with lp {}
    set klock [expr {$kvco / 1e6}]

    # pump and filter at the corner
    set blk [loopdecks::blocks $cfg $icp $vlock]
    puts [format "Icp x Kvco,I at the lock point: %.0f uA x %.1f MHz/V = %.2f of the filter's design point (100 uA x 60 MHz/V)" \
              [expr {1e6 * [dict get $blk icp]}] [expr {0.5 * $klock}] \
              [expr {[dict get $blk icp] * 0.5 * $klock / (100e-6 * 60)}]]

    # settled model
    set settled [loopdecks::settle_model $cfg $fit $div $blk $vlock]

    # transistor deck from lock
    set t_tr [clock milliseconds]
    set res [loopdecks::transistor_loop $cfg $band $amp $icp $settled $div]
    puts [format "transistor run took %.1f min; the bench so far %.1f min" \
              [expr {([clock milliseconds] - $t_tr) / 60000.0}] [expr {([clock milliseconds] - $t_start) / 60000.0}]]
    puts [format "lock: band %d, VTUNE %.4f V (window %.3f..%.3f V, centre %.3f V)" $band [dict get $res vtune] $lo $hi $vc]

    # model from the step state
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
