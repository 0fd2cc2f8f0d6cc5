# loop and model bench decks, from the templates in benches/loop/
namespace eval loopdecks {
    # lock codes
    variable amp_start 44   ;# AMP_START
    variable amp_target 1.2 ;# calibration target, Vpp
    # pump table by band, doc/notes/pump.md
    variable icp_table {4 4 4 4 4 4 3 3 3 3 3 3 2 2 2 2}
    # transistor run start
    variable trel      5e-9
    variable nalign    1
    variable mash_pre  3
    variable tseg      3e-9 ;# sweep step
    variable tmeas     2e-9 ;# measured tail of a step
    variable tstart    8e-9 ;# start-up
    # reference step, doc/notes/model.md
    variable step_dt   1e-9
    variable step_pre  10
    variable step_post 10
    variable npfd      10
    # filter as drawn
    variable model_filter [dict create c1f 3p r2f 18k c2f 60p r3f 5k c3f 1.5p]
    # vco deck template, empty for the whole chain
    variable vco_template ""
}

# run one deck
proc loopdecks::run {cfg name text} {
    return [finish [start $cfg $name $text]]
}

# start one deck
proc loopdecks::start {cfg name text {own 0}} {
    set dir [rundir $cfg $name $own]
    set sp  [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set f [open $sp w]; puts $f $text; close $f
    # waveforms land in the run folder
    set here [pwd]
    cd $dir
    set rc [catch {open [list | ngspice -b $sp -o $log 2>@1] r} pipe]
    cd $here
    if {$rc} { error "$name: ngspice did not start: $pipe" }
    return [dict create name $name pipe $pipe log $log text $text t0 [clock milliseconds]]
}

# run folder
proc loopdecks::rundir {cfg name own} {
    set dir [dict get $cfg dir]
    if {$own} {
        set dir [file join $dir $name]
        file mkdir $dir
    }
    return $dir
}

proc loopdecks::finish {h} {
    dict with h {}
    set out [read $pipe]
    set rc [catch {close $pipe} cerr]
    set t1 [clock milliseconds]
    set ltext ""
    if {[file exists $log]} { set f [open $log]; set ltext [read $f]; close $f }
    if {$rc} { error "$name: ngspice failed: [string range [string trim "$out $cerr"] 0 300]" }
    foreach line [split $ltext \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [regexp {Timestep too small|simulation aborted|simulation\(s\) aborted|could not find a valid modelname} $line]} {
            error "$name: ngspice reported: [string trim $line]"
        }
    }
    if {[string match "*katydid run complete*" $text] && ![regexp {katydid run complete} $ltext]} {
        error "$name: the run did not reach its end (see $log)"
    }
    puts "deck $name done, collected [format %.1f [expr {($t1 - $t0) / 1000.0}]] s after its start"
    return $ltext
}

