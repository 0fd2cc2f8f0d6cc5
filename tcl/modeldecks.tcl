# model bench decks and fits, two ngspice runs at once (also under make test: the model comes late in signoff's row order)
namespace eval modeldecks {
    variable maxjobs 2
    variable jobs {}        ;# queue of {name cmd folder}
    variable running 0
    variable done           ;# name -> {rc output}
    variable lhenry 1.2e-9  ;# coil, 1.2 nH
    variable amp_start 44   ;# AMP_START
    variable tgt_product 3  ;# product TGT, 1.2 Vpp
    variable tgt_test 7     ;# test TGT
    variable band_mid 8     ;# first calibration band
    variable reversals {}   ;# shim time reversals
}

# running decks

# queue one run
proc modeldecks::queue {name folder cmd {front 0} {then ""}} {
    variable jobs
    file mkdir $folder
    set job [list $name $folder $cmd $then]
    if {$front} { set jobs [linsert $jobs 0 $job] } else { lappend jobs $job }
}

proc modeldecks::start_next {} {
    variable jobs; variable running; variable maxjobs
    while {$running < $maxjobs && [llength $jobs] > 0} {
        set jobs [lassign $jobs job]
        lassign $job name folder cmd then
        set ::modeldecks::then($name) $then
        set here [pwd]
        cd $folder
        set ch [open |[concat $cmd [list 2>@1]] r]
        cd $here
        fconfigure $ch -blocking 0
        fileevent $ch readable [list modeldecks::reader $name $ch]
        set ::modeldecks::out($name) ""
        set ::modeldecks::t0($name) [clock milliseconds]
        incr running
    }
}

