# The decks of the loop and model benches: each proc writes one ngspice deck from a template in
# benches/loop/, runs it in the bench's folder, and measures its waveforms with tcl/meas.tcl.
namespace eval loopdecks {
    # Codes the logic holds in lock at this stage (static in the transistor decks).
    variable amp_start 40   ;# AMP_START register: the band search runs at it
    variable amp_target 1.2 ;# Vpp the amplitude calibration aims at (TGT code of 1.2 Vpp)
    variable icp_code  0    ;# pump current code (0 = 100 uA)
    variable nalign    4    ;# the divider edge after release on which the locked run aligns REF
    variable tseg      3e-9 ;# time a band or VTUNE step is held in the sweeps
    variable tmeas     2e-9 ;# last part of each step over which f is measured (about ten cycles)
    variable tstart    8e-9 ;# oscillator start-up before the first step
    # Pump and filter in the behavioural loop: the pump's current at icp_code, the filter as drawn.
    variable model_icp 100e-6
    variable model_filter [dict create c1f 3p r2f 18k c2f 60p r3f 5k c3f 1.5p]
}

# Runs one deck (text) as NAME.sp in the bench's folder; returns the log text.
# A non-zero exit, an ngspice error line or a missing end of run is a failure.
proc loopdecks::run {cfg name text} {
    set dir [dict get $cfg dir]
    set sp  [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set f [open $sp w]; puts $f $text; close $f
    set t0 [clock milliseconds]
    # ngspice runs in the bench's folder, so the waveform files it writes land there
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b $sp -o $log 2>@1} out]
    cd $here
    set t1 [clock milliseconds]
    set ltext ""
    if {[file exists $log]} { set f [open $log]; set ltext [read $f]; close $f }
    if {$rc} { error "$name: ngspice failed: [string range [string trim $out] 0 300]" }
    foreach line [split $ltext \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [regexp {Timestep too small|simulation aborted|could not find a valid modelname} $line]} {
            error "$name: ngspice reported: [string trim $line]"
        }
    }
    if {[string match "*katydid run complete*" $text] && ![regexp {katydid run complete} $ltext]} {
        error "$name: the run did not reach its end (see $log)"
    }
    puts "deck $name ran in [format %.1f [expr {($t1 - $t0) / 1000.0}]] s"
    return $ltext
}

proc loopdecks::template {name {dir benches/loop}} {
    global root
    set f [open [file join $root $dir $name]]
    set t [read $f]
    close $f
    return $t
}

# Voltage sources for static digital codes: bits MSB first, named as the top level's nodes.
proc loopdecks::code_sources {prefix width code} {
    set lines {}
    for {set b [expr {$width - 1}]} {$b >= 0} {incr b -1} {
        set v [expr {($code >> $b) & 1 ? "{vdd}" : "0"}]
        lappend lines "v$prefix$b $prefix$b 0 $v"
    }
    return [join $lines \n]
}

# The shared part of every loop deck, with the given codes; BAND may be a list of PWL lines instead.
proc loopdecks::common {cfg codes} {
    set t [template common.inc]
    return [string map [list @HEADER@ [dict get $cfg header] @NETLIST@ [dict get $cfg netlist] \
                            @ROOT@ [dict get $cfg root] @CODES@ $codes] $t]
}

# Frequency of the differential VCO output in each step of a sweep.
proc loopdecks::step_freqs {wavefile nsteps} {
    variable tseg; variable tstart; variable tmeas
    set d [meas::read_wrdata $wavefile]
    set t [dict get $d time]
    set vd {}
    foreach p [dict get $d v(outp)] n [dict get $d v(outn)] { lappend vd [expr {$p - $n}] }
    set out {}
    for {set k 0} {$k < $nsteps} {incr k} {
        set tb [expr {$tstart + ($k + 1) * $tseg}]
        set ta [expr {$tb - $tmeas}]
        set f [meas::frequency [meas::crossings_in $t $vd 0.0 rise $ta $tb]]
        set vpp [meas::pp $t $vd $ta $tb]
        lappend out [list $f $vpp]
    }
    return $out
}