# kit cells
proc loopdecks::kit_cells {cfg names} {
    global root
    set req [file join [dict get $cfg dir] kitcells_req.spice]
    set f [open $req w]; puts $f "* kitcells: $names"; close $f
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { error "PDK_ROOT is not set (the kit's standard cells are read from it)" }
    set pdk $::env(PDK_ROOT)
    set kit [file join $pdk sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {[catch {exec tclsh [file join $root tcl kitcells.tcl] $kit $req} out]} { error "kit cells: $out" }
    return $out
}

proc loopdecks::template {name {dir benches/loop}} {
    global root
    set f [open [file join $root $dir $name]]
    set t [read $f]
    close $f
    return $t
}

# code sources, MSB first
proc loopdecks::code_sources {prefix width code} {
    set lines {}
    for {set b [expr {$width - 1}]} {$b >= 0} {incr b -1} {
        set v [expr {($code >> $b) & 1 ? "{vdd}" : "0"}]
        lappend lines "v$prefix$b $prefix$b 0 $v"
    }
    return [join $lines \n]
}

# common part
proc loopdecks::common {cfg codes} {
    set t [template common.inc]
    return [string map [list @HEADER@ [dict get $cfg header] @NETLIST@ [dict get $cfg netlist] \
                            @ROOT@ [dict get $cfg root] @CODES@ $codes] $t]
}

# vco deck
proc loopdecks::vco_deck {cfg codes vtune tstop wave} {
    variable vco_template
    if {$vco_template eq ""} {
        return [string map [list @COMMON@ [common $cfg $codes] @VTUNE@ $vtune @TSTOP@ $tstop @WAVE@ $wave] \
                    [template chain.sp]]
    }
    return [string map [list @HEADER@ [dict get $cfg header] @NETLIST@ [dict get $cfg netlist] \
                            @CODES@ $codes @VTUNE@ $vtune @TSTOP@ $tstop @WAVE@ $wave] \
                [template [file tail $vco_template] [file dirname $vco_template]]]
}

# step frequencies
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

# tuning window and centre
proc loopdecks::window {cfg} {
    set vdd [dict get $cfg vdd]
    return [list [expr {2.0 * $vdd / 9}] [expr {7.0 * $vdd / 9}] [expr {0.5 * $vdd}]]
}

# one band at the window centre
proc loopdecks::band_at {cfg band {amp {}}} {
    variable amp_start; variable tseg; variable tstart
    if {$amp eq ""} { set amp $amp_start }
    set vc [lindex [window $cfg] 2]
    set codes [join [list [code_sources band 4 $band] [code_sources amp 6 $amp] \
                          [code_sources icp 3 0]] \n]
    set deck [vco_deck $cfg $codes "vvtune vtune 0 [format %.4f $vc]" \
                  [format %.4e [expr {$tstart + $tseg}]] band$band.txt]
    run $cfg band$band $deck
    set r [lindex [step_freqs [file join [dict get $cfg dir] band$band.txt] 1] 0]
    puts "band $band at [format %.3f $vc] V: [format %.4f [expr {[lindex $r 0] / 1e9}]] GHz, [format %.3f [lindex $r 1]] Vpp at AMP $amp"
    return $r
}

# amplitude code estimate
proc loopdecks::amp_estimate {vpp {amp_at {}}} {
    variable amp_start; variable amp_target
    if {$amp_at eq ""} { set amp_at $amp_start }
    set code [expr {int(round($amp_at * $amp_target / $vpp))}]
    return [expr {max(1, min(63, $code))}]
}

# amplitude calibration stand-in
proc loopdecks::calibrate {cfg band amp {vpp {}}} {
    variable amp_target
    set f {}
    if {$vpp eq ""} { lassign [band_at $cfg $band $amp] f vpp }
    for {set k 0} {$k < 4} {incr k} {
        if {$f ne "" && abs($vpp - $amp_target) <= 0.05 * $amp_target} break
        set next [amp_estimate $vpp $amp]
        if {$f ne "" && $next == $amp} break
        set amp $next
        lassign [band_at $cfg $band $amp] f vpp
    }
    puts "band $band: amplitude code $amp for $amp_target Vpp ([format %.3f $vpp] Vpp)"
    return [list $amp $f $vpp]
}

# band search, rtl/ctrl_seq.sv
proc loopdecks::band_search {cfg fvco amp {known {}}} {
    set ofs [expr {25 * 2 * 100e6 / 256.0}]
    set seen [dict create {*}$known]
    set cur 0
    foreach bit {8 4 2 1} {
        set try [expr {$cur | $bit}]
        if {![dict exists $seen $try]} { dict set seen $try [band_at $cfg $try $amp] }
        if {[lindex [dict get $seen $try] 0] <= $fvco + $ofs} { set cur $try }
    }
    if {![dict exists $seen $cur]} { dict set seen $cur [band_at $cfg $cur $amp] }
    set other [expr {$cur < 15 ? $cur + 1 : $cur - 1}]
    if {![dict exists $seen $other]} { dict set seen $other [band_at $cfg $other $amp] }
    set step [expr {abs([lindex [dict get $seen $other] 0] - [lindex [dict get $seen $cur] 0])}]
    return [list $cur {*}[dict get $seen $cur] $step]
}

# band pick, rtl/ctrl_seq.sv
proc loopdecks::verify {cfg fvco band amp fc vcal half} {
    set fine_bits 5; set fine_q 96; set race_w 64; set park_c 164
    set unit [expr {2 * 100e6 / 16384.0}]
    set fast [expr {$fc > $fvco}]
    if {($fast && $band == 0) || (!$fast && $band == 15)} {
        puts [format "pick: band %d at code %d gives %.4f GHz at the centre, %+.1f MHz from the channel, and has no neighbour beyond: kept" \
                  $band $amp [expr {$fc / 1e9}] [expr {($fc - $fvco) / 1e6}]]
        return [list $band $amp $fc $vcal]
    }
    set lo [expr {$fast ? $band - 1 : $band}]
    set other [expr {$fast ? $band - 1 : $band + 1}]
    lassign [band_at $cfg $other $amp] fo vo
    if {$fast} { set flo $fo; set vlo $vo; set fhi $fc; set vhi $vcal } else { set flo $fc; set vlo $vcal; set fhi $fo; set vhi $vo }
    set q [expr {$fine_q * $unit}]
    set code [expr {max(0, min((1 << $fine_bits) - 1, int(floor(($fvco - $flo) / $q))))}]
    set nb [expr {((($race_w * (2 * $code + 1) * $fine_q) >> 7) - $park_c) * $unit}]
    set up [expr {$fhi < $fvco + $nb}]
    set pick [expr {$up ? $lo + 1 : $lo}]
    puts [format "pick: band %d at code %d gives %.4f GHz at the centre (%s the channel): pair %d, %d at %+.1f and %+.1f MHz from the channel; fine code %d (m %.1f MHz), the upper band %s N + %.1f MHz: band %d" \
              $band $amp [expr {$fc / 1e9}] [expr {$fast ? "above" : "below"}] $lo [expr {$lo + 1}] \
              [expr {($flo - $fvco) / 1e6}] [expr {($fhi - $fvco) / 1e6}] $code [expr {($code + 0.5) * $q / 1e6}] \
              [expr {$up ? "below" : "above"}] [expr {$nb / 1e6}] $pick]
    if {$up} { return [list $pick $amp $fhi $vhi] }
    return [list $pick $amp $flo $vlo]
}

# tuning curve, one run a point
proc loopdecks::tuning {cfg band amp {known {}}} {
    variable tseg; variable tstart
    lassign [window $cfg] lo hi
    set vs {}
    foreach q {0 0.25 0.5 0.75 1} { lappend vs [format %.4f [expr {$lo + $q * ($hi - $lo)}]] }
    set codes [join [list [code_sources band 4 $band] [code_sources amp 6 $amp] \
                          [code_sources icp 3 0]] \n]
    set todo {}
    foreach v $vs { if {![dict exists $known $v]} { lappend todo $v } }
    set got $known
    while {[llength $todo] > 0} {
        set hs {}
        foreach v [lrange $todo 0 1] {
            set k [lsearch $vs $v]
            set deck [vco_deck $cfg $codes "vvtune vtune 0 $v" [format %.4e [expr {$tstart + $tseg}]] tune$k.txt]
            lappend hs [list $v $k [start $cfg tune$k $deck 1]]
        }
        foreach h $hs {
            lassign $h v k hd
            finish $hd
            dict set got $v [lindex [step_freqs [file join [rundir $cfg tune$k 1] tune$k.txt] 1] 0]
        }
        set todo [lrange $todo 2 end]
    }
    set res {}
    foreach v $vs {
        set r [dict get $got $v]
        puts "band $band at $v V: [format %.4f [expr {[lindex $r 0] / 1e9}]] GHz, [format %.3f [lindex $r 1]] Vpp"
        lappend res [list $v {*}$r]
    }
    return $res
}

# cubic fit and gain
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
    set kmean [expr {1e3 * ([lindex $y end] - [lindex $y 0]) / ([lindex $x end] - [lindex $x 0])}]
    return [dict create coef $c kvco_max_mhz $kmax kvco_min_mhz $kmin kvco_mean_mhz $kmean]
}