proc modeldecks::reader {name ch} {
    variable running; variable done
    append ::modeldecks::out($name) [read $ch]
    if {[eof $ch]} {
        fconfigure $ch -blocking 1
        set rc [catch {close $ch} err]
        set done($name) [list $rc $::modeldecks::out($name) [expr {([clock milliseconds] - $::modeldecks::t0($name)) / 1000.0}]]
        incr running -1
        if {$::modeldecks::then($name) ne ""} {
            if {[catch {uplevel #0 $::modeldecks::then($name)} err]} {
                set ::modeldecks::failure $err
                set ::modeldecks::jobs {}
            }
        }
        start_next
        set ::modeldecks::tick 1
    }
}

# run the queue
proc modeldecks::run_all {} {
    variable jobs; variable running
    set ::modeldecks::failure ""
    start_next
    while {$running > 0 || [llength $jobs] > 0} { vwait ::modeldecks::tick }
    if {$::modeldecks::failure ne ""} { error $::modeldecks::failure }
}

# queue one deck
proc modeldecks::queue_deck {cfg name text {front 0} {then ""}} {
    set folder [file join [dict get $cfg dir] $name]
    file mkdir $folder
    set f [open [file join $folder $name.sp] w]; puts $f $text; close $f
    queue $name $folder [list ngspice -b $name.sp -o $name.log] $front $then
}

# deck log
proc modeldecks::deck_log {cfg name} {
    variable done
    if {![info exists done($name)]} { error "$name: the run did not finish" }
    lassign $done($name) rc out secs
    set log [file join [dict get $cfg dir] $name $name.log]
    set ltext ""
    if {[file exists $log]} { set f [open $log]; set ltext [read $f]; close $f }
    if {$rc} {
        set last [lindex [split [string trim $out] \n] end]
        error "$name: ngspice failed (exit status; see $log): [string range $last 0 160]"
    }
    variable reversals
    foreach line [split $ltext \n] {
        # shim late inputs, up to 0.25 ns counted
        if {[regexp {time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim} $line -> ta tb]} {
            set back [expr {$ta - $tb}]
            if {$back > 0.25e-9} { error "$name: the Icarus shim stepped back [format %.1f [expr {$back * 1e12}]] ps (more than 0.25 ns)" }
            lappend reversals [list $name $back]
            continue
        }
        if {[regexp -nocase {^\s*fatal} $line] || [regexp {Timestep too small|simulation aborted|simulation\(s\) aborted|could not find a valid modelname|Simulation interrupted|no such vector} $line]} {
            error "$name: ngspice reported: [string trim $line]"
        }
        if {[regexp -nocase {^\s*error} $line] && ![regexp -nocase {measure} $line]} {
            error "$name: ngspice reported: [string trim $line]"
        }
    }
    if {![regexp {katydid run complete} $ltext]} { error "$name: the run did not reach its end (see $log)" }
    puts "deck $name ran in [format %.1f $secs] s"
    return $ltext
}

# tank decks

proc modeldecks::bits {code width} {
    set l {}
    for {set b [expr {$width - 1}]} {$b >= 0} {incr b -1} { lappend l [expr {($code >> $b) & 1}] }
    return $l
}

# tank deck wire loads, as spice/pll_top.spice
proc modeldecks::tank_wires {} {
    global root
    set f [open [file join $root spice pll_top.spice]]; set t [read $f]; close $f
    set nets {OUTP OUTN IP IN QP QN}
    set out {}
    foreach line [split $t \n] {
        if {[regexp -nocase {^(c\S+)\s+(\S+)\s+VSS\s+(\S+)\s*$} $line -> n a v] && [string toupper $a] in $nets} {
            lappend out "$n [string tolower $a] 0 $v"
        }
    }
    return $out
}

proc modeldecks::tank_deck {cfg name band points {front 0} {then ""}} {
    global root
    set vdd [dict get $cfg vdd]
    set codes [list "* wire loads of spice/pll_top.spice on these nets" {*}[tank_wires]]
    foreach {p w c} [list band 4 $band amp 6 0 tgt 3 0] {
        set k [expr {$w - 1}]
        foreach x [bits $c $w] { lappend codes "v$p$k $p$k 0 [expr {$x * $vdd}]"; incr k -1 }
    }
    lappend codes "vden den 0 0"
    set body {}
    set k 0
    foreach pt $points {
        lappend body "* point $k: [dict get $pt vtune] V, AMP [dict get $pt amp], DET_EN [dict get $pt det], TGT [dict get $pt tgt]"
        lappend body "alter vvt dc = [dict get $pt vtune]"
        set i 5
        foreach x [bits [dict get $pt amp] 6] { lappend body "alter vamp$i dc = [expr {$x * $vdd}]"; incr i -1 }
        set i 2
        foreach x [bits [dict get $pt tgt] 3] { lappend body "alter vtgt$i dc = [expr {$x * $vdd}]"; incr i -1 }
        lappend body "alter vden dc = [expr {[dict get $pt det] * $vdd}]"
        lappend body "tran 4p 10n 0 4p"
        lappend body "let vd = v(outp) - v(outn)"
        foreach {v init} {ta -1 tb -1 vx -99 vn 99 h0 -99 h1 -99} { lappend body "let $v = $init" }
        lappend body "meas tran ta when vd=0 rise=1 from=5.2n"
        lappend body "meas tran tb when vd=0 rise=17 from=5.2n"
        lappend body "meas tran vx max vd from=8n to=10n"
        lappend body "meas tran vn min vd from=8n to=10n"
        lappend body "meas tran h0 find v(amp_hi) at=8.6n"
        lappend body "meas tran h1 find v(amp_hi) at=9.9n"
        lappend body "echo RESULT $k \$&ta \$&tb \$&vx \$&vn \$&h0 \$&h1"
        lappend body "destroy all"
        incr k
    }
    set deck [string map [list @HEADER@ [dict get $cfg header] @NETLIST@ [dict get $cfg netlist] \
                  @CODES@ [join $codes \n] @POINTS@ [join $body \n]] [loopdecks::template tank.sp benches/model]]
    queue_deck $cfg $name $deck $front $then
}

# tank results
proc modeldecks::tank_results {cfg name points} {
    set vdd [dict get $cfg vdd]
    set ltext [deck_log $cfg $name]
    set res {}
    foreach line [split $ltext \n] {
        if {[regexp {^RESULT\s+(\d+)\s+(.*)$} $line -> k rest]} { set r($k) [regexp -all -inline {\S+} $rest] }
    }
    set k 0
    set out {}
    foreach pt $points {
        if {![info exists r($k)] || [llength $r($k)] != 6} { error "$name: no result line for point $k" }
        lassign $r($k) ta tb vx vn h0 h1
        foreach x $r($k) {
            if {![string is double -strict $x]} { error "$name: point $k: '$x' is not a number" }
        }
        if {$vx < -90 || $vn > 90 || $h0 < -90 || $h1 < -90} { error "$name: point $k: a swing or AMP_HI measure found nothing" }
        set vpp [expr {$vx - $vn}]
        set f 0.0
        # under 50 mV is no oscillation
        if {$ta > 0 && $tb > $ta && $vpp > 0.05} { set f [expr {16.0 / ($tb - $ta)}] }
        # detector decision
        set hi [expr {$h1 > 0.5 * $vdd ? 1 : 0}]
        set hi0 [expr {$h0 > 0.5 * $vdd ? 1 : 0}]
        set d [dict merge $pt [dict create f $f vpp $vpp hi $hi settled [expr {$hi == $hi0}]]]
        lappend out $d
        incr k
    }
    return $out
}

proc modeldecks::show_point {band d} {
    set fs [expr {[dict get $d f] > 0 ? [format "%.4f GHz" [expr {[dict get $d f] / 1e9}]] : "no oscillation"}]
    set h  [expr {[dict get $d det] ? " AMP_HI [dict get $d hi][expr {[dict get $d settled] ? {} : { (unsettled)}}]" : ""}]
    puts "  band $band VTUNE [format %.3f [dict get $d vtune]] V AMP [dict get $d amp] DET_EN [dict get $d det] TGT [dict get $d tgt]: $fs, [format %.3f [dict get $d vpp]] Vpp$h"
}

# pump decks

proc modeldecks::pump_deck {cfg} {
    set vdd [dict get $cfg vdd]
    set body {}
    for {set c 0} {$c < 8} {incr c} {
        set i 2
        foreach x [bits $c 3] { lappend body "alter vi$i dc = [expr {$x * $vdd}]"; incr i -1 }
        foreach {dir up dn} {up 1 0 dn 0 1} {
            lappend body "alter vup dc = [expr {$up * $vdd}]" "alter vupb dc = [expr {(1 - $up) * $vdd}]"
            lappend body "alter vdn dc = [expr {$dn * $vdd}]" "alter vdnb dc = [expr {(1 - $dn) * $vdd}]"
            lappend body "op" "echo ICP $c $dir \$&i(vcp)" "destroy all"
            # pump noise, default solver
            lappend body "noise v(pn) vnd dec 1 1e4 1e8" "setplot noise1" \
                "let n1 = onoise_spectrum\[0\]" "let n2 = onoise_spectrum\[1\]" "let n3 = onoise_spectrum\[2\]" "let n4 = onoise_spectrum\[3\]" \
                "let n5 = onoise_spectrum\[4\]" "echo PNOISE $c $dir \$&n1 \$&n2 \$&n3 \$&n4 \$&n5" "destroy all"
        }
    }
    # park
    lappend body "alter vup dc = 0" "alter vupb dc = $vdd" "alter vdn dc = 0" "alter vdnb dc = $vdd"
    lappend body "alter vvth dc = $vdd"
    foreach dv {-0.1 0.1} {
        lappend body "alter vcp dc = [expr {0.5 * $vdd + $dv}]" "op" "echo PARK [expr {0.5 * $vdd + $dv}] \$&i(vcp)" "destroy all"
    }
    # park, EN low
    lappend body "alter ven dc = 0"
    foreach dv {-0.1 0.1} {
        lappend body "alter vcp dc = [expr {0.5 * $vdd + $dv}]" "op" "echo PARK0 [expr {0.5 * $vdd + $dv}] \$&i(vcp)" "destroy all"
    }
    lappend body "alter ven dc = $vdd"
    # window comparator sweep
    lappend body "alter vvth dc = 0"
    lappend body "dc vcp 0.1 [expr {$vdd - 0.1}] 0.002"
    foreach {v n d} {tlo tune_lo fall thi tune_hi rise} {
        lappend body "let $v = -1" "meas dc $v when v($n)=[expr {0.5 * $vdd}] $d=1"
    }
    lappend body "echo WINDOW \$&tlo \$&thi"
    # loop filter ac
    lappend body "ac dec 20 10 1e9" "let r3v = real(v(cpa)/i(vfa))" "let yp = 1/v(cpa) - 1/r3v" \
        "let ypr = real(yp)" "let ypc = imag(yp)/(2*pi*frequency)" "let tau3 = imag(1/v(vtb))/(2*pi*frequency)"
    foreach {v w at} {r3 r3v 1e3 gr2 ypr 3e8 c1 ypc 3e8 ctot ypc 10 t3 tau3 1e6} {
        lappend body "let $v = -1" "meas ac $v find $w at=$at"
    }
    lappend body "let f_r2 = 1/gr2" "let f_c2 = ctot - c1" "let f_c3 = t3/r3" \
        "echo FILTER \$&f_r2 \$&f_c2 \$&c1 \$&r3 \$&f_c3"
    set deck [string map [list @HEADER@ [dict get $cfg header] @NETLIST@ [dict get $cfg netlist] \
                  @POINTS@ [join $body \n]] [loopdecks::template pump.sp benches/model]]
    queue_deck $cfg pump $deck
}

# pump results
proc modeldecks::pump_results {cfg} {
    set ltext [deck_log $cfg pump]
    set icp {}; set mm {}; set noise {}
    foreach line [split $ltext \n] {
        if {[regexp {^ICP\s+(\d)\s+(up|dn)\s+(\S+)} $line -> c dir i]} { set cur($c,$dir) $i }
        if {[regexp {^PNOISE\s+(\d)\s+(up|dn)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> c dir n1 n2 n3 n4 n5]} { set pn($c,$dir) [list $n1 $n2 $n3 $n4 $n5] }
        if {[regexp {^PARK\s+(\S+)\s+(\S+)} $line -> v i]} { lappend park $v $i }
        if {[regexp {^PARK0\s+(\S+)\s+(\S+)} $line -> v i]} { lappend park0 $v $i }
        if {[regexp {^WINDOW\s+(\S+)\s+(\S+)} $line -> tlo thi]} { set win [list $tlo $thi] }
        if {[regexp {^FILTER\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> r2 c2 c1 r3 c3]} { set filt [list $r2 $c2 $c1 $r3 $c3] }
    }
    for {set c 0} {$c < 8} {incr c} {
        foreach dir {up dn} {
            if {![info exists cur($c,$dir)] || ![string is double -strict $cur($c,$dir)]} { error "pump: no $dir current at code $c" }
        }
        # UP positive, DN negative
        set iu $cur($c,up); set id [expr {-$cur($c,dn)}]
        if {$iu <= 0 || $id <= 0} { error "pump: code $c gives UP [format %.3g $iu] A, DN [format %.3g $id] A" }
        foreach dir {up dn} {
            if {![info exists pn($c,$dir)]} { error "pump: no $dir noise at code $c" }
            foreach x $pn($c,$dir) { if {![string is double -strict $x] || $x <= 0} { error "pump: $dir noise at code $c reads '$x'" } }
            lappend noise [list $c $dir {*}$pn($c,$dir)]
        }
        lappend icp [expr {0.5 * ($iu + $id)}]
        lappend mm [expr {($iu - $id) / (0.5 * ($iu + $id))}]
    }
    if {![info exists park] || [llength $park] != 4} { error "pump: no park operating points" }
    lassign $park v1 i1 v2 i2
    # park source and resistance
    set rpark [expr {-($v2 - $v1) / ($i2 - $i1)}]
    set vpark [expr {$v1 + $i1 * $rpark}]
    # park with EN low
    if {![info exists park0] || [llength $park0] != 4} { error "pump: no park operating points with EN low" }
    lassign $park0 v1 i1 v2 i2
    set gpark0 [expr {-($i2 - $i1) / ($v2 - $v1)}]
    set vpark0 [expr {abs($gpark0) > 1e-12 ? $v1 + $i1 / $gpark0 : 0.0}]
    if {![info exists win]} { error "pump: no window thresholds" }
    lassign $win tlo thi
    if {$tlo <= 0 || $thi <= 0} { error "pump: a window threshold was not found (TUNE_LO [format %.3g $tlo], TUNE_HI [format %.3g $thi])" }
    if {$rpark <= 0 || $rpark > 1e6} { error "pump: the park reads [format %.3g $rpark] ohm" }
    if {![info exists filt]} { error "pump: no loop filter line" }
    foreach x $filt n {R2 C2 C1 R3 C3} {
        if {![string is double -strict $x] || $x <= 0} { error "pump: the loop filter's $n reads '$x'" }
    }
    lassign $filt r2 c2 c1 r3 c3
    return [dict create icp $icp mm $mm noise $noise vpark $vpark rpark $rpark gpark0 $gpark0 vpark0 $vpark0 tune_lo $tlo tune_hi $thi \
                filter [dict create r2 $r2 c2 $c2 c1 $c1 r3 $r3 c3 $c3]]
}

# cold-start deck

# DIV - REF over ten cycles
proc modeldecks::edge_measure {tag tv} {
    return [string map [list @TAG@ $tag @TV@ $tv] {
let jl = floor((@TV@ - tr0)/tref)
let worst = 0
let dsum = 0
let k = 0
let okm = 1
while k < 10
  let tw = tr0 + (jl - 9 + k)*tref - tref/2
  let d = 1
  meas tran d trig v(refa) val=0.5 rise=1 td=$&tw targ v(fdiva) val=0.5 rise=1 td=$&tw
  if abs(d) > 0.5*tref
    let okm = 0
  end
  let dsum = dsum + d
  if abs(d) > worst
    let worst = abs(d)
  end
  let k = k + 1
end
let ta = tr0 + (jl - 9)*tref
let tb = tr0 + jl*tref
let vt = -1
meas tran vt avg v(vtune) from=$&ta to=$&tb
if okm = 0
  let worst = -1
end
echo @TAG@ $&worst $&dsum $&vt
}]
}

proc modeldecks::measure_lines {} {
    set m {
let npt = length(time)
let tend = time[npt-1]
let tr0 = -1
meas tran tr0 when v(refa)=0.5 rise=1
let te = -1
meas tran te when v(vbias)=0.5 rise=1
let tl = -1
meas tran tl when v(vlock)=0.5 rise=1
let ae = v(vamperr)[npt-1]
let lkend = v(vlock)[npt-1]
let lolend = v(vlol)[npt-1]
let beend = v(vbanderr)[npt-1]
echo END $&tend $&te $&tl $&ae $&lkend $&lolend $&beend
if tl > 0
  let bl = -1
  let al = -1
  let il = -1
  let vl = -1
  meas tran bl find v(vband) at=$&tl
  meas tran al find v(vamp) at=$&tl
  meas tran il find v(vicp) at=$&tl
  meas tran vl find v(vtune) at=$&tl
  echo ATLOCK $&bl $&al $&il $&vl
}
    append m "  " [edge_measure BEFORE tl] "\n"
    append m "  let tq = tend - 2e-9\n"
    append m "  " [edge_measure AFTER tq] "\n"
    append m "end\n"
    return $m
}

# logic sources
proc modeldecks::logic_sources {} {
    global root
    set src [list [file join $root model loop_cosim.sv] [file join $root model mmd_div.sv] [file join $root tb ctrl_cosim.sv]]
    foreach f [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]] { lappend src $f }
    foreach f $src { if {![file exists $f]} { error "the logic source $f is missing" } }
    return $src
}

# first calibration alone
proc modeldecks::cal0_lines {} {
    return {
let npt = length(time)
let d1 = v(vdet)[npt-1]
if d1 > 0.5
  delete all
  stop when v(vdet) < 0.5
  resume
  let npt = length(time)
  let tq = time[npt-1] + 0.1e-6
  delete all
  stop when time > $&tq
  resume
end
let npt = length(time)
let tend = time[npt-1]
let te = -1
meas tran te when v(vbias)=0.5 rise=1
let ton = -1
meas tran ton when v(vdet)=0.5 rise=1
let toff = -1
meas tran toff when v(vdet)=0.5 fall=1
let tae = -1
meas tran tae when v(vamperr)=0.5 rise=1
let tfd = -1
meas tran tfd when v(fdiva)=0.5 rise=1
let ae = v(vamperr)[npt-1]
let aend = v(vamp)[npt-1]
echo CAL0 $&tend $&te $&ton $&toff $&tae $&tfd $&ae $&aend
let bmin = -1
let bmax = -1
let bae = -1
if te > 0
  meas tran bmin min v(vband) from=$&te to=$&tend
  meas tran bmax max v(vband) from=$&te to=$&tend
end
if tae > 0
  meas tran bae find v(vband) at=$&tae
end
echo CAL0BAND $&bmin $&bmax $&bae
}
}

# cal0 results
proc modeldecks::cal0_results {cfg name} {
    set ltext [deck_log $cfg $name]
    set keys {tend te t_det_on t_det_off t_amp_err t_fdiv amp_err amp band_min band_max band_at_amp_err}
    set vals {}
    foreach tag {CAL0 CAL0BAND} n {8 3} {
        if {![regexp -line "^$tag (.*)\$" $ltext -> rest]} { error "$name: no $tag line" }
        set w [regexp -all -inline {\S+} $rest]
        if {[llength $w] != $n} { error "$name: the $tag line has [llength $w] values, not $n" }
        foreach x $w { if {![string is double -strict $x]} { error "$name: the $tag line has '$x'" } }
        lappend vals {*}$w
    }
    set r [dict create]
    foreach k $keys v $vals { dict set r $k $v }
    dict set r amp_err [expr {[dict get $r amp_err] > 0.5}]
    dict set r amp [expr {int(round([dict get $r amp]))}]
    return $r
}

# cold start of one LO
proc modeldecks::coldstart_deck {cfg name chan tx tgt n0 params vco osdi {stop lock}} {
    set folder [file join [dict get $cfg dir] $name]
    file mkdir $folder
    set vvp [file join $folder loop.vvp]
    set plines {}
    dict for {k v} $params { lappend plines ".param $k = $v" }
    set vlines {}
    dict for {k v} $vco { lappend vlines "$k=$v" }
    if {$stop eq "lock"} {
        # LOCK or BAND_ERR ends a run
        set stops [list "stop when v(vlockd) > 0.5" "stop when v(vbanderrd) > 0.5"]
        set meas [measure_lines]
    } elseif {$stop eq "cal0"} {
        set stops [list "stop when v(vdet) > 0.5"]
        set meas [cal0_lines]
    } else {
        error "coldstart_deck: stop must be lock or cal0, not '$stop'"
    }
    set deck [string map [list @PARAMS@ [join $plines \n] @VCOPARAMS@ "\n+ [join $vlines "\n+ "]" \
                  @VVP@ $vvp @OSDI@ $osdi @STOP@ [join $stops \n] @MEASURE@ $meas] \
                  [loopdecks::template coldstart.sp model]]
    set f [open [file join $folder $name.sp] w]; puts $f $deck; close $f
    set ivl [concat [list iverilog -g2012 -s katydid_loop_cosim -o $vvp \
                 -Pkatydid_loop_cosim.CHAN=$chan -Pkatydid_loop_cosim.TX=$tx \
                 -Pkatydid_loop_cosim.TGT=$tgt -Pkatydid_loop_cosim.N0=$n0] [logic_sources]]
    queue $name $folder [list sh -c "[join $ivl { }] && exec ngspice -b $name.sp -o $name.log"]
}

# cold-start results
proc modeldecks::coldstart_results {cfg name} {
    set ltext [deck_log $cfg $name]
    set r [dict create]
    foreach line [split $ltext \n] {
        set w [regexp -all -inline {\S+} $line]
        switch -- [lindex $w 0] {
            END    { dict set r end [lrange $w 1 end] }
            ATLOCK { dict set r atlock [lrange $w 1 end] }
            BEFORE { dict set r before [lrange $w 1 end] }
            AFTER  { dict set r after [lrange $w 1 end] }
        }
    }
    if {![dict exists $r end] || [llength [dict get $r end]] != 7} { error "$name: no END line" }
    foreach x [dict get $r end] { if {![string is double -strict $x]} { error "$name: END line has '$x'" } }
    lassign [dict get $r end] tend te tl ae lk lol be
    set out [dict create tend $tend te $te tl $tl amp_err [expr {$ae > 0.5}] lock_end [expr {$lk > 0.5}] \
                 lol_end [expr {$lol > 0.5}] band_err_end [expr {$be > 0.5}]]
    if {$tl > 0} {
        foreach k {atlock before after} n {4 3 3} {
            if {![dict exists $r $k] || [llength [dict get $r $k]] != $n} { error "$name: LOCK rose but the $k line is missing" }
            foreach x [dict get $r $k] { if {![string is double -strict $x]} { error "$name: $k line has '$x'" } }
        }
        lassign [dict get $r atlock] b a i v
        dict set out band [expr {int(round($b))}]
        dict set out amp [expr {int(round($a))}]
        dict set out icp [expr {int(round($i))}]
        dict set out vtune_lock $v
        dict set out before [dict get $r before]
        dict set out after [dict get $r after]
    }
    return $out
}

# transistor measurements

# tank points
proc modeldecks::keep_points {band src pts} {
    foreach d $pts {
        dict set d band $band
        dict set d src $src
        lappend ::modeldecks::points $d
        show_point $band $d
    }
}

# amplitude search on transistors
proc modeldecks::search_start {cfg tag band tgt} {
    variable search
    set search($tag,code) 0
    set search($tag,bit) 32
    set search($tag,band) $band
    set search($tag,tgt) $tgt
    set search($tag,steps) {}
    search_queue $cfg $tag
}

proc modeldecks::search_queue {cfg tag} {
    variable search
    set try [expr {$search($tag,code) | $search($tag,bit)}]
    set pt [list [dict create vtune [expr {0.5 * [dict get $cfg vdd]}] amp $try det 1 tgt $search($tag,tgt)]]
    set name ${tag}_$try
    tank_deck $cfg $name $search($tag,band) $pt 1 [list modeldecks::search_done $cfg $tag $name $pt]
}

proc modeldecks::search_done {cfg tag name pt} {
    variable search
    set d [lindex [tank_results $cfg $name $pt] 0]
    keep_points $search($tag,band) search [list $d]
    if {![dict get $d settled]} { puts "  (the detector's two last decisions differ at AMP [dict get $d amp])" }
    lappend search($tag,steps) $d
    if {![dict get $d hi]} { set search($tag,code) [dict get $d amp] }
    set search($tag,bit) [expr {$search($tag,bit) >> 1}]
    if {$search($tag,bit) > 0} { search_queue $cfg $tag }
}

# dividers in a child tclsh
proc modeldecks::dividers_job {cfg fvco} {
    global root
    set folder [file join [dict get $cfg dir] dividers]
    file mkdir $folder
    set sub [dict replace $cfg dir $folder]
    set f [open [file join $folder dividers.tcl] w]
    puts $f [list set root $root]
    puts $f [list foreach s {meas.tcl loopdecks.tcl} {source [file join $root tcl $s]}]
    puts $f [list set cfg $sub]
    puts $f "set d \[loopdecks::dividers \$cfg $fvco\]"
    puts $f {puts "DIVRESULT [dict get $d ratio] [dict get $d modulus] [dict get $d latency] [dict get $d ck2div]"}
    close $f
    queue dividers $folder [list tclsh dividers.tcl]
}

proc modeldecks::dividers_results {} {
    variable done
    lassign $done(dividers) rc out secs
    if {$rc} { error "dividers: [lindex [split [string trim $out] \n] end]" }
    if {![regexp {DIVRESULT (\S+) (\S+) (\S+) (\S+)} $out -> ratio modulus latency ck2div]} { error "dividers: no result" }
    puts "deck dividers ran in [format %.1f $secs] s: div2 ratio [format %.4f $ratio], MMD modulus [format %.3f $modulus] at P 8, first FDIV edge [format %.3f [expr {$latency * 1e9}]] ns after release, CK_MMD to FDIV [format %.1f [expr {$ck2div * 1e12}]] ps"
    return [dict create ratio $ratio modulus $modulus latency $latency ck2div $ck2div]
}

# all transistor measurements
proc modeldecks::measure {cfg} {
    variable band_mid; variable tgt_product; variable tgt_test; variable search
    set vdd [dict get $cfg vdd]
    set vmid [expr {0.5 * $vdd}]
    set ::modeldecks::points {}
    puts "transistor runs at [dict get $cfg corner], VDD $vdd V (window [format %.3f [expr {2.0 * $vdd / 9}]]..[format %.3f [expr {7.0 * $vdd / 9}]] V, parked at $vmid V)"
    search_start $cfg s3 $band_mid $tgt_product
    foreach b [list 0 $band_mid 15] {
        # middle band codes
        set codes [expr {$b == $band_mid ? {16 40 48 63} : {16 24 32 40 48 63}}]
        set pts {}
        foreach a $codes {
            lappend pts [dict create vtune $vmid amp $a det 1 tgt [expr {$a == 63 ? $tgt_test : $tgt_product}]]
        }
        set swingpts($b) $pts
        tank_deck $cfg swing$b $b $pts
    }
    dividers_job $cfg 4.96e9
    pump_deck $cfg
    pfd_deck $cfg
    run_all
    foreach b [array names swingpts] { keep_points $b swing [tank_results $cfg swing$b $swingpts($b)] }
    set div  [dividers_results]
    set pump [pump_results $cfg]
    set pfd  [pfd_results $cfg]
    return [dict create div $div pump $pump pfd $pfd]
}

# fits

# least squares
proc modeldecks::lsq {A y} {
    set n [llength [lindex $A 0]]
    if {[llength $A] < $n} { error "lsq: [llength $A] points for $n unknowns" }
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} { set M($i,$j) 0.0 }
        set b($i) 0.0
    }
    foreach row $A yi $y {
        for {set i 0} {$i < $n} {incr i} {
            set ri [lindex $row $i]
            if {$ri == 0} continue
            for {set j 0} {$j < $n} {incr j} { set M($i,$j) [expr {$M($i,$j) + $ri * [lindex $row $j]}] }
            set b($i) [expr {$b($i) + $ri * $yi}]
        }
    }
    set rows {}
    set r {}
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        for {set j 0} {$j < $n} {incr j} { lappend row $M($i,$j) }
        lappend rows $row
        lappend r $b($i)
    }
    if {[catch {meas::solve $rows $r 1e-12} c]} {
        if {[regexp {unknown (\d+) is not determined} $c -> k]} { error "lsq: the points do not determine unknown $k" }
        error "lsq: $c"
    }
    return $c
}

