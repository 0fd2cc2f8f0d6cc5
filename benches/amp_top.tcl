# detector through pll_top's ports: AMP_HI one code either side of the threshold, band 8, TGT 3
# prints amp_hi_below, amp_hi_above; KATYDID_AMP_CODES="c1 c2 .." reads those codes instead and prints no figure
package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
foreach f {meas.tcl loopdecks.tcl} { source [file join $root tcl $f] }

proc fail {msg} {
    puts stderr "amp_top bench: $msg"
    exit 1
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set (run under signoff)" }
    return $::env($name)
}

namespace eval amptop {
    # below, above by corner, two or more codes from the last 0 and the first 1 (ENVS - REF through zero);
    # ENVS - REF at the decision with the reference of 2a2403e: tt 15 -33 mV, 21 +30 mV; ss_hot 30 -9 mV,
    # 35 +19 mV; ff_cold 7 -78 mV, 13 +35 mV
    variable codes [dict create tt {15 21} ss_hot {30 35} ff_cold {7 13}]
    variable band 8
    variable tgt 3
    # band 8's pump code, rtl/ctrl_regs.sv
    variable icp 3
    # detector clock, first rise once the kick's overshoot has left ENVS
    variable tclk 20e-9
    variable tper 20e-9
    # one decision; settled when the swing holds and ENVS - REF does not fall toward the threshold over the 4 ns before the rise
    variable ndec 1
    variable tsettle 4e-9
    # read after a rise
    variable tread 9e-9
    # monitor inputs, off
    variable off {IQEN IQSEL IQTA5 IQTA4 IQTA3 IQTA2 IQTA1 IQTA0 IQTB5 IQTB4 IQTB3 IQTB2 IQTB1 IQTB0}
    # what the bench drives, reads or loads
    variable known {REF RSTN BIAS_EN CPEN VTHOLD P3 P2 P1 P0 BAND3 BAND2 BAND1 BAND0 AMP5 AMP4 AMP3 AMP2 AMP1 AMP0
        TGT2 TGT1 TGT0 DET_EN DET_CLK ICP2 ICP1 ICP0 FDIV VTUNE CPOUT OUTP OUTN LO_IP LO_IN LO_QP LO_QN UP DN
        REF_DLY FDIV_DLY TUNE_LO TUNE_HI AMP_HI IQCLK IQCMPA IQCMPB IQCNTI IQCNTQ VDD VSS}
    # detector and enable ports
    variable det {BIAS_EN TGT2 TGT1 TGT0 DET_EN DET_CLK AMP_HI}
}

# pll_top's ports
proc amptop::ports {} {
    global root
    set f [open [file join $root spice pll_top.spice]]; set t [read $f]; close $f
    if {![regexp -nocase {\n\.subckt\s+pll_top\s+([^\n]*(?:\n\+[^\n]*)*)} "\n$t" -> p]} { error "no .subckt pll_top in spice/pll_top.spice" }
    return [string toupper [regexp -all -inline {[^\s+]+} $p]]
}

# instance line by port name
proc amptop::instance {ports} {
    variable off; variable known; variable det
    foreach p $det { if {$p ni $ports} { error "pll_top has no port $p" } }
    set nets {}
    foreach p $ports {
        if {$p ni $known && $p ni $off} { error "pll_top's port $p is not one the bench drives or reads" }
        if {$p eq "VSS" || $p in $off} { lappend nets 0 } else { lappend nets [string tolower $p] }
    }
    set lines {}
    set l "x1"
    foreach n $nets {
        if {[string length "$l $n"] > 110} { lappend lines $l; set l "+" }
        append l " $n"
    }
    lappend lines "$l pll_top" "* logic input on AMP_HI" "chi amp_hi 0 2f"
    return [join $lines \n]
}

proc amptop::deck {cfg amp inst tstop wave} {
    variable band; variable tgt; variable icp; variable tclk
    set codes [join [list [loopdecks::code_sources band 4 $band] [loopdecks::code_sources amp 6 $amp] \
                          [loopdecks::code_sources tgt 3 $tgt] [loopdecks::code_sources icp 3 $icp] \
                          [loopdecks::code_sources p 4 8]] \n]
    return [string map [list @HEADER@ [dict get $cfg header] @NETLIST@ [dict get $cfg netlist] @ROOT@ [dict get $cfg root] \
                            @INST@ $inst @CODES@ $codes @AMP@ $amp @TCLK@ [format %.4e $tclk] \
                            @TSTOP@ [format %.4e $tstop] @WAVE@ $wave] [loopdecks::template top.sp benches/amp_top]]
}