# lock point of a channel
proc loopdecks::lock_point {cfg fvco {hold {}}} {
    variable amp_start; variable icp_table
    lassign [window $cfg] lo hi vc
    lassign [calibrate $cfg 8 $amp_start] amp f8 v8
    puts "band 8: the band search runs at amplitude code $amp"
    lassign [band_search $cfg $fvco $amp [list 8 [list $f8 $v8]]] band fband vband bstep
    set half [expr {0.5 * $bstep}]
    puts [format "band %d chosen (%.4f GHz at the centre at code %d); band step %.1f MHz, race offset %.1f MHz" \
              $band [expr {$fband / 1e9}] $amp [expr {$bstep / 1e6}] [expr {$half / 1e6}]]
    lassign [calibrate $cfg $band $amp $vband] amp fc vcal
    lassign [verify $cfg $fvco $band $amp $fc $vcal $half] band amp fc vcal
    if {$hold ne ""} { uplevel 1 $hold }
    set fit [fit_vco [tuning $cfg $band $amp [dict create [format %.4f $vc] [list $fc $vcal]]]]
    set coef [dict get $fit coef]
    set target [expr {$fvco / 1e9}]
    set flo [meas::polyval $coef [expr {$lo - 0.9}]]
    set fhi [meas::polyval $coef [expr {$hi - 0.9}]]
    if {$target < $flo || $target > $fhi} {
        error "no lock: band $band covers [format %.4f $flo]..[format %.4f $fhi] GHz inside the window, not $target GHz (TUNE_LO or TUNE_HI at lock)"
    }
    set vlock [expr {[meas::polysolve $coef $target [expr {$lo - 0.9}] [expr {$hi - 0.9}]] + 0.9}]
    lassign $coef c0 c1 c2 c3
    set x [expr {$vlock - 0.9}]
    set kvco [expr {1e9 * ($c1 + 2 * $c2 * $x + 3 * $c3 * $x * $x)}]
    if {!($kvco > 0)} { error "the fitted gain at the lock point is [format %g $kvco] Hz/V" }
    set icp [lindex $icp_table $band]
    puts [format "band %d, code %d: VLOCK %.4f V for %.0f Hz (%+.0f mV from the centre, %.0f %% of the half window); KVCO %.1f MHz/V at the VCO (%.1f at I), %.1f to %.1f over the window, window mean %.1f; ICP code %d from the table" \
              $band $amp $vlock $fvco [expr {1e3 * ($vlock - $vc)}] [expr {100 * ($vlock - $vc) / ($hi - $vc)}] \
              [expr {$kvco / 1e6}] [expr {0.5 * $kvco / 1e6}] \
              [dict get $fit kvco_min_mhz] [dict get $fit kvco_max_mhz] [dict get $fit kvco_mean_mhz] $icp]
    return [dict create band $band amp $amp vlock $vlock kvco $kvco icp $icp fit $fit]
}