# swing shape
proc modeldecks::swing_shape {a a0 ac} {
    return [expr {$a > $a0 ? 1.0 - exp(-($a - $a0) / $ac) : 0.0}]
}
proc modeldecks::swing_err {pts a0 ac} {
    set gg 0.0; set gv 0.0
    foreach p $pts { lassign $p a v; set g [swing_shape $a $a0 $ac]; set gg [expr {$gg + $g * $g}]; set gv [expr {$gv + $g * $v}] }
    if {$gg <= 0} { return [list Inf 0] }
    set vm [expr {$gv / $gg}]
    set e 0.0
    foreach p $pts { lassign $p a v; set e [expr {max($e, abs($vm * [swing_shape $a $a0 $ac] - $v))}] }
    return [list $e $vm]
}
# swing fit
proc modeldecks::fit_swing {pts} {
    if {[llength $pts] < 3} { error "swing fit: only [llength $pts] oscillating points (3 needed)" }
    set best [list Inf 0 0 0]
    set a0s {}; for {set x 0.0} {$x <= 20.0} {set x [expr {$x + 1.0}]} { lappend a0s $x }
    set acs {}; for {set x 4.0} {$x <= 200.0} {set x [expr {$x * 1.1}]} { lappend acs $x }
    foreach pass {0 1 2} {
        foreach a0 $a0s {
            foreach ac $acs {
                lassign [swing_err $pts $a0 $ac] e vm
                if {$e < [lindex $best 0]} { set best [list $e $vm $a0 $ac] }
            }
        }
        lassign $best e vm a0b acb
        set s [expr {$pass == 0 ? 0.2 : 0.04}]
        set a0s {}; for {set k -5} {$k <= 5} {incr k} { lappend a0s [expr {max(0.0, $a0b + $k * $s)}] }
        set acs {}; for {set k -5} {$k <= 5} {incr k} { lappend acs [expr {$acb * (1 + $k * $s * 0.1)}] }
    }
    lassign $best e vm a0 ac
    return [list $vm $a0 $ac $e]
}