# decisions of one run
proc amptop::reads {cfg name amp} {
    variable tclk; variable tper; variable ndec; variable tread; variable tsettle
    set vdd [dict get $cfg vdd]
    set d [meas::read_wrdata [file join [loopdecks::rundir $cfg $name 1] $name.txt]]
    set t [dict get $d time]
    set vd {}
    foreach p [dict get $d v(outp)] n [dict get $d v(outn)] { lappend vd [expr {$p - $n}] }
    set his {}
    for {set k 0} {$k < $ndec} {incr k} {
        set tr [expr {$tclk + $k * $tper}]
        set h [meas::value_at $t [dict get $d v(amp_hi)] [expr {$tr + $tread}]]
        set hi [expr {$h > 0.5 * $vdd ? 1 : 0}]
        set dd [lmap a [dict get $d v(x1.xamp.envs)] b [dict get $d v(x1.xamp.ref)] {expr {$a - $b}}]
        set dv [meas::average $t $dd [expr {$tr - 2e-9}] $tr]
        set vpp [meas::pp $t $vd [expr {$tr - 2e-9}] $tr]
        set dv0 [meas::average $t $dd [expr {$tr - $tsettle - 2e-9}] [expr {$tr - $tsettle}]]
        set vpp0 [meas::pp $t $vd [expr {$tr - $tsettle - 2e-9}] [expr {$tr - $tsettle}]]
        puts [format "AMP %d, clock rise %.0f ns: %.3f Vpp, ENVS - REF %+.1f mV (%.3f Vpp, %+.1f mV %.0f ns before); AMP_HI %.3f V, reads %d" \
                  $amp [expr {$tr * 1e9}] $vpp [expr {1e3 * $dv}] $vpp0 [expr {1e3 * $dv0}] [expr {$tsettle * 1e9}] $h $hi]
        if {abs($vpp - $vpp0) > 0.02 * $vpp} { error "AMP $amp: the swing moved [format %.1f [expr {1e3 * ($vpp - $vpp0)}]] mV in the [expr {$tsettle * 1e9}] ns before the decision: not settled" }
        # margin toward the threshold
        set shrink [expr {($dv >= 0 ? 1 : -1) * ($dv0 - $dv)}]
        if {$shrink > 0.5 * abs($dv)} { error "AMP $amp: ENVS - REF fell [format %.1f [expr {1e3 * $shrink}]] mV toward the threshold in the [expr {$tsettle * 1e9}] ns before the decision, more than half its margin: not settled" }
        lappend his $hi
    }
    return [lindex $his end]
}

proc amptop::main {cfg} {
    variable codes; variable band; variable tgt; variable tclk; variable tper; variable ndec; variable tread
    set t0 [clock milliseconds]
    set corner [dict get $cfg corner]
    set sweep 0
    if {[info exists ::env(KATYDID_AMP_CODES)] && [string trim $::env(KATYDID_AMP_CODES)] ne ""} {
        set list $::env(KATYDID_AMP_CODES)
        set sweep 1
    } else {
        if {![dict exists $codes $corner]} { error "no codes for corner $corner" }
        set list [dict get $codes $corner]
    }
    foreach a $list { if {![string is integer -strict $a] || $a < 0 || $a > 63} { error "AMP code '$a' is not 0..63" } }
    set inst [instance [ports]]
    set tstop [expr {$tclk + ($ndec - 1) * $tper + $tread + 0.1e-9}]
    puts [format "band %d, TGT %d, VTUNE at mid window, detector clock 50 MHz from %.0f ns; AMP %s; decisions at %d clock rise(s), AMP_HI read %.0f ns after each, the last at %.0f ns" \
              $band $tgt [expr {$tclk * 1e9}] [join $list {, }] $ndec [expr {$tread * 1e9}] [expr {$tstop * 1e9}]]
    set res {}
    # two runs at once, one with KATYDID_JOBS=1
    set nj [expr {[info exists ::env(KATYDID_JOBS)] && $::env(KATYDID_JOBS) eq "1" ? 1 : 2}]
    for {set i 0} {$i < [llength $list]} {incr i $nj} {
        set hs {}
        foreach a [lrange $list $i [expr {$i + $nj - 1}]] {
            set name amp$a
            lappend hs [list $a $name [loopdecks::start $cfg $name [deck $cfg $a $inst $tstop $name.txt] 1]]
        }
        foreach h $hs {
            lassign $h a name hd
            loopdecks::finish $hd
            lappend res $a [reads $cfg $name $a]
        }
    }
    puts "AMP_HI by code: [join [lmap {a h} $res {format "%d %d" $a $h}] {, }]"
    puts [format "amp_top bench at %s took %.1f min" $corner [expr {([clock milliseconds] - $t0) / 60000.0}]]
    if {$sweep} return
    lassign $res ab hb aa ha
    puts "codes at $corner: below $ab, above $aa"
    meas::figure amp_hi_below $hb
    meas::figure amp_hi_above $ha
}

set cfg [dict create \
    header  [need_env SIGNOFF_HEADER] \
    netlist [need_env SIGNOFF_NETLIST] \
    dir     [need_env SIGNOFF_DIR] \
    vdd     [need_env SIGNOFF_VDD] \
    corner  [need_env SIGNOFF_CORNER] \
    root    $root]
if {[catch {amptop::main $cfg} err]} { fail $err }
