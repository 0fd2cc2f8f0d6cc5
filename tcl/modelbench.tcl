# model bench, cold start of every LO through the model
# prints lock_time_us and jitter_ps; other lines carry no '='
source [file join [file dirname [info script]] modeldecks.tcl]
source [file join [file dirname [info script]] vconoise.tcl]
namespace eval modelbench {
    variable tstop 110e-6       ;# past the 100 us limit
    variable t_after 2e-6       ;# stop after LOCK
    variable tie_v 0.030        ;# near tie
}

proc modelbench::num {x {fmt %.4g}} { return [format $fmt $x] }

# lock vtune by bisection
proc modelbench::lock_v {tank swing b a f vdd} {
    set lo 0.0; set hi $vdd
    set flo [expr {[modeldecks::model_f $tank $swing $b $lo $a 0] - $f}]
    set fhi [expr {[modeldecks::model_f $tank $swing $b $hi $a 0] - $f}]
    if {$flo * $fhi > 0} { return {} }
    for {set k 0} {$k < 40} {incr k} {
        set mid [expr {0.5 * ($lo + $hi)}]
        set fm [expr {[modeldecks::model_f $tank $swing $b $mid $a 0] - $f}]
        if {($fm < 0) == ($flo < 0)} { set lo $mid; set flo $fm } else { set hi $mid }
    }
    return [expr {0.5 * ($lo + $hi)}]
}

# band choice against the fitted tank
proc modelbench::band_choice {tank swing band a f vdd} {
    variable tie_v
    set vc [expr {0.5 * $vdd}]
    set best -1; set dbest 1e9
    for {set b 0} {$b < 16} {incr b} {
        set v [lock_v $tank $swing $b $a $f $vdd]
        set vl($b) $v
        if {$v ne "" && abs($v - $vc) < $dbest} { set best $b; set dbest [expr {abs($v - $vc)}] }
    }
    set parts {}
    foreach b [list [expr {$band - 1}] $band [expr {$band + 1}]] {
        if {$b < 0 || $b > 15} continue
        lappend parts [expr {$vl($b) eq "" ? "band $b none in 0..VDD" : "band $b [format %.3f $vl($b)] V"}]
    }
    if {$vl($band) eq ""} {
        set kind other
        set dmv "no lock point"
    } else {
        set d [expr {abs($vl($band) - $vc) - $dbest}]
        set kind [expr {$d <= 1e-9 ? "nearest" : ($d <= $tie_v ? "tie" : "other")}]
        set dmv "[format %.0f [expr {1e3 * $d}]] mV further from the centre than the nearest"
    }
    set what [dict get {nearest "the nearest band" tie "within 30 mV of the nearest" other "NOT the nearest"} $kind]
    return [list $kind "band choice: band $band at code $a, lock VTUNE [join $parts {, }]; nearest band $best ([format %.3f $vl($best)] V); $what ($dmv)"]
}