# quadratic in band
proc modeldecks::quad3 {bs vs} {
    set A {}
    foreach b $bs { lappend A [list 1.0 $b [expr {$b * $b}]] }
    return [lsq $A $vs]
}

# model swing
proc modeldecks::model_swing {fit b a {x 0.0}} {
    set vm [expr {[dict get $fit vm0] + [dict get $fit vm1] * $b + [dict get $fit vm2] * $b * $b}]
    set a0 [expr {[dict get $fit a00] + [dict get $fit a01] * $b + [dict get $fit a02] * $b * $b}]
    set ac [expr {max([dict get $fit ac0] + [dict get $fit ac1] * $b + [dict get $fit ac2] * $b * $b, 1.0)}]
    set s [expr {$vm * [swing_shape $a $a0 $ac] * (1 + [dict get $fit sv] * $x)}]
    return [expr {max($s, 0.0)}]
}

# model search code
proc modeldecks::model_code {fit b vth} {
    for {set a 1} {$a <= 63} {incr a} { if {[model_swing $fit $b $a] > $vth} { return [list $a 1] } }
    return [list 63 0]
}

# detector threshold from the search
proc modeldecks::threshold_from_search {steps} {
    set lo {}; set hi {}
    foreach d $steps {
        if {[dict get $d hi]} {
            if {$hi eq "" || [dict get $d vpp] < $hi} { set hi [dict get $d vpp] }
        } else {
            if {$lo eq "" || [dict get $d vpp] > $lo} { set lo [dict get $d vpp] }
        }
    }
    if {$hi eq ""} { return [list [expr {$lo + 0.1}] 0 $lo {}] }
    if {$lo eq ""} { return [list [expr {0.5 * $hi}] 1 {} $hi] }
    if {$lo > $hi} { error "detector: AMP_HI 0 at $lo Vpp but 1 at $hi Vpp (not monotonic)" }
    return [list [expr {0.5 * ($lo + $hi)}] 1 $lo $hi]
}