# whole transistor loop from lock
proc loopdecks::transistor_loop {cfg band amp icp settled div} {
    global ch tref
    variable trel; variable nalign; variable mash_pre
    variable step_dt; variable step_pre; variable step_post; variable npfd
    if {$step_pre < $npfd} { error "step_pre ($step_pre) must hold the npfd ($npfd) locked cycles" }
    set vdd  [dict get $cfg vdd]
    set tbuf [dict get $div tbuf]
    # FLAG shift register
    set chain {}
    set prev hi_d
    for {set k 1} {$k <= $nalign} {incr k} {
        set q [expr {$k == $nalign ? "flag_d" : "fl$k"}]
        lappend chain "aflag$k $prev fdiv_d lo_d lo_d $q nfl$k dff_flag"
        set prev $q
    }
    set codes [join [list [code_sources band 4 $band] [code_sources amp 6 $amp] \
                          [code_sources icp 3 $icp]] \n]
    set ic [format ".ic v(outp)=%.4f v(outn)=%.4f v(vtune)=%.5f v(cpout)=%.5f" \
                [expr {0.5 * $vdd + 0.2}] [expr {0.5 * $vdd - 0.2}] \
                [dict get $settled vtune] [dict get $settled cpout]]
    set kit [kit_cells $cfg sky130_fd_sc_hd__clkbuf_4]
    # reference step, REF low
    set tsw [expr {($step_pre + 0.75) * $tref}]
    set ncyc [expr {$step_pre + $step_post + 1}]
    set stepx "(time-v(tcap)*1e-9 > [format %.4e $tsw] ? [format %.3e $step_dt] : 0)"
    set what "run from lock for $ncyc REF cycles, REF delayed by [format %.2g [expr {$step_dt * 1e9}]] ns after $step_pre cycles"
    # stop time
    set tstop [expr {$trel + [dict get $div latency] + ($nalign - 1 + $ncyc) * $tref + $step_dt + 1e-9}]
    set name closed
    set mash [mash_lines $cfg $ch(frac) [rundir $cfg $name 1] $mash_pre]
    set deck [string map [list @COMMON@ [common $cfg $codes] @TREL@ [format %.4e $trel] \
                  @TRELR@ [format %.4e [expr {$trel + 50e-12}]] @MASH@ $mash @WHAT@ $what \
                  @IC@ $ic @TSTOP@ [format %.4e $tstop] @WAVE@ $name.txt @NALIGN@ $nalign @MASHPRE@ $mash_pre \
                  @TBUF@ [format %.4e $tbuf] @STEP@ $stepx @KITCELLS@ $kit \
                  @VCPOUT@ [format %.5f [dict get $settled cpout]] \
                  @FLAGCHAIN@ [join $chain \n]] [template closed.sp]]
    finish [start $cfg $name $deck 1]

    set half [expr {0.5 * $vdd}]
    set d [meas::read_wrdata [file join [rundir $cfg $name 1] $name.txt]]
    set t [dict get $d time]
    set ref [meas::crossings $t [dict get $d v(ref)] $half rise]
    set div [meas::crossings_in $t [dict get $d v(fdiv)] $half rise $trel [lindex $t end]]
    if {[llength $ref] < $ncyc + 1} { error "only [llength $ref] REF edges after the start; $ncyc cycles are needed" }
    if {[llength $div] < $nalign} { error "only [llength $div] divider edges after release" }
    set first [lindex $div [expr {$nalign - 1}]]
    set t0 [lindex $ref 0]
    if {abs($first + $tbuf - $t0) > 100e-12} { error "REF did not start on divider edge $nalign ([format %.3g [expr {$t0 - $first}]] s apart)" }

    # locked cycles
    set cycles [lrange $ref 1 $npfd]
    set offs [meas::edge_offsets $cycles $div $tref]
    set k 1
    foreach o $offs { puts "cycle $k: DIV - REF [format %+.4f [expr {$o * 1e9}]] ns"; incr k }
    set vt [dict get $d v(vtune)]
    set vmean [meas::average $t $vt [lindex $ref 1] [lindex $ref $npfd]]
    puts "VTUNE mean over the ten cycles [format %.4f $vmean] V, peak to peak [format %.2f [expr {1e3 * [meas::pp $t $vt [lindex $ref 1] [lindex $ref $npfd]]}]] mV"
    set p [expr {-$vdd * [meas::average $t [dict get $d i(vdd)] [lindex $ref 1] [lindex $ref $npfd]]}]
    set res [dict create pfd_error [meas::worst_offset $cycles $div $tref] power $p offsets $offs vtune $vmean]
    # power by block, the same cycles
    set parts {}
    foreach b {vco amp div2 lobuf mmd pfd cp bias iqm} {
        set col v.x1.vs$b#branch
        if {![dict exists $d $col]} { error "no $col in $name.txt" }
        lappend parts "$b [format %.3f [expr {1e3 * $vdd * [meas::average $t [dict get $d $col] [lindex $ref 1] [lindex $ref $npfd]]}]]"
    }
    puts "power by block over the ten cycles, mW: [join $parts {, }]"

    # undelayed REF grid
    set e1 [lindex $ref 1]
    set tn [expr {$e1 + $step_pre * $tref}]
    if {abs([lindex $ref [expr {$step_pre + 1}]] - $tn - $step_dt) > 100e-12} {
        error "the REF edge after the step is [format %.3g [expr {[lindex $ref [expr {$step_pre + 1}]] - $tn}]] s off the grid, not $step_dt"
    }
    set k 1
    foreach o [meas::edge_offsets [lrange $ref [expr {$step_pre + 1}] [expr {$step_pre + $step_post}]] $div $tref] {
        puts "stepped run, cycle $k after the step: DIV - REF [format %+.4f [expr {$o * 1e9}]] ns"; incr k
    }
    dict set res step_means [meas::cycle_means $t $vt $tn $tref $step_post]
    dict set res step_wave $d
    dict set res step_grid $tn
    dict set res step_div $div
    return $res
}