# One band at VTUNE 0.9 V and AMP_START, on the loaded VCO, from its own operating point (a band
# switched inside a transient needs the bank's off-state pull-ups to settle first): {f vpp}.
proc loopdecks::band_at {cfg band} {
    variable amp_start; variable icp_code; variable tseg; variable tstart
    set codes [join [list [code_sources band 4 $band] [code_sources amp 6 $amp_start] \
                          [code_sources icp 3 $icp_code]] \n]
    set deck [string map [list @COMMON@ [common $cfg $codes] @VTUNE@ "vvtune vtune 0 0.9" \
                  @TSTOP@ [format %.4e [expr {$tstart + $tseg}]] @WAVE@ band$band.txt] [template chain.sp]]
    run $cfg band$band $deck
    set r [lindex [step_freqs [file join [dict get $cfg dir] band$band.txt] 1] 0]
    puts "band $band at 0.9 V: [format %.4f [expr {[lindex $r 0] / 1e9}]] GHz, [format %.3f [lindex $r 1]] Vpp at AMP [set amp_start]"
    return $r
}

# The calibrated amplitude code of a band, estimated from its swing at AMP_START: the swing of this
# core grows about in proportion to the conductance of its arrays, which is proportional to the code.
# (A stand-in for the detector's own search, which runs in the model bench once that is built.)
proc loopdecks::amp_estimate {vpp_start} {
    variable amp_start; variable amp_target
    set code [expr {int(round($amp_start * $amp_target / $vpp_start))}]
    return [expr {max(1, min(63, $code))}]
}

# Band search as the logic makes it, MSB first on the frequency at the window centre (which rises
# with the code), then the nearer of the last band below the channel and the one above it.
# Returns {band f vpp} of the chosen band.
proc loopdecks::band_search {cfg fvco} {
    set seen [dict create]
    set cur 0
    foreach bit {8 4 2 1} {
        set try [expr {$cur | $bit}]
        dict set seen $try [band_at $cfg $try]
        if {[lindex [dict get $seen $try] 0] <= $fvco} { set cur $try }
    }
    if {![dict exists $seen $cur]} { dict set seen $cur [band_at $cfg $cur] }
    set best $cur
    if {$cur < 15} {
        set up [expr {$cur + 1}]
        if {![dict exists $seen $up]} { dict set seen $up [band_at $cfg $up] }
        if {abs([lindex [dict get $seen $up] 0] - $fvco) < abs([lindex [dict get $seen $cur] 0] - $fvco)} {
            set best $up
        }
    }
    return [list $best {*}[dict get $seen $best]]
}

# Tuning curve of one band at amplitude code amp: VTUNE stepped over the window; list of {vtune f vpp}.
proc loopdecks::tuning {cfg band amp} {
    variable icp_code; variable tseg; variable tstart
    set vs {0.40 0.65 0.90 1.15 1.40}
    set pts "0 [lindex $vs 0]"
    set k 0
    foreach v $vs {
        if {$k > 0} {
            set t [expr {$tstart + $k * $tseg}]
            append pts " [format %.4e $t] [lindex $vs [expr {$k - 1}]] [format %.4e [expr {$t + 50e-12}]] $v"
        }
        incr k
    }
    set codes [join [list [code_sources band 4 $band] [code_sources amp 6 $amp] \
                          [code_sources icp 3 $icp_code]] \n]
    set deck [string map [list @COMMON@ [common $cfg $codes] @VTUNE@ "vvtune vtune 0 pwl($pts)" \
                  @TSTOP@ [format %.4e [expr {$tstart + [llength $vs] * $tseg}]] @WAVE@ tune.txt] [template chain.sp]]
    run $cfg tune $deck
    set res {}
    foreach v $vs r [step_freqs [file join [dict get $cfg dir] tune.txt] [llength $vs]] {
        puts "band $band at $v V: [format %.4f [expr {[lindex $r 0] / 1e9}]] GHz, [format %.3f [lindex $r 1]] Vpp"
        lappend res [list $v {*}$r]
    }
    return $res
}