# swing model
proc modeldecks::fit_swing_model {cfg bands} {
    set vmid [expr {0.5 * [dict get $cfg vdd]}]
    set vms {}; set a0s {}; set acs {}
    foreach b $bands {
        set pts {}
        foreach d $::modeldecks::points {
            if {[dict get $d band] == $b && [dict get $d det] && abs([dict get $d vtune] - $vmid) < 1e-6 && [dict get $d f] > 0} {
                lappend pts [list [dict get $d amp] [dict get $d vpp]]
            }
        }
        lassign [fit_swing [lsort -unique $pts]] vm a0 ac e
        puts "swing fit, band $b: Vpp is [format %.3f $vm] (1 - exp(-(AMP - [format %.2f $a0]) / [format %.2f $ac])) V, worst miss [format %.1f [expr {1e3 * $e}]] mV over [llength [lsort -unique $pts]] codes"
        lappend vms $vm; lappend a0s $a0; lappend acs $ac
    }
    set fit [dict create sv 0.0]
    foreach name {vm a0 ac} vals [list $vms $a0s $acs] {
        # one band for all
        if {[llength $bands] == 1} {
            lassign [list [lindex $vals 0] 0.0 0.0] c0 c1 c2
        } else {
            lassign [quad3 $bands $vals] c0 c1 c2
        }
        dict set fit ${name}0 $c0; dict set fit ${name}1 $c1; dict set fit ${name}2 $c2
    }
    # ac coefficients
    return $fit
}