# model runs from the step state
proc loopdecks::model_from_state {cfg fit div blk res} {
    global tref
    variable step_dt; variable step_post; variable mash_pre
    set d   [dict get $res step_wave]
    set tn  [dict get $res step_grid]
    set fd  [dict get $res step_div]
    set t   [dict get $d time]
    set tdiv [dict get $div ck2div]
    # nearest FDIV edge
    set j -1
    set best Inf
    for {set k 0} {$k < [llength $fd]} {incr k} {
        if {abs([lindex $fd $k] - $tn) < abs($best)} { set best [expr {[lindex $fd $k] - $tn}]; set j $k }
    }
    if {abs($best) > 0.25 * $tref} { error "model start: no FDIV edge within a quarter cycle of the step's REF edge" }
    set tfj [lindex $fd $j]
    # model time zero
    set v3 [meas::value_at $t [dict get $d v(vtune)] [expr {$tn - 0.4 * $tref}]]
    set fi [expr {0.5e9 * [meas::polyval [dict get $fit coef] [expr {$v3 - 0.9}]]}]
    set n0 [expr {int(round(($tfj - ($tn - 0.4 * $tref) - $tdiv) * $fi - 0.5))}]
    if {$n0 < 1 || $n0 > 22} { error "model start: $n0 I edges to the first FDIV edge is out of range" }
    set t0 [expr {$tfj - $tdiv - ($n0 + 0.5) / $fi}]
    set v1 [meas::value_at $t [dict get $d v(cpout)] $t0]
    set v2 [meas::value_at $t [dict get $d v(x1.xlf.xrc.r2c2)] $t0]
    set v3 [meas::value_at $t [dict get $d v(vtune)] $t0]
    set ref_at [expr {$tn - $t0}]
    set sw_at  [expr {$ref_at - 0.25 * $tref}]
    if {$sw_at <= 0} { error "model start: the step's switch falls before the model's start" }
    puts [format "model from the step state: its time zero %.3f ns before the step's REF edge; CPOUT %.5f V, C2 node %.5f V, VTUNE %.5f V; FDIV edge %d after release (%+.4f ns from that REF edge), %d I edges away; the MASH clocked %d times" \
              [expr {1e9 * $ref_at}] $v1 $v2 $v3 $j [expr {1e9 * $best}] [expr {$n0 + 1}] [expr {$mash_pre + $j}]]
    set tstop [expr {$ref_at + ($step_post + 1) * $tref}]
    set hs {}
    foreach {name dt} [list model_step [format %.3e $step_dt] model_nostep 0] {
        set m [model_deck $cfg $fit $div $blk $v3 \
                   [dict create from_state 1 v1_0 [format %.6f $v1] v2_0 [format %.6f $v2] v3_0 [format %.6f $v3] \
                        ref_at [format %.6e $ref_at] sw_at [format %.6e $sw_at] ref_step $dt \
                        tstop [format %.6e $tstop]] \
                   [list [expr {$mash_pre + $j}] [expr {24 - $n0 - 1}]]]
        if {![regsub -line {^run$} $m "run\nset wr_singlescale\nset wr_vecnames\nwrdata $name.txt v(vtune) v(refa) v(fdiva)" m]} {
            error "the model template has no run line"
        }
        lappend hs [list $name [start $cfg $name $m 1]]
    }
    set out [dict create]
    foreach h $hs {
        lassign $h name hd
        finish $hd
        set w [meas::read_wrdata [file join [rundir $cfg $name 1] $name.txt]]
        set tm [dict get $w time]
        dict set out $name [meas::cycle_means $tm [dict get $w v(vtune)] $ref_at $tref $step_post]
        if {$name eq "model_step"} {
            set mref [meas::crossings $tm [dict get $w v(refa)] 0.5 rise]
            set mdiv [meas::crossings $tm [dict get $w v(fdiva)] 0.5 rise]
            if {[llength $mref] < $step_post} { error "model_step: only [llength $mref] REF edges" }
            dict set out offsets [meas::edge_offsets [lrange $mref 0 [expr {$step_post - 1}]] $mdiv $tref]
        }
    }
    return $out
}