# Cubic in (VTUNE - 0.9) through the tuning points, in GHz; gain at each point in MHz/V.
proc loopdecks::fit_vco {tune} {
    set x {}; set y {}
    foreach r $tune { lappend x [expr {[lindex $r 0] - 0.9}]; lappend y [expr {[lindex $r 1] / 1e9}] }
    set c [meas::polyfit $x $y 3]
    set kmax 0; set kmin Inf
    foreach xi $x {
        set k [expr {1e3 * ([lindex $c 1] + 2 * [lindex $c 2] * $xi + 3 * [lindex $c 3] * $xi * $xi)}]
        if {abs($k) > $kmax} { set kmax [expr {abs($k)}] }
        if {abs($k) < $kmin} { set kmin [expr {abs($k)}] }
    }
    foreach xi $x yi $y {
        set e [expr {abs([meas::polyval $c $xi] - $yi) / $yi}]
        if {$e > 2e-4} { error "the cubic misses a tuning point by [format %.2e $e] of f" }
    }
    return [dict create coef $c kvco_max_mhz $kmax kvco_min_mhz $kmin]
}

# The whole transistor loop, started in lock from the settled model state, for ten REF cycles.
# Returns pfd_error (s, worst |DIV - REF| over the ten cycles after the aligned start) and
# power (W, VDD current times VDD averaged over the same ten cycles).
proc loopdecks::transistor_loop {cfg band amp settled} {
    global ch tref
    variable icp_code
    set vdd  [dict get $cfg vdd]
    variable nalign
    set trel 12e-9
    # release, the divider's latency (about 15 CK), nalign - 1 cycles to the aligned edge, ten cycles
    set tstop [expr {$trel + ($nalign + 10) * $tref + 3e-9}]
    # FLAG: a shift register of nalign flip-flops clocked by FDIV, so it rises at the nalign-th edge
    set chain {}
    set prev hi_d
    for {set k 1} {$k <= $nalign} {incr k} {
        set q [expr {$k == $nalign ? "flag_d" : "fl$k"}]
        lappend chain "aflag$k $prev fdiv_d lo_d lo_d $q nfl$k dff_flag"
        set prev $q
    }
    set codes [join [list [code_sources band 4 $band] [code_sources amp 6 $amp] \
                          [code_sources icp 3 $icp_code]] \n]
    set ic [format ".ic v(outp)=%.4f v(outn)=%.4f v(vtune)=%.5f v(cpout)=%.5f" \
                [expr {0.5 * $vdd + 0.2}] [expr {0.5 * $vdd - 0.2}] \
                [dict get $settled vtune] [dict get $settled cpout]]
    set deck [string map [list @COMMON@ [common $cfg $codes] @TREL@ [format %.4e $trel] \
                  @TRELR@ [format %.4e [expr {$trel + 50e-12}]] @MASH@ [mash_lines $cfg $ch(frac)] \
                  @IC@ $ic @TSTOP@ [format %.4e $tstop] @WAVE@ closed.txt @NALIGN@ $nalign \
                  @FLAGCHAIN@ [join $chain \n]] [template closed.sp]]
    run $cfg closed $deck
    set d [meas::read_wrdata [file join [dict get $cfg dir] closed.txt]]
    set t [dict get $d time]
    set half [expr {0.5 * $vdd}]
    set ref [meas::crossings $t [dict get $d v(ref)] $half rise]
    set div [meas::crossings_in $t [dict get $d v(fdiv)] $half rise $trel [lindex $t end]]
    if {[llength $ref] < 11} { error "only [llength $ref] REF edges after the start; ten cycles are needed" }
    set t0 [lindex $ref 0]
    if {[llength $div] < $nalign} { error "only [llength $div] divider edges after release" }
    set first [lindex $div [expr {$nalign - 1}]]
    if {abs($first - $t0) > 50e-12} { error "REF did not start on divider edge $nalign ([format %.3g [expr {$t0 - $first}]] s apart)" }
    set cycles [lrange $ref 1 10]
    set offs [meas::edge_offsets $cycles $div $tref]
    set k 1
    foreach o $offs { puts "cycle $k: DIV - REF [format %+.4f [expr {$o * 1e9}]] ns"; incr k }
    set vt [dict get $d v(vtune)]
    puts "VTUNE mean over the ten cycles [format %.4f [meas::average $t $vt $t0 [lindex $ref 10]]] V, peak to peak [format %.2f [expr {1e3 * [meas::pp $t $vt $t0 [lindex $ref 10]]}]] mV"
    set ivdd [dict get $d i(vdd)]
    set p [expr {-$vdd * [meas::average $t $ivdd $t0 [lindex $ref 10]]}]
    return [dict create pfd_error [meas::worst_offset $cycles $div $tref] power $p offsets $offs]
}