# tuning runs
proc modeldecks::measure_tuning {cfg swing vth} {
    variable band_mid
    set vdd [dict get $cfg vdd]
    set vlo [expr {2.0 * $vdd / 9}]; set vhi [expr {7.0 * $vdd / 9}]; set vmid [expr {0.5 * $vdd}]
    for {set b 0} {$b < 16} {incr b} {
        set code [lindex [model_code $swing $b $vth] 0]
        set vs [expr {$b in [list 0 15] ? [list $vlo $vmid $vhi] : [list $vmid]}]
        if {$b == $band_mid} { set vs [list $vlo [expr {0.5 * ($vlo + $vmid)}] $vmid [expr {0.5 * ($vmid + $vhi)}] $vhi] }
        set pts {}
        foreach v $vs { lappend pts [dict create vtune [format %.4f $v] amp $code det 0 tgt 0] }
        set tp($b) $pts
        # longest decks first
        tank_deck $cfg tune$b $b $pts [expr {$b == $band_mid}]
    }
    run_all
    for {set b 0} {$b < 16} {incr b} {
        set r [tank_results $cfg tune$b $tp($b)]
        foreach d $r { if {[dict get $d f] <= 0} { error "band $b does not oscillate at AMP [dict get $d amp], VTUNE [dict get $d vtune] V" } }
        keep_points $b tune $r
    }
}

