# amperr bench, cold start at TGT 7 to the first calibration's end
# prints amp_error_flag; other lines carry no '='
source [file join [file dirname [info script]] modeldecks.tcl]
namespace eval amperrbench {
    variable chan 26            ;# channel 26 transmit
    variable codes {16 40 48 63}
    # scheduled end, 17.4 us needed
    variable tstop 20e-6
    variable t_after 0.1e-6
}

proc amperrbench::num {x {fmt %.4g}} { return [format $fmt $x] }

proc amperrbench::main {cfg} {
    global root
    variable chan; variable codes; variable tstop; variable t_after
    set t0 [clock milliseconds]
    set vdd [dict get $cfg vdd]
    set corner [dict get $cfg corner]
    set mid $modeldecks::band_mid
    set t3 $modeldecks::tgt_product
    set t7 $modeldecks::tgt_test
    set vmid [expr {0.5 * $vdd}]

    # transistors, band 8
    puts "transistor runs at $corner, VDD $vdd V: band $mid, VTUNE $vmid V, DET_EN 1: the search at TGT $t3, and AMP [join $codes {, }] (TGT $t3; TGT $t7 at code 63)"
    set ::modeldecks::points {}
    modeldecks::search_start $cfg s3 $mid $t3
    set pts {}
    foreach a $codes { lappend pts [dict create vtune $vmid amp $a det 1 tgt [expr {$a == 63 ? $t7 : $t3}]] }
    modeldecks::tank_deck $cfg swing$mid $mid $pts
    modeldecks::run_all
    set sw [modeldecks::tank_results $cfg swing$mid $pts]
    modeldecks::keep_points $mid swing $sw
    foreach d $::modeldecks::points {
        if {[dict get $d f] <= 0} { puts "  (band $mid does not oscillate at AMP [dict get $d amp]: the fits leave it out)" }
    }
    lassign [modeldecks::threshold_from_search $modeldecks::search(s3,steps)] vth3 reach3 lo3 hi3
    if {!$reach3} { error "the search at TGT $t3 found AMP_HI 0 at every code (up to [num $lo3] Vpp)" }
    set los [expr {$lo3 eq "" ? "no code" : "[num $lo3] Vpp"}]
    puts "detector at TGT $t3 (band $mid, transistors): AMP_HI 0 at $los, 1 at [num $hi3] Vpp; threshold [num $vth3] Vpp (no bearing on a TGT $t7 run)"
    set p63 [lindex $sw end]
    set v63 [dict get $p63 vpp]
    if {![dict get $p63 hi]} {
        set vth7 [expr {$v63 + 0.1}]
        puts "detector at TGT $t7, code 63, band $mid (transistors): [num $v63] Vpp, AMP_HI 0: out of reach; model threshold [num $vth7] Vpp (0.1 V above it)"
    } else {
        puts "detector at TGT $t7, code 63, band $mid (transistors): [num $v63] Vpp, AMP_HI 1: reachable; the logic's search at TGT $t7 on transistors follows"
        modeldecks::search_start $cfg s7 $mid $t7
        modeldecks::run_all
        lassign [modeldecks::threshold_from_search $modeldecks::search(s7,steps)] vth7 reach7 lo7 hi7
        if {!$reach7} { error "the TGT $t7 search found AMP_HI 0 at every code though code 63 read 1" }
        set los [expr {$lo7 eq "" ? "no code" : "[num $lo7] Vpp"}]
        puts "detector at TGT $t7 (band $mid, transistors): AMP_HI 0 at $los, 1 at [num $hi7] Vpp; threshold [num $vth7] Vpp"
    }

    # fit
    set swing [modeldecks::fit_swing_model $cfg [list $mid]]
    set A {}; set y {}
    set osc {}
    foreach d $::modeldecks::points { if {[dict get $d f] > 0} { lappend osc $d } }
    foreach d $osc {
        set dd [expr {[dict get $d vpp] - 1.2}]
        lappend A [list 1.0 $dd [expr {$dd * $dd}]]
        set w [expr {2 * acos(-1) * [dict get $d f]}]
        lappend y [expr {1e15 / ($w * $w * $modeldecks::lhenry)}]
    }
    lassign [modeldecks::lsq $A $y] cb ka1 ka2
    set tank [dict create lnh [expr {$modeldecks::lhenry * 1e9}] vc $vmid va 1.2 cv1 0.0 cv2 0.0 cv3 0.0 ka1 $ka1 ka2 $ka2 ka3 0.0 cdet 0.0]
    for {set b 0} {$b < 16} {incr b} { dict set tank cb_$b $cb }
    set worst 0.0; set sworst 0.0
    foreach d $osc {
        set fm [modeldecks::model_f $tank $swing $mid $vmid [dict get $d amp] 1]
        set worst [expr {max($worst, abs($fm - [dict get $d f]))}]
        set sworst [expr {max($sworst, abs([modeldecks::model_swing $swing $mid [dict get $d amp]] - [dict get $d vpp]))}]
    }
    lassign [modeldecks::model_code $swing $mid $vth7] code7 reach7m
    puts "model fit at $corner (band $mid, [llength $osc] transistor points that oscillate)"
    puts "  swing: Vpp is vm (1 - exp(-(AMP - a0)/ac)); vm [num [dict get $swing vm0]] V, a0 [num [dict get $swing a00]], ac [num [dict get $swing ac0]]; within [format %.0f [expr {1e3 * $sworst}]] mV of every point"
    puts "  tank: f is 1/(2 pi sqrt(L C)), L [dict get $tank lnh] nH; C is [num $cb] + [num $ka1] d + [num $ka2] d2 fF, d the swing less 1.2 Vpp, the detector on; f within [format %.2f [expr {$worst / 1e6}]] MHz of every point"
    puts "  detector: AMP_HI is 1 when Vpp > [num $vth7] V at TGT $t7; the model's swing at code 63 is [num [modeldecks::model_swing $swing $mid 63]] Vpp, so the model's search [expr {$reach7m ? "reaches TGT $t7 at code $code7" : "reaches no code at TGT $t7"}]"
    puts "  stands in, and bears on nothing before the first race: every band's swing and C are band $mid's; the varactor is flat (cv 0) and the swing does not follow VTUNE (sv 0), since VT_HOLD parks VTUNE near the centre where band $mid was measured; the detector's load is inside C (every point has it on, as the calibration does)"
    # rest of the loop, design values
    set params [dict create fref 100e6 t_div 150e-12 t_dly 1.5e-9 t_fdly 1.5e-9 t_pfd 10e-12 t_rst 290e-12 t_det 0.1e-9 \
        t_cp 20e-12 t_after $t_after tstop $tstop vth3 [num $vth3] vth7 [num $vth7] \
        icp0 70e-6 icp1 18.57e-6 cp_mm 0 vcp_lo 0.1 vcp_hi [expr {$vdd - 0.1}] \
        vpark $vmid rpark 2.5e3 vpark0 $vmid gpark0 0 \
        vwin_lo [num [expr {2.0 * $vdd / 9}]] vwin_hi [num [expr {7.0 * $vdd / 9}]] \
        c1f 3e-12 r2f 18e3 c2f 60e-12 r3f 5e3 c3f 1.5e-12]
    set n0 14
    puts "  stands in (design values, not measured here): pump 70..200 uA, park VDD/2 behind 2.5 kohm, window 2/9..7/9 VDD, filter 18 k, 60 p, 3 p, 5 k, 1.5 p, PFD reset 0.3 ns, REF_DLY and FDIV_DLY 1.5 ns, divider delay 150 ps, first FDIV edge on the ${n0}th I edge; the run ends before the divider is first released, which the bench checks (no FDIV edge)"
    puts "transistor runs and fit took [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"

    # cold start at TGT 7
    set osdi [file join [dict get $cfg dir] vco_lc.osdi]
    if {[catch {exec openvaf [file join $root model vco_lc.va] -o $osdi 2>@1} out]} {
        error "the Verilog-A VCO did not compile: [string range $out 0 200]"
    }
    set t1 [clock milliseconds]
    modeldecks::coldstart_deck $cfg cs_tgt7 $chan 1 $t7 $n0 $params [dict merge $tank $swing] $osdi cal0
    modeldecks::run_all
    set r [modeldecks::cal0_results $cfg cs_tgt7]
    puts "cold start at TGT $t7 (channel $chan transmit, model) took [format %.0f [expr {([clock milliseconds] - $t1) / 1000.0}]] s"
    set te [dict get $r te]
    if {$te <= 0} { error "cs_tgt7: BIAS_EN never rose (the logic was not enabled)" }
    if {[dict get $r t_det_on] <= 0} { error "cs_tgt7: DET_EN never rose by [format %.1f [expr {[dict get $r tend] * 1e6}]] us" }
    set toff [dict get $r t_det_off]
    if {$toff <= 0} { error "cs_tgt7: the first calibration did not end by [format %.1f [expr {[dict get $r tend] * 1e6}]] us (DET_EN still on)" }
    if {[dict get $r t_fdiv] > 0} { error "cs_tgt7: an FDIV edge at [format %.3f [expr {[dict get $r t_fdiv] * 1e6}]] us: the divider ran, and the stand-ins bear on the run" }
    set us [list [expr {($toff - $te) * 1e6}] [expr {([dict get $r tend] - $te) * 1e6}]]
    set bmin [dict get $r band_min]; set bmax [dict get $r band_max]
    if {$bmin < 0 || $bmax < 0} { error "cs_tgt7: the BAND measure found nothing" }
    if {abs($bmin - $mid) > 0.01 || abs($bmax - $mid) > 0.01} {
        error "cs_tgt7: BAND moved before the run's end (from [num $bmin] to [num $bmax]): the model needs more than band $mid"
    }
    set ae [dict get $r amp_err]
    if {$ae} {
        set tae [dict get $r t_amp_err]
        if {$tae <= 0} { error "cs_tgt7: AMP_ERR is 1 at the run's end but its rise was not found" }
        if {abs($tae - $toff) > 10e-9} { error "cs_tgt7: AMP_ERR rose at [num [expr {$tae * 1e6}]] us, not at the first calibration's end ([num [expr {$toff * 1e6}]] us)" }
        set bae [dict get $r band_at_amp_err]
        if {$bae < 0 || abs($bae - $mid) > 0.01} { error "cs_tgt7: BAND read [num $bae] when AMP_ERR rose" }
        puts "cold start at TGT $t7: AMP_ERR rose [format %.3f [expr {($tae - $te) * 1e6}]] us after enable, as the first calibration ended at code [dict get $r amp]; BAND $mid when it rose, and BAND $mid from enable to the run's end ([format %.3f [lindex $us 1]] us): no band had moved"
    } else {
        puts "cold start at TGT $t7: the first calibration ended [format %.3f [lindex $us 0]] us after enable at code [dict get $r amp] without AMP_ERR; BAND $mid from enable to the run's end ([format %.3f [lindex $us 1]] us): no band had moved"
    }
    puts "amperr bench at $corner took [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
    meas::figure amp_error_flag $ae
}