# The MASH in d_cosim (Icarus), clocked by FDIV, reset with the divider; P3..P0 = 8 + y drive the MMD.
# The image is compiled into the bench's own folder (no file is shared between runs).
proc loopdecks::mash_lines {cfg frac} {
    global root
    set vvp [file join [dict get $cfg dir] mash2_cosim_$frac.vvp]
    if {[catch {exec iverilog -g2012 -s mash2_cosim -P mash2_cosim.FRAC=$frac -o $vvp \
                    [file join $root tb mash2_cosim.sv] [file join $root rtl mash2.sv] 2>@1} out]} {
        error "the MASH did not compile: [string range $out 0 200]"
    }
    return [string map [list @VVP@ $vvp] {
amashin [fdiv rstn] [fdiv_m rstn_m] mash_adc
.model mash_adc adc_bridge(in_low={0.5*vdd-0.01} in_high={0.5*vdd+0.01} rise_delay=1p fall_delay=1p)
amash [fdiv_m rstn_m] [p3_d p2_d p1_d p0_d] mash2
.model mash2 d_cosim(simulation="ivlng" sim_args=["@VVP@"] delay=10p)
amashout [p3_d p2_d p1_d p0_d] [p3 p2 p1 p0] mash_dac
.model mash_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)
}]
}

# The dividers from an ideal VCO signal at the channel's frequency: ratio of div2, modulus of the MMD
# at P = 8, and the delay from the releasing RSTN edge to the first FDIV edge (latency) and from a VCO
# crossing to the next CK_MMD and FDIV edges.
proc loopdecks::dividers {cfg fvco} {
    set vdd [dict get $cfg vdd]
    set trel 3e-9
    set tstop [expr {$trel + 3 * 10e-9 + 2e-9}]
    set deck [string map [list @HEADER@ [dict get $cfg header] @NETLIST@ [dict get $cfg netlist] \
                  @FVCO@ [format %.6e $fvco] @TREL@ [format %.4e $trel] \
                  @TRELR@ [format %.4e [expr {$trel + 50e-12}]] @TSTOP@ [format %.4e $tstop] \
                  @WAVE@ dividers.txt] [template dividers.sp]]
    run $cfg dividers $deck
    set d [meas::read_wrdata [file join [dict get $cfg dir] dividers.txt]]
    set t [dict get $d time]
    set half [expr {0.5 * $vdd}]
    set vin {}; foreach p [dict get $d v(inp)] n [dict get $d v(inn)] { lappend vin [expr {$p - $n}] }
    set vi  {}; foreach p [dict get $d v(ip)]  n [dict get $d v(in)]  { lappend vi [expr {$p - $n}] }
    set ta [expr {$trel}]
    set tb [lindex $t end]
    set fin [meas::frequency [meas::crossings_in $t $vin 0.0 rise $ta $tb]]
    set fi  [meas::frequency [meas::crossings_in $t $vi 0.0 rise $ta $tb]]
    set ck  [meas::crossings_in $t [dict get $d v(ck_mmd)] $half rise $ta $tb]
    set fdv [meas::crossings_in $t [dict get $d v(fdiv)] $half rise $trel $tb]
    if {[llength $fdv] < 3} { error "dividers: only [llength $fdv] FDIV edges after release" }
    set ratio [expr {$fin / $fi}]
    set modulus [expr {([lindex $fdv 2] - [lindex $fdv 1]) * [meas::frequency $ck]}]
    set latency [expr {[lindex $fdv 0] - $trel}]
    # delay from the last CK_MMD edge before an FDIV edge to that FDIV edge
    set prev {}
    foreach c $ck { if {$c < [lindex $fdv 1]} { set prev $c } }
    set ck2div [expr {[lindex $fdv 1] - $prev}]
    puts "dividers: div2 ratio [format %.4f $ratio], MMD modulus [format %.3f $modulus] at P 8, first FDIV edge [format %.3f [expr {$latency * 1e9}]] ns after release, CK_MMD to FDIV [format %.1f [expr {$ck2div * 1e12}]] ps"
    if {abs($ratio - 2) > 0.01} { error "dividers: div2 divides by [format %.3f $ratio], not 2" }
    if {abs($modulus - 24) > 0.05} { error "dividers: the MMD divides by [format %.3f $modulus] at P 8, not 24" }
    return [dict create ratio $ratio modulus $modulus latency $latency ck2div $ck2div]
}