proc modelbench::main {cfg} {
    global root
    variable tstop; variable t_after
    set t0 [clock milliseconds]
    set vdd [dict get $cfg vdd]
    set corner [dict get $cfg corner]
    set mid $modeldecks::band_mid

    # transistor runs
    set m [modeldecks::measure $cfg]
    set div [dict get $m div]; set pump [dict get $m pump]; set pfd [dict get $m pfd]
    lassign [modeldecks::threshold_from_search $modeldecks::search(s3,steps)] vth3 reach3 lo3 hi3
    if {$reach3} {
        puts "detector at TGT $modeldecks::tgt_product (band $mid, transistors): AMP_HI 0 at [num $lo3] Vpp, 1 at [num $hi3] Vpp; threshold [num $vth3] Vpp"
    } else {
        puts "detector at TGT $modeldecks::tgt_product (band $mid, transistors): AMP_HI 0 up to code 63 ([num $lo3] Vpp): the target is not reached"
    }
    set swing [modeldecks::fit_swing_model $cfg [list 0 $mid 15]]
    # TGT 7 threshold, 0.1 V a step
    set vth7 [expr {$vth3 + 0.1 * ($modeldecks::tgt_test - $modeldecks::tgt_product)}]

    # tuning runs
    modeldecks::measure_tuning $cfg $swing [expr {$reach3 ? $vth3 : 99.0}]
    dict set swing sv [modeldecks::fit_sv $cfg]

    # fit
    lassign [modeldecks::fit_tank $cfg] tank used
    set worst 0.0; set wpt {}; set wtune 0.0
    foreach d $modeldecks::points {
        if {[dict get $d f] <= 0 || [dict get $d vpp] < 0.1} continue
        set fm [modeldecks::model_f $tank $swing [dict get $d band] [dict get $d vtune] [dict get $d amp] [dict get $d det]]
        set e [expr {abs($fm - [dict get $d f])}]
        if {$e > $worst} { set worst $e; set wpt $d }
        if {[dict get $d src] eq "tune"} { set wtune [expr {max($wtune, $e)}] }
    }
    set sworst 0.0
    foreach d $modeldecks::points {
        if {[dict get $d f] <= 0} continue
        set sm [modeldecks::model_swing $swing [dict get $d band] [dict get $d amp] [expr {[dict get $d vtune] - 0.5 * $vdd}]]
        set sworst [expr {max($sworst, abs($sm - [dict get $d vpp]))}]
    }
    set agree 0; set nagree 0
    foreach d $modeldecks::points {
        if {![dict get $d det] || [dict get $d tgt] != $modeldecks::tgt_product} continue
        incr nagree
        if {([dict get $d vpp] > $vth3) == [dict get $d hi]} { incr agree }
    }
    puts "model fit at $corner (transistor points: [llength $modeldecks::points], [llength $used] in the tank fit)"
    puts "  VCO: f is 1/(2 pi sqrt(L C)), L [dict get $tank lnh] nH (the coil)"
    puts "  C is C_band + cv1 x + cv2 x^2 + cv3 x^3 + ka1 d + ka2 d^2 + ka3 d^3 + cdet DET_EN, with x the VTUNE less [num [dict get $tank vc]] V and d the swing less [dict get $tank va] Vpp"
    set cbs {}; for {set b 0} {$b < 16} {incr b} { lappend cbs [format %.2f [dict get $tank cb_$b]] }
    puts "  C_band (fF), bands 0..15: $cbs"
    puts "  varactor cv1 [num [dict get $tank cv1]] fF/V, cv2 [num [dict get $tank cv2]] fF/V2, cv3 [num [dict get $tank cv3]] fF/V3"
    puts "  amplitude ka1 [num [dict get $tank ka1]] fF/V, ka2 [num [dict get $tank ka2]] fF/V2, ka3 [num [dict get $tank ka3]] fF/V3; detector load cdet [num [dict get $tank cdet]] fF"
    puts "  swing: Vpp is vm (1 - exp(-(AMP - a0)/ac)) (1 + sv x); vm [num [dict get $swing vm0]] + [num [dict get $swing vm1]] b + [num [dict get $swing vm2]] b2 V, a0 [num [dict get $swing a00]] + [num [dict get $swing a01]] b + [num [dict get $swing a02]] b2, ac [num [dict get $swing ac0]] + [num [dict get $swing ac1]] b + [num [dict get $swing ac2]] b2, sv [num [dict get $swing sv]] 1/V"
    puts "  model against every transistor point: f within [format %.2f [expr {$worst / 1e6}]] MHz (worst at band [dict get $wpt band], VTUNE [dict get $wpt vtune] V, AMP [dict get $wpt amp]), swing within [format %.0f [expr {1e3 * $sworst}]] mV; at the tuning points (each band at its calibrated code, DET_EN 0) f within [format %.2f [expr {$wtune / 1e6}]] MHz"
    puts "  detector: AMP_HI is 1 when Vpp > [num $vth3] V at TGT 3 (other TGT: the TGT 3 threshold + 0.1 V a step, a design value; every run here is at TGT 3); $agree of $nagree TGT-3 readings on transistors agree"
    # pump, Icp = icp0 + icp1 code
    set A {}; set k 0
    foreach i [dict get $pump icp] { lappend A [list 1.0 [expr {double($k)}]]; incr k }
    lassign [modeldecks::lsq $A [dict get $pump icp]] icp0 icp1
    set pw 0.0; set k 0
    foreach i [dict get $pump icp] { set pw [expr {max($pw, abs($icp0 + $icp1 * $k - $i) / $i)}]; incr k }
    set mmw 0.0; foreach x [dict get $pump mm] { if {abs($x) > abs($mmw)} { set mmw $x } }
    set icpl {}; foreach i [dict get $pump icp] { lappend icpl [format %.1f [expr {$i * 1e6}]] }
    puts "  pump: Icp (uA) codes 0..7: $icpl; Icp is [format %.2f [expr {$icp0 * 1e6}]] + [format %.3f [expr {$icp1 * 1e6}]] code uA, within [format %.2f [expr {100 * $pw}]] %; UP/DN mismatch up to [format %.2f [expr {100 * $mmw}]] %"
    set filt [dict get $pump filter]
    puts "  loop filter at $corner (AC, biased at [expr {0.5 * $vdd}] V): R2 [format %.2f [expr {[dict get $filt r2] * 1e-3}]] kohm, C2 [format %.2f [expr {[dict get $filt c2] * 1e12}]] pF, C1 [format %.3f [expr {[dict get $filt c1] * 1e12}]] pF, R3 [format %.3f [expr {[dict get $filt r3] * 1e-3}]] kohm, C3 [format %.3f [expr {[dict get $filt c3] * 1e12}]] pF (drawn 18 k, 60 p, 3 p, 5 k, 1.5 p)"
    set fargs {}
    foreach k {r2 c2 c1 r3 c3} { lappend fargs --$k [format %.6g [dict get $filt $k]] }
    set g0 [dict get $pump gpark0]
    puts "  park: [num [dict get $pump vpark]] V behind [num [dict get $pump rpark] %.0f] ohm with CP_EN 1; with CP_EN 0 (VT_HOLD 1) [expr {abs($g0) < 1e-9 ? "open ([num $g0] S)" : "[num [expr {1.0 / $g0}] %.0f] ohm to [num [dict get $pump vpark0]] V"}]; window comparator on CPOUT: TUNE_LO below [num [dict get $pump tune_lo]] V, TUNE_HI above [num [dict get $pump tune_hi]] V"
    set ck2div [dict get $div ck2div]
    set fi26 [expr {0.5 * 4.96e9}]
    set n0 [expr {int(round(([dict get $div latency] - $ck2div) * $fi26))}]
    if {$n0 < 4 || $n0 > 16} { error "the divider's first edge counts $n0 I edges after release (the model's divider takes 4..16)" }
    puts "  PFD: reset pulse [format %.3f [expr {[dict get $pfd reset_pulse] * 1e9}]] ns at zero offset, REF to UP [format %.1f [expr {[dict get $pfd clk_to_up] * 1e12}]] ps, REF_DLY [format %.3f [expr {[dict get $pfd ref_dly] * 1e9}]] ns behind REF, FDIV_DLY [format %.3f [expr {[dict get $pfd fdiv_dly] * 1e9}]] ns[expr {[dict get $pfd has_fdiv_dly] ? { behind FDIV} : { (the cell has no FDIV_DLY port: taken equal to REF_DLY)}}]"
    puts "  dividers: I edge to FDIV [format %.1f [expr {$ck2div * 1e12}]] ps (CK_MMD to FDIV), first FDIV edge on the ${n0}th I edge after release ([format %.3f [expr {[dict get $div latency] * 1e9}]] ns at 4.96 GHz)"
    # band centres and race offset
    set centres {}; set codes {}
    for {set b 0} {$b < 16} {incr b} {
        set code [lindex [modeldecks::model_code $swing $b [expr {$reach3 ? $vth3 : 99.0}]] 0]
        lappend codes $code
        lappend centres [modeldecks::model_f $tank $swing $b [expr {0.5 * $vdd}] $code 0]
    }
    set cl {}; foreach c $centres { lappend cl [format %.4f [expr {$c / 1e9}]] }
    puts "  band centres (GHz, VTUNE [expr {0.5 * $vdd}] V, each band at its calibrated code $codes): $cl"
    set steps {}
    foreach a [lrange $centres 0 end-1] b [lrange $centres 1 end] { lappend steps [format %.1f [expr {($b - $a) / 1e6}]] }
    set step [expr {([lindex $centres end] - [lindex $centres 0]) / 15.0}]
    set off [expr {0.5 * $step / [lindex $centres $mid]}]
    # RACE_OFS step
    set ofs_code [expr {int(round(0.5 * $step / (2 * 100e6 / 256.0)))}]
    set ofs_reset "not found"
    if {![catch {open [file join $root rtl ctrl_regs.sv]} fh]} {
        set rt [read $fh]; close $fh
        regexp {RACE_OFS_RESET\s*=\s*\d+'d(\d+)} $rt -> ofs_reset
    }
    puts "  band steps (MHz): $steps; mean [format %.1f [expr {$step / 1e6}]] MHz; race offset (half a mean step) [format %.3f [expr {100 * $off}]] % of f, [format %.2f [expr {256 * $off}]] FDIV periods in 256, RACE_OFS $ofs_code in the logic's steps of 0.78 MHz at the VCO (its reset value, which the cold start uses: $ofs_reset)"
    puts "transistor runs and fit took [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"

    # cold starts
    set osdi [file join [dict get $cfg dir] vco_lc.osdi]
    if {[catch {exec openvaf [file join $root model vco_lc.va] -o $osdi 2>@1} out]} {
        error "the Verilog-A VCO did not compile: [string range $out 0 200]"
    }
    # pfd switching
    set t_pfd 10e-12
    set t_rst [expr {max([dict get $pfd reset_pulse] - $t_pfd, 1e-12)}]
    set params [dict create fref 100e6 t_div [num $ck2div] t_dly [num [dict get $pfd ref_dly]] t_fdly [num [dict get $pfd fdiv_dly]] \
        t_pfd $t_pfd t_rst [num $t_rst] t_det 0.1e-9 \
        t_cp 20e-12 t_after $t_after tstop $tstop vth3 [num $vth3] vth7 [num $vth7] \
        icp0 [num $icp0] icp1 [num $icp1] cp_mm [num [lindex [dict get $pump mm] 0]] vcp_lo 0.1 vcp_hi [expr {$vdd - 0.1}] \
        vpark [num [dict get $pump vpark]] rpark [num [dict get $pump rpark]] \
        vpark0 [num [dict get $pump vpark0]] gpark0 [num [dict get $pump gpark0]] \
        vwin_lo [num [dict get $pump tune_lo]] vwin_hi [num [dict get $pump tune_hi]] \
        c1f [num [dict get $filt c1] %.6g] r2f [num [dict get $filt r2] %.6g] c2f [num [dict get $filt c2] %.6g] \
        r3f [num [dict get $filt r3] %.6g] c3f [num [dict get $filt c3] %.6g]]
    set vco [dict merge $tank $swing]
    set los {}
    for {set chan 11} {$chan <= 26} {incr chan} {
        foreach tx {0 1} {
            set name cs[format %02d $chan][expr {$tx ? "tx" : "rx"}]
            lappend los [list $name $chan $tx]
            modeldecks::coldstart_deck $cfg $name $chan $tx $modeldecks::tgt_product $n0 $params $vco $osdi lock
        }
    }
    set t1 [clock milliseconds]
    modeldecks::run_all
    puts "cold starts (32 runs, two at once) took [format %.0f [expr {([clock milliseconds] - $t1) / 1000.0}]] s"

    set vlo [expr {2.0 * $vdd / 9}]; set vhi [expr {7.0 * $vdd / 9}]
    set rows {}; set gains {}
    set nchoice [dict create nearest 0 tie 0 other 0]
    foreach lo $los {
        lassign $lo name chan tx
        set r [modeldecks::coldstart_results $cfg $name]
        set lof [expr {2405 + 5 * ($chan - 11) - ($tx ? 0 : 2)}]
        set label "channel $chan [expr {$tx ? {transmit} : {receive}}] (LO $lof MHz, VCO [expr {2 * $lof}] MHz)"
        set te [dict get $r te]
        if {$te <= 0} { error "$name: the logic never enabled (BIAS_EN did not rise)" }
        if {[dict get $r tl] <= 0} {
            set why [expr {[dict get $r band_err_end] ? "stopped [format %.0f [expr {$t_after * 1e6}]] us after BAND_ERR, on which the logic parks until a register write" : "the scheduled end"}]
            puts "$label: no LOCK by the run's end ([format %.1f [expr {[dict get $r tend] * 1e6}]] us, $why; AMP_ERR [dict get $r amp_err], LOL [dict get $r lol_end], BAND_ERR [dict get $r band_err_end]): counted as the scheduled end, [format %.0f [expr {$tstop * 1e6}]] us"
            lappend rows [expr {($tstop - $te) * 1e6}]
            continue
        }
        lassign [dict get $r before] wb sb vb
        lassign [dict get $r after] wa sa va
        set t_us [expr {([dict get $r tl] - $te) * 1e6}]
        set ok [expr {$wb >= 0 && $wb < 1e-9 && $vb >= $vlo && $vb <= $vhi && $wa >= 0 && $wa < 1e-9 && $va >= $vlo && $va <= $vhi && [dict get $r lock_end]}]
        set eb [expr {$wb < 0 ? "no FDIV edge within half a REF period in the ten cycles" : "up to [format %.3f [expr {$wb * 1e9}]] ns"}]
        set ea [expr {$wa < 0 ? "no FDIV edge within half a REF period" : "[format %.3f [expr {$wa * 1e9}]] ns"}]
        puts "$label: band [dict get $r band], VTUNE [format %.3f [dict get $r vtune_lock]] V at LOCK (mean [format %.3f $vb] V over the ten cycles before), AMP [dict get $r amp], ICP [dict get $r icp], |REF - DIV| $eb before LOCK and $ea [format %.0f [expr {$t_after * 1e6}]] us after; LOCK at [format %.2f $t_us] us after enable"
        lassign [band_choice $tank $swing [dict get $r band] [dict get $r amp] [expr {2e6 * $lof}] $vdd] kind line
        puts "$label: $line"
        dict incr nchoice $kind
        if {!$ok} {
            puts "$label: FALSE LOCK (|REF - DIV| or VTUNE outside its limits, or LOCK not held): counted as the run's scheduled end"
            lappend rows [expr {($tstop - $te) * 1e6}]
            continue
        }
        lappend rows $t_us
        # loop gain at lock
        set b [dict get $r band]; set a [dict get $r amp]; set v [dict get $r vtune_lock]
        set kv [expr {0.5 * ([modeldecks::model_f $tank $swing $b [expr {$v + 0.01}] $a 0] - [modeldecks::model_f $tank $swing $b [expr {$v - 0.01}] $a 0]) / 0.02}]
        set icp [expr {$icp0 + $icp1 * [dict get $r icp]}]
        lappend gains [list [expr {$icp * $kv}] $icp $kv [expr {$lof / 100.0}] $label $t_us $name [dict get $r icp] $b $a $v]
    }
    set nrev [llength $modeldecks::reversals]
    if {$nrev} {
        set big 0.0; set runs {}
        foreach r $modeldecks::reversals { set big [expr {max($big, [lindex $r 1])}]; lappend runs [lindex $r 0] }
        puts "Icarus shim time reversals: $nrev in [llength [lsort -unique $runs]] runs, the largest [format %.1f [expr {$big * 1e12}]] ps (inputs applied that much late)"
    }
    set nl [llength $gains]
    if {$nl > 0} {
        set ts [lsort -real [lmap g $gains {lindex $g 5}]]
        puts "cold start at $corner: $nl of 32 LOs locked truly, in [format %.2f [lindex $ts 0]] to [format %.2f [lindex $ts end]] us"
    } else {
        puts "cold start at $corner: none of the 32 LOs locked truly"
    }
    set nb [expr {[dict get $nchoice nearest] + [dict get $nchoice tie] + [dict get $nchoice other]}]
    puts "band choice at $corner: of $nb LOs that raised LOCK, [dict get $nchoice nearest] in the nearest band, [dict get $nchoice tie] within 30 mV of it, [dict get $nchoice other] not"

    # loop at the gain extremes
    if {[llength $gains] > 0} {
        set gs [lsort -real -index 0 $gains]
        foreach which {highest lowest} g [list [lindex $gs end] [lindex $gs 0]] {
            lassign $g prod icp kv n label
            if {[catch {exec python3 [file join $root model filter_design.py] --icp $icp --kvco $kv --n $n {*}$fargs} out]} {
                puts "loop at the $which gain: filter_design.py failed: [string range $out 0 100]"
                continue
            }
            array unset fd
            foreach line [split $out \n] { if {[regexp {^(\w+) = (\S+)} $line -> k v]} { set fd($k) $v } }
            if {![info exists fd(peaking_db)]} { puts "loop at the $which gain: filter_design.py printed no figures"; continue }
            puts "loop at the $which Icp x gain ($label): Icp [format %.1f [expr {$icp * 1e6}]] uA, gain [format %.1f [expr {$kv / 1e6}]] MHz/V at I, N [format %.2f $n]: crossover [num $fd(crossover_mhz)] MHz, phase margin [num $fd(phase_margin_deg)] deg, closed-loop -3 dB [num $fd(bw3db_mhz)] MHz, peaking [num $fd(peaking_db)] dB"
        }
    }
    # noise budget
    set jit {}
    if {[llength $gains] >= 3} {
        set dir [dict get $cfg dir]
        set pl {}
        foreach g $gains {
            lassign $g - - - - - - name - b a v
            lappend pl [list $name $b $a $v [modeldecks::model_f $tank $swing $b $v $a 0]]
        }
        set vn [vconoise::at_locks $cfg $pl]
        set fv [open [file join $dir vco_noise.txt] w]
        puts $fv "# label f0_hz white_1m lf_10k lf_100k lf_1m (dBc/Hz at f0; the line in f0 through the bench's two anchor runs)"
        dict for {k row} $vn { puts $fv [format "%s %.6g %.4f %.4f %.4f %.4f" $k {*}[lrange $row 0 4]] }
        close $fv
        set fl [open [file join $dir locks.txt] w]
        puts $fl "# label icp_A kvco_I_Hz_per_V N icp_code (the true locks of the cold starts)"
        foreach g $gains {
            lassign $g prod icp kv n label t_us name code
            puts $fl [format "%s %.6g %.6g %.6g %d" $name $icp $kv $n $code]
        }
        close $fl
        set fp [open [file join $dir pump_noise.txt] w]
        puts $fp "# code up|dn S(10k) S(100k) S(1M) S(10M) S(100M): the pump's noise current with that leg on, A/sqrt(Hz)"
        foreach x [dict get $pump noise] { puts $fp $x }
        close $fp
        set cmd [list python3 [file join $root model noise_budget.py] --corner $corner \
                     --locks [file join $dir locks.txt] --pump [file join $dir pump_noise.txt] --vco [file join $dir vco_noise.txt] \
                     --t-rst [num [dict get $pfd reset_pulse]] --temp [dict get $cfg temp] {*}$fargs]
        puts "noise budget: [join [lmap w $cmd {file tail $w}] { }]"
        if {[catch {exec {*}$cmd 2>@1} out]} { error "noise_budget.py: [lindex [split [string trim $out] \n] end]" }
        foreach line [split $out \n] {
            if {[regexp {^jitter_ps = (\S+)$} $line -> v]} { lappend jit $v } else { puts $line }
        }
        if {[llength $jit] != [llength $gains]} { error "noise_budget.py printed [llength $jit] jitter values for [llength $gains] locks" }
    } else {
        puts "noise budget: [llength $gains] true locks at $corner, under the three the VCO noise runs need, so no jitter_ps"
    }
    puts "model bench at $corner took [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
    foreach t $rows { meas::figure lock_time_us $t }
    foreach v $jit { meas::figure jitter_ps $v }
}
