# The decks of the loop and model benches: each proc writes one ngspice deck from a template in
# benches/loop/, runs it in the bench's folder, and measures its waveforms with tcl/meas.tcl.
namespace eval loopdecks {
    # Codes the logic holds in lock at this stage (static in the transistor decks).
    variable amp_start 40   ;# AMP_START register: the band search runs at it
    variable amp_cal   40   ;# calibrated code used for the tuning fit and the locked run
    variable icp_code  0    ;# pump current code (0 = 100 uA)
    variable tseg      5e-9 ;# time a band or VTUNE step is held in the sweeps
    variable tmeas     3e-9 ;# last part of each step over which f is measured
    variable tstart    8e-9 ;# oscillator start-up before the first step
}

# Runs one deck (text) as NAME.sp in the bench's folder; returns the log text.
# A non-zero exit, an ngspice error line or a missing end of run is a failure.
proc loopdecks::run {cfg name text} {
    set dir [dict get $cfg dir]
    set sp  [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set f [open $sp w]; puts $f $text; close $f
    set t0 [clock milliseconds]
    set rc [catch {exec ngspice -b $sp -o $log 2>@1} out]
    set t1 [clock milliseconds]
    set ltext ""
    if {[file exists $log]} { set f [open $log]; set ltext [read $f]; close $f }
    if {$rc} { error "$name: ngspice failed: [string range [string trim $out] 0 300]" }
    foreach line [split $ltext \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [regexp {Timestep too small|simulation aborted|could not find a valid modelname} $line]} {
            error "$name: ngspice reported: [string trim $line]"
        }
    }
    if {![regexp {katydid run complete} $ltext]} { error "$name: the run did not reach its end (see $log)" }
    puts "deck $name ran in [format %.1f [expr {($t1 - $t0) / 1000.0}]] s"
    return $ltext
}

proc loopdecks::template {name} {
    global root
    set f [open [file join $root benches loop $name]]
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

# Step source for a band bit: the code sweeps 0..15, one code every tseg after tstart.
proc loopdecks::band_bit_pwl {bit} {
    variable tseg; variable tstart
    set pts [list 0 [expr {0}]]
    set prev 0
    set pts "0 0"
    for {set k 0} {$k < 16} {incr k} {
        set lvl [expr {($k >> $bit) & 1}]
        set t [expr {$tstart + $k * $tseg}]
        if {$lvl != $prev} {
            append pts " [format %.4e $t] [expr {$prev ? "{vdd}" : "0"}] [format %.4e [expr {$t + 20e-12}]] [expr {$lvl ? "{vdd}" : "0"}]"
            set prev $lvl
        }
    }
    return "vband$bit band$bit 0 pwl($pts)"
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

# Every band at VTUNE 0.9 V and AMP_START, on the loaded VCO: list of {f vpp} by band code.
proc loopdecks::band_sweep {cfg} {
    variable amp_start; variable icp_code; variable tseg; variable tstart
    set codes [join [list [band_bit_pwl 3] [band_bit_pwl 2] [band_bit_pwl 1] [band_bit_pwl 0] \
                          [code_sources amp 6 $amp_start] [code_sources icp 3 $icp_code]] \n]
    set deck [string map [list @COMMON@ [common $cfg $codes] @VTUNE@ "vvtune vtune 0 0.9" \
                  @TSTOP@ [format %.4e [expr {$tstart + 16 * $tseg}]] @WAVE@ bands.txt] [template chain.sp]]
    run $cfg bands $deck
    set res [step_freqs [file join [dict get $cfg dir] bands.txt] 16]
    set k 0
    foreach r $res {
        puts "band $k at 0.9 V: [format %.4f [expr {[lindex $r 0] / 1e9}]] GHz, [format %.3f [lindex $r 1]] Vpp"
        incr k
    }
    return $res
}

# The band whose centre frequency is nearest the channel's VCO frequency.
proc loopdecks::pick_band {bands fvco} {
    set best -1
    set err Inf
    set k 0
    foreach r $bands {
        set e [expr {abs([lindex $r 0] - $fvco)}]
        if {$e < $err} { set err $e; set best $k }
        incr k
    }
    if {$best < 0} { error "no band was measured" }
    return $best
}

# Tuning curve of one band: VTUNE stepped over the window; list of {vtune f vpp}.
proc loopdecks::tuning {cfg band} {
    variable amp_cal; variable icp_code; variable tseg; variable tstart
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
    set codes [join [list [code_sources band 4 $band] [code_sources amp 6 $amp_cal] \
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
    return [dict create coef $c kvco_max_mhz $kmax kvco_min_mhz $kmin kvco_lock_mhz $kmax]
}