# Reads 'name = number' lines of an ngspice log into a dict; every name asked for must be there.
proc loopdecks::log_figures {ltext names} {
    set d [dict create]
    foreach line [split $ltext \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> n v] && [string is double -strict $v]} {
            dict set d $n $v
        }
    }
    foreach n $names {
        if {![dict exists $d $n]} { error "the log prints no $n" }
    }
    return $d
}

# The behavioural loop (model/pll_model.sp) with the fitted VCO and dividers, settled at channel 26
# transmit from a little off the lock point. Pump and filter take their design values (the pump's
# code-0 current, the filter's drawn R and C at nominal sheet values).
proc loopdecks::settle_model {cfg fit div vlock} {
    global root ch
    variable model_icp; variable model_filter
    set dir [dict get $cfg dir]
    set osdi [file join $dir vco.osdi]
    set vvp  [file join $dir mmd_$ch(frac).vvp]
    if {[catch {exec openvaf [file join $root model vco.va] -o $osdi 2>@1} out]} {
        error "the Verilog-A VCO did not compile: [string range $out 0 200]"
    }
    if {[catch {exec iverilog -g2012 -o $vvp -Pmmd_model.FRAC=$ch(frac) \
                    [file join $root model mmd_model.sv] [file join $root rtl mash2.sv] 2>@1} out]} {
        error "the model's divider did not compile: [string range $out 0 200]"
    }
    set t [template pll_model.sp model]
    lassign [dict get $fit coef] c0 c1 c2 c3
    set vals [dict create c0 $c0 c1 $c1 c2 $c2 c3 $c3 icp $model_icp \
                  t_div [dict get $div ck2div] vt0 [format %.4f [expr {$vlock + 0.03}]]]
    dict for {k v} $model_filter { dict set vals $k $v }
    dict for {k v} $vals {
        if {![regsub -line "^\\.param\\s+$k\\s*=\\s*\\S+" $t ".param $k = $v" t]} {
            error "the model template has no .param $k"
        }
    }
    if {![regsub -line {^pre_osdi\s+\S+} $t "pre_osdi $osdi" t]} { error "the model template has no pre_osdi line" }
    if {![regsub -line {sim_args=\["[^"]*"\]} $t "sim_args=\[\"$vvp\"\]" t]} { error "the model template has no divider image" }
    set ltext [run $cfg model_settle $t]
    set d [log_figures $ltext {vtune_settled v_c1 v_c2 v_c3 pfd_error_model_ns div_ref_mean_ns}]
    puts "model settled: VTUNE [format %.4f [dict get $d vtune_settled]] V, |REF - DIV| up to [format %.3f [dict get $d pfd_error_model_ns]] ns over its last ten cycles"
    if {[dict get $d pfd_error_model_ns] >= 1.0} { error "the behavioural loop did not settle in lock" }
    return [dict create vtune [dict get $d v_c3] cpout [dict get $d v_c1] vc2 [dict get $d v_c2]]
}