# MASH in d_cosim
proc loopdecks::mash_lines {cfg frac dir {skip 0}} {
    global root
    set vvp [file join $dir mash2_cosim_${frac}_s$skip.vvp]
    if {[catch {exec iverilog -g2012 -s mash2_cosim -P mash2_cosim.FRAC=$frac -P mash2_cosim.SKIP=$skip -o $vvp \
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

# dividers
proc loopdecks::dividers {cfg fvco} {
    return [dividers_result $cfg [dividers_start $cfg $fvco]]
}

# dividers deck start
proc loopdecks::dividers_start {cfg fvco} {
    # release, latency and one cycle
    set trel 3e-9
    set tstop [expr {$trel + 2 * 10e-9 + 1e-9}]
    set deck [string map [list @HEADER@ [dict get $cfg header] @NETLIST@ [dict get $cfg netlist] \
                  @FVCO@ [format %.6e $fvco] @TREL@ [format %.4e $trel] \
                  @TRELR@ [format %.4e [expr {$trel + 50e-12}]] @TSTOP@ [format %.4e $tstop] \
                  @KITCELLS@ [kit_cells $cfg sky130_fd_sc_hd__clkbuf_4] \
                  @WAVE@ dividers.txt] [template dividers.sp]]
    return [dict create h [start $cfg dividers $deck 1] trel $trel]
}

proc loopdecks::dividers_result {cfg job} {
    set vdd [dict get $cfg vdd]
    set trel [dict get $job trel]
    finish [dict get $job h]
    set d [meas::read_wrdata [file join [rundir $cfg dividers 1] dividers.txt]]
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
    if {[llength $fdv] < 2} { error "dividers: only [llength $fdv] FDIV edges after release" }
    set ratio [expr {$fin / $fi}]
    # modulus
    set modulus [expr {([lindex $fdv 1] - [lindex $fdv 0]) * [meas::frequency $ck]}]
    set latency [expr {[lindex $fdv 0] - $trel}]
    # CK_MMD to FDIV
    set prev {}
    foreach c $ck { if {$c < [lindex $fdv 1]} { set prev $c } }
    set ck2div [expr {[lindex $fdv 1] - $prev}]
    # REF buffer delay
    set rs [meas::crossings $t [dict get $d v(refsrc)] $half rise]
    set rb [meas::crossings $t [dict get $d v(refb)] $half rise]
    if {[llength $rs] < 2 || [llength $rb] < 2} { error "dividers: the REF buffer gave [llength $rb] edges" }
    set tbuf [expr {[lindex $rb 1] - [lindex $rs 1]}]
    puts "dividers: div2 ratio [format %.4f $ratio], MMD modulus [format %.3f $modulus] at P 8, first FDIV edge [format %.3f [expr {$latency * 1e9}]] ns after release, CK_MMD to FDIV [format %.1f [expr {$ck2div * 1e12}]] ps; REF buffer [format %.1f [expr {$tbuf * 1e12}]] ps"
    if {abs($ratio - 2) > 0.01} { error "dividers: div2 divides by [format %.3f $ratio], not 2" }
    if {abs($modulus - 24) > 0.05} { error "dividers: the MMD divides by [format %.3f $modulus] at P 8, not 24" }
    if {$tbuf <= 0 || $tbuf > 1e-9} { error "dividers: the REF buffer's delay [format %.3g $tbuf] s is not plausible" }
    return [dict create ratio $ratio modulus $modulus latency $latency ck2div $ck2div tbuf $tbuf]
}

# log figures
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


# pump and filter on the cells
proc loopdecks::blocks {cfg icp vlock} {
    set deck [string map [list @HEADER@ [dict get $cfg header] @NETLIST@ [dict get $cfg netlist] \
                  @VLOCK@ [format %.4f $vlock] @ICP2@ [expr {($icp >> 2) & 1 ? "{vdd}" : 0}] \
                  @ICP1@ [expr {($icp >> 1) & 1 ? "{vdd}" : 0}] @ICP0@ [expr {$icp & 1 ? "{vdd}" : 0}]] \
                  [template blocks.sp]]
    set d [log_figures [run $cfg blocks $deck] {i_up i_dn f_r2 f_c2 f_c1 f_r3 f_c3}]
    dict for {k v} $d {
        if {$k in {i_up i_dn f_r2 f_c2 f_c1 f_r3 f_c3} && $v <= 0} { error "blocks: $k = $v is not positive" }
    }
    set icpa [expr {0.5 * ([dict get $d i_up] + [dict get $d i_dn])}]
    set mm [expr {([dict get $d i_up] - [dict get $d i_dn]) / $icpa}]
    puts [format "pump at ICP %d, VTUNE %.3f V: UP %.2f uA, DN %.2f uA; filter R2 %.2f kohm, C2 %.2f pF, C1 %.3f pF, R3 %.3f kohm, C3 %.3f pF" \
              $icp $vlock [expr {1e6 * [dict get $d i_up]}] [expr {1e6 * [dict get $d i_dn]}] \
              [expr {1e-3 * [dict get $d f_r2]}] [expr {1e12 * [dict get $d f_c2]}] [expr {1e12 * [dict get $d f_c1]}] \
              [expr {1e-3 * [dict get $d f_r3]}] [expr {1e12 * [dict get $d f_c3]}]]
    return [dict create icp $icpa cp_mm $mm r2f [dict get $d f_r2] c2f [dict get $d f_c2] \
                c1f [dict get $d f_c1] r3f [dict get $d f_r3] c3f [dict get $d f_c3]]
}

# model deck
proc loopdecks::model_deck {cfg fit div blk vt0 {extra {}} {mmd {}}} {
    global root ch
    set dir [dict get $cfg dir]
    set osdi [file join $dir vco.osdi]
    set vvp  [file join $dir mmd_$ch(frac).vvp]
    set pars [list -Pmmd_model.FRAC=$ch(frac)]
    if {$mmd ne ""} {
        lassign $mmd skip cnt0
        set vvp [file join $dir mmd_$ch(frac)_s${skip}_c${cnt0}.vvp]
        lappend pars -Pmmd_model.SKIP=$skip -Pmmd_model.CNT0=$cnt0
    }
    if {![file exists $osdi] && [catch {exec openvaf [file join $root model vco.va] -o $osdi 2>@1} out]} {
        error "the Verilog-A VCO did not compile: [string range $out 0 200]"
    }
    if {![file exists $vvp] && [catch {exec iverilog -g2012 -o $vvp {*}$pars \
                    [file join $root model mmd_model.sv] [file join $root rtl mash2.sv] 2>@1} out]} {
        error "the model's divider did not compile: [string range $out 0 200]"
    }
    set t [template pll_model.sp model]
    lassign [dict get $fit coef] c0 c1 c2 c3
    set vals [dict create c0 $c0 c1 $c1 c2 $c2 c3 $c3 t_div [dict get $div ck2div] vt0 [format %.4f $vt0]]
    foreach k {icp cp_mm c1f r2f c2f r3f c3f} { dict set vals $k [format %.6e [dict get $blk $k]] }
    dict for {k v} $extra { dict set vals $k $v }
    dict for {k v} $vals {
        if {![regsub -line "^\\.param\\s+$k\\s*=\\s*\\S+" $t ".param $k = $v" t]} {
            error "the model template has no .param $k"
        }
    }
    if {![regsub -line {^pre_osdi\s+\S+} $t "pre_osdi $osdi" t]} { error "the model template has no pre_osdi line" }
    if {![regsub -line {sim_args=\["[^"]*"\]} $t "sim_args=\[\"$vvp\"\]" t]} { error "the model template has no divider image" }
    return $t
}

# settled model
proc loopdecks::settle_model {cfg fit div blk vlock} {
    set ltext [run $cfg model_settle [model_deck $cfg $fit $div $blk [expr {$vlock + 0.03}]]]
    set d [log_figures $ltext {vtune_settled v_c1 v_c2 v_c3 pfd_error_model_ns div_ref_mean_ns}]
    puts "model settled: VTUNE [format %.4f [dict get $d vtune_settled]] V, |REF - DIV| up to [format %.3f [dict get $d pfd_error_model_ns]] ns over its last ten cycles"
    if {[dict get $d pfd_error_model_ns] >= 1.0} { error "the behavioural loop did not settle in lock" }
    return [dict create vtune [dict get $d v_c3] cpout [dict get $d v_c1] vc2 [dict get $d v_c2]]
}
