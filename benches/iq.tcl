# iq and monitor benches, doc/notes/iq.md
# usage: tclsh benches/iq.tcl iq|monitor, under signoff
package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
foreach f {meas.tcl iq.tcl loopdecks.tcl} { source [file join $root tcl $f] }

set fvco    4.88e9  ;# mid-channel, lo 2.44 GHz
# iq mode timing
set t_start 10e-9   ;# lo_buf coupling settled, 100 fF x 51 kohm
set n_meas  24      ;# lo cycles averaged, 9.8 ns
set t_ref0  2e-9    ;# first REF edge, 100 MHz on CLK

proc fail {msg} {
    puts stderr "iq bench: $msg"
    exit 1
}
proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set (run under signoff)" }
    return $::env($name)
}

# subckt in a netlist or its includes
proc netlist_has {file cell {depth 0}} {
    if {$depth > 3 || ![file readable $file]} { return 0 }
    set fh [open $file]; set txt [read $fh]; close $fh
    if {[regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $txt]} { return 1 }
    foreach {- inc} [regexp -all -inline -nocase {\.include\s+"?([^"\s]+)"?} $txt] {
        if {[netlist_has $inc $cell [expr {$depth + 1}]]} { return 1 }
    }
    return 0
}

# deck from the template
proc deck {cfg controls tstop save after} {
    global fvco
    set t [loopdecks::template lo_chain.sp benches/iq]
    if {[dict get $cfg monitor]} {
        set mon "xmon lo_ip lo_in lo_qp lo_qn en sel tapa5 tapa4 tapa3 tapa2 tapa1 tapa0 tapb5 tapb4 tapb3 tapb2 tapb1 tapb0\n"
        append mon "+ clk cmpa cmpb cnt_i cnt_q vdd 0 iq_monitor\n"
        append mon "* its outputs' wires to the logic (as in spice/pll_top.spice)\n"
        foreach n {clk cmpa cmpb cnt_i cnt_q} { append mon "cw$n $n 0 16f\n" }
    } else {
        set mon "* (no iq_monitor cell in the bench's netlist: the LO lines carry no monitor)"
    }
    return [string map [list @HEADER@ [dict get $cfg header] @NETLIST@ [dict get $cfg netlist] \
        @FVCO@ $fvco @MONITOR@ $mon @CONTROLS@ $controls @SAVE@ $save @AFTER@ $after \
        @TSTEP@ [format %.5g [expr {1.0 / $fvco / 50}]] @TSTOP@ [format %.5g $tstop] @WAVE@ lo.txt] $t]
}

# lo at half the vco
proc check_lo {r} {
    global fvco
    set f [expr {1.0 / [dict get $r period_s]}]
    if {abs($f - $fvco / 2) > 0.005 * $fvco / 2} {
        error [format "the LO runs at %.4f GHz, not half the VCO's %.4f GHz" [expr {$f * 1e-9}] [expr {$fvco * 1e-9}]]
    }
}

proc iq_mode {cfg} {
    global t_start n_meas fvco
    set tlo [expr {2.0 / $fvco}]
    set tb [expr {$t_start + ($n_meas + 0.5) * $tlo}]
    set tstop [expr {$tb + 0.2e-9}]
    global t_ref0
    set controls "* monitor off as the logic leaves it in lock: EN 0, SEL 0, TAPA and TAPB 32\n"
    foreach n {en sel tapa4 tapa3 tapa2 tapa1 tapa0 tapb4 tapb3 tapb2 tapb1 tapb0} { append controls "v$n $n 0 0\n" }
    append controls "vtapa5 tapa5 0 {vdd}\nvtapb5 tapb5 0 {vdd}\n"
    loopdecks::run $cfg iq [deck $cfg $controls $tstop "" ""]
    set wave [file join [dict get $cfg dir] lo.txt]
    set r [iq::from_file $wave $t_start $tb]
    # div2's share, on its cml outputs
    set rd [iq::from_file $wave $t_start $tb {v(ip) v(in) v(qp) v(qn)}]
    check_lo $r
    puts [format "# iq at %s: %d LO cycles from %.1f ns, period %.2f ps; rising %+.4f, falling %+.4f deg" \
        [dict get $cfg corner] [dict get $r cycles] [expr {$t_start * 1e9}] [expr {[dict get $r period_s] * 1e12}] \
        [dict get $r rise_deg] [dict get $r fall_deg]]
    meas::figure error_deg        [dict get $r error_deg]
    meas::figure error_signed_deg [dict get $r signed_deg]
    meas::figure rise_deg         [dict get $r rise_deg]
    meas::figure fall_deg         [dict get $r fall_deg]
    meas::figure f_lo_ghz         [expr {1e-9 / [dict get $r period_s]}]
    meas::figure div2_signed_deg  [dict get $rd signed_deg]
    meas::figure div2_rise_deg    [dict get $rd rise_deg]
    meas::figure div2_fall_deg    [dict get $rd fall_deg]
}