# swing against VTUNE
proc modeldecks::fit_sv {cfg} {
    variable band_mid
    set vdd [dict get $cfg vdd]
    set vmid [expr {0.5 * $vdd}]
    set svs {}
    foreach b [list 0 $band_mid 15] {
        set lo {}; set hi {}; set mid {}
        foreach d $::modeldecks::points {
            if {[dict get $d src] ne "tune" || [dict get $d band] != $b} continue
            set v [dict get $d vtune]
            if {$lo eq "" || $v < [lindex $lo 0]} { set lo [list $v [dict get $d vpp]] }
            if {$hi eq "" || $v > [lindex $hi 0]} { set hi [list $v [dict get $d vpp]] }
            if {abs($v - $vmid) < 1e-3} { set mid [dict get $d vpp] }
        }
        if {$mid eq "" || $lo eq "" || $hi eq ""} { error "band $b: tuning points missing" }
        lappend svs [expr {([lindex $hi 1] - [lindex $lo 1]) / ([lindex $hi 0] - [lindex $lo 0]) / $mid}]
    }
    set s 0.0; foreach x $svs { set s [expr {$s + $x}] }
    return [expr {$s / [llength $svs]}]
}

# tank capacitance fit
proc modeldecks::fit_tank {cfg} {
    variable lhenry
    set vc [expr {0.5 * [dict get $cfg vdd]}]
    set va 1.2
    set A {}; set y {}; set used {}
    foreach d $::modeldecks::points {
        if {[dict get $d f] <= 0 || [dict get $d vpp] < 0.1} continue
        set x [expr {[dict get $d vtune] - $vc}]
        set dd [expr {[dict get $d vpp] - $va}]
        set row {}
        for {set b 0} {$b < 16} {incr b} { lappend row [expr {$b == [dict get $d band] ? 1.0 : 0.0}] }
        lappend row $x [expr {$x * $x}] [expr {$x * $x * $x}] $dd [expr {$dd * $dd}] [expr {$dd * $dd * $dd}] [expr {double([dict get $d det])}]
        lappend A $row
        set w [expr {2 * acos(-1) * [dict get $d f]}]
        lappend y [expr {1e15 / ($w * $w * $lhenry)}]
        lappend used $d
    }
    set c [lsq $A $y]
    set fit [dict create lnh [expr {$lhenry * 1e9}] vc $vc va $va]
    for {set b 0} {$b < 16} {incr b} { dict set fit cb_$b [lindex $c $b] }
    foreach k {cv1 cv2 cv3 ka1 ka2 ka3 cdet} v [lrange $c 16 end] { dict set fit $k $v }
    return [list $fit $used]
}