# monitor mode timing, RST_CYC 1 and START_AT 1
# EN at t_ref0 + 20 ns, DONE 16 REF cycles later
set t_stop  188e-9  ;# DONE at t_ref0 + 180 ns
set t_read  186e-9  ;# outputs read

# logic outputs, tb/iqmon_cosim.sv order, top bit first
set outs {r7 r6 r5 r4 r3 r2 r1 r0 valid flag done en sel tapa5 tapa4 tapa3 tapa2 tapa1 tapa0 tapb5 tapb4 tapb3 tapb2 tapb1 tapb0}
set ctl  {en sel tapa5 tapa4 tapa3 tapa2 tapa1 tapa0 tapb5 tapb4 tapb3 tapb2 tapb1 tapb0}

proc monitor_mode {cfg} {
    global root t_ref0 t_stop t_read outs ctl
    set dir [dict get $cfg dir]
    # the logic, compiled into the run folder
    set vvp [file join $dir iqmon_cosim.vvp]
    set src [list [file join $root tb iqmon_cosim.sv] [file join $root rtl iq_mon.sv] [file join $root rtl sync2.sv]]
    if {[catch {exec iverilog -g2012 -s iqmon_cosim -P iqmon_cosim.RST_CYC=1 -P iqmon_cosim.START_AT=1 \
                -o $vvp {*}$src 2>@1} err]} {
        error "iverilog failed on tb/iqmon_cosim.sv: [lindex [split $err \n] 0]"
    }
    # controls from the logic, other outputs as nodes a*
    set dig {}; set ana {}
    foreach n $outs {
        lappend dig ${n}_d
        lappend ana [expr {$n in $ctl ? $n : "a$n"}]
    }
    set c "* REF, 100 MHz: the logic's clock\n"
    append c "vref ref 0 pulse(0 {vdd} $t_ref0 50p 50p 4.95n 10n)\n"
    append c "* analog -> digital at mid-supply with 1 ps delay (the XSPICE default is 1 ns); no LO-rate net\n"
    append c ".model iq_adc adc_bridge(in_low={0.5*vdd-0.01} in_high={0.5*vdd+0.01} rise_delay=1p fall_delay=1p)\n"
    append c "aadc \[ref clk cmpa cmpb cnt_i cnt_q\] \[ref_d clk_d cmpa_d cmpb_d cnti_d cntq_d\] iq_adc\n"
    append c "* the logic (tb/iqmon_cosim.sv around rtl/iq_mon.sv) in Icarus\n"
    append c ".model iqmon d_cosim(simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=10p)\n"
    append c "amon \[ref_d clk_d cmpa_d cmpb_d cnti_d cntq_d\] \[$dig\] iqmon\n"
    append c ".model iq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)\n"
    append c "adac \[$dig\] \[$ana\] iq_dac\n"
    set vdd [need_env SIGNOFF_VDD]
    set vm [expr {0.5 * $vdd}]
    set after "let t_en = -1\nlet t_done = -1\n"
    append after "meas tran t_en when v(en)=$vm rise=1\n"
    append after "meas tran t_done when v(adone)=$vm rise=1\n"
    append after "echo RESULT t_en \$&t_en\necho RESULT t_done \$&t_done\n"
    # F25 ripple: T2 node, comparator A input
    append after "let t_r0 = t_en + 25n\nlet t_r1 = t_en + 55n\nlet rip = -1\nlet cin = -1\n"
    append after "meas tran rip pp v(xmon.av2) from=\$&t_r0 to=\$&t_r1\n"
    append after "meas tran cin pp v(xmon.ina) from=\$&t_r0 to=\$&t_r1\n"
    append after "echo RESULT rip \$&rip\necho RESULT cin \$&cin\n"
    foreach n $ana {
        append after "let o_$n = -1\nmeas tran o_$n find v($n) at=$t_read\necho RESULT $n \$&o_$n\n"
    }
    set save {v(xmon.av2) v(xmon.ina)}
    foreach n $ana { lappend save v($n) }
    set log [loopdecks::run $cfg monitor [deck $cfg $c $t_stop $save $after]]
    set res [dict create]
    foreach line [split $log \n] {
        if {[lindex $line 0] eq "RESULT" && [llength $line] == 3} { dict set res [lindex $line 1] [lindex $line 2] }
    }
    set bits [dict create]
    foreach n $ana {
        if {![dict exists $res $n]} { error "monitor: no value of $n at the end of the run" }
        set b [expr {[dict get $res $n] / $vdd}]
        if {abs($b - round($b)) > 0.05} { error "monitor: $n is not a clean level at [format %.0f [expr {$t_read * 1e9}]] ns ([dict get $res $n] V)" }
        dict set bits $n [expr {round($b)}]
    }
    if {[dict get $bits adone] != 1} { error "monitor: DONE is low at the end of the run: no reading" }
    if {[dict get $bits en] != 0} { error "monitor: EN is still high at the end of the run" }
    if {[dict get $bits avalid] != 1} { error "monitor: the reading is invalid (VALID = 0): the count window saw a garbled I or Q" }
    set d 0
    foreach n {ar6 ar5 ar4 ar3 ar2 ar1 ar0} { set d [expr {2 * $d + [dict get $bits $n]}] }
    set d [expr {$d - 128 * [dict get $bits ar7]}]
    foreach n {t_en t_done rip cin} {
        if {![dict exists $res $n] || ![string is double -strict [dict get $res $n]] || [dict get $res $n] <= 0} {
            error "monitor: no value of $n found"
        }
    }
    set ta [dict get $res t_en]; set tb [dict get $res t_done]
    if {$tb <= $ta} { error "monitor: DONE rose before EN" }
    # i/q error at the mixer inputs, EN to DONE
    set r [iq::from_file [file join $dir lo.txt] $ta $tb]
    check_lo $r
    set reading [expr {$d / 8.0}]
    set rip [dict get $res rip]; set cin [dict get $res cin]
    puts [format "# monitor at %s: EN %.1f .. DONE %.1f ns, %d LO cycles measured; D = %d (%.3f deg), FLAG %d; bench: rising %+.4f, falling %+.4f deg" \
        [dict get $cfg corner] [expr {$ta * 1e9}] [expr {$tb * 1e9}] [dict get $r cycles] $d $reading [dict get $bits aflag] \
        [dict get $r rise_deg] [dict get $r fall_deg]]
    puts [format "# monitor ripple: T2's averaged node %.3f mV p-p, comparator A's input %.3f mV p-p (with its kickback)" \
        [expr {$rip * 1e3}] [expr {$cin * 1e3}]]
    meas::figure reading_deg       $reading
    meas::figure error_signed_deg  [dict get $r signed_deg]
    meas::figure reading_error_deg [expr {abs($reading - [dict get $r signed_deg])}]
    meas::figure flag              [dict get $bits aflag]
    meas::figure en_done_ns        [expr {($tb - $ta) * 1e9}]
    meas::figure ripple_mv         [expr {$rip * 1e3}]
    # four readings, half p-p each, 1/8 deg a tap
    meas::figure ripple_deg        [expr {4 * 0.5 * $rip / ($vdd / 360.0) / 8.0}]
    meas::figure cmp_input_pp_mv   [expr {$cin * 1e3}]
}

proc main {mode} {
    global root
    if {$mode ni {iq monitor}} { fail "mode must be iq or monitor, not '$mode'" }
    set cfg [dict create header [need_env SIGNOFF_HEADER] netlist [need_env SIGNOFF_NETLIST] \
        dir [file normalize [need_env SIGNOFF_DIR]] corner [need_env SIGNOFF_CORNER] root $root]
    file mkdir [dict get $cfg dir]
    foreach c {div2 lo_buf} {
        if {![netlist_has [dict get $cfg netlist] $c]} { fail "no $c cell in the bench's netlist" }
    }
    dict set cfg monitor [netlist_has [dict get $cfg netlist] iq_monitor]
    if {![dict get $cfg monitor]} {
        if {$mode eq "monitor"} { fail "no iq_monitor cell in the bench's netlist" }
        puts "# iq: no iq_monitor cell in the bench's netlist; the LO lines carry no monitor load"
    }
    if {$mode eq "iq"} { iq_mode $cfg } else { monitor_mode $cfg }
}

if {[catch {main [lindex $argv 0]} err]} { fail $err }