# model frequency
proc modeldecks::model_f {tank swing b v a det} {
    set x [expr {$v - [dict get $tank vc]}]
    set s [model_swing $swing $b $a $x]
    set dd [expr {$s - [dict get $tank va]}]
    set c [expr {[dict get $tank cb_$b] + [dict get $tank cv1] * $x + [dict get $tank cv2] * $x * $x + [dict get $tank cv3] * $x * $x * $x \
                 + [dict get $tank ka1] * $dd + [dict get $tank ka2] * $dd * $dd + [dict get $tank ka3] * $dd * $dd * $dd + ($det ? [dict get $tank cdet] : 0.0)}]
    return [expr {1.0 / (2 * acos(-1) * sqrt([dict get $tank lnh] * 1e-9 * $c * 1e-15))}]
}

# pfd decks

# pfd ports by name
proc modeldecks::netlist_text {file {depth 0}} {
    if {$depth > 4} { error "netlist: .include nested too deep at $file" }
    set f [open $file]; set t [read $f]; close $f
    set out ""
    foreach line [split $t \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> inc]} {
            if {[file pathtype $inc] ne "absolute"} { set inc [file join [file dirname $file] $inc] }
            append out [netlist_text $inc [expr {$depth + 1}]] \n
        } else {
            append out $line \n
        }
    }
    return $out
}

proc modeldecks::pfd_deck {cfg} {
    set t [netlist_text [dict get $cfg netlist]]
    if {![regexp -line -nocase {^\.subckt\s+pfd\s+(.*)$} $t -> ports]} { error "pfd: no .subckt pfd in the netlist" }
    set ports [string toupper [regexp -all -inline {\S+} $ports]]
    foreach need {REF FDIV UP DN REF_DLY VDD VSS} {
        if {$need ni $ports} { error "pfd: the cell has no port $need" }
    }
    set nodes {}; set caps {}
    foreach p $ports {
        set n [expr {$p eq "VSS" ? "0" : [string tolower $p]}]
        lappend nodes $n
        if {$p ni {REF FDIV VDD VSS}} { lappend caps "c_$n $n 0 20f" }
    }
    set inst "xpfd [join $nodes] pfd\n[join $caps \n]"
    set m {}
    foreach {v node dir} {tr ref rise tu up rise tuf up fall trd ref_dly rise} {
        lappend m "let $v = -1" "meas tran $v when v($node)=vh $dir=1 from=22n"
    }
    set hasf [expr {"FDIV_DLY" in $ports}]
    if {$hasf} { lappend m "let tfd = -1" "meas tran tfd when v(fdiv_dly)=vh rise=1 from=22n" } else { lappend m "let tfd = 0" }
    lappend m "echo PFD \$&tr \$&tu \$&tuf \$&trd \$&tfd $hasf"
    set deck [string map [list @HEADER@ [dict get $cfg header] @NETLIST@ [dict get $cfg netlist] \
                  @INST@ $inst @MEAS@ [join $m \n]] [loopdecks::template pfd.sp benches/model]]
    queue_deck $cfg pfd $deck
}

# pfd results
proc modeldecks::pfd_results {cfg} {
    set ltext [deck_log $cfg pfd]
    if {![regexp {PFD (\S+) (\S+) (\S+) (\S+) (\S+) (\d)} $ltext -> tr tu tuf trd tfd hasf]} { error "pfd: no result line" }
    foreach x [list $tr $tu $tuf $trd] { if {![string is double -strict $x] || $x < 0} { error "pfd: a measure found nothing" } }
    set cq [expr {$tu - $tr}]; set w [expr {$tuf - $tu}]; set rd [expr {$trd - $tr}]
    if {$hasf} {
        if {![string is double -strict $tfd] || $tfd < 0} { error "pfd: no FDIV_DLY edge" }
        set fd [expr {$tfd - $tr}]
    } else { set fd $rd }
    if {$w <= 0 || $w > 2e-9 || $rd <= 0 || $rd > 5e-9} { error "pfd: reset pulse [format %.3g $w] s, REF_DLY [format %.3g $rd] s" }
    return [dict create clk_to_up $cq reset_pulse $w ref_dly $rd fdiv_dly $fd has_fdiv_dly $hasf]
}
