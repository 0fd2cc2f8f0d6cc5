# vco phase noise at the model bench's locks, model/pn_isf.py
namespace eval vconoise {
    variable q_kick 10e-15      ;# about 2 % of the tank charge
    variable n_kick 24          ;# 12 differential, 12 common
    variable t_kick0 12e-9      ;# first kick
    variable t_space 2.5e-9     ;# kick spacing
    variable n_bias 16          ;# noise bias points
}

proc vconoise::subckt {text name} {
    set in 0; set ports ""; set body {}
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        if {!$in && [regexp -nocase "^\\s*\\.subckt\\s+$name\\s+(.*)\$" $line -> ports]} { set in 1; continue }
        if {$in && [regexp -nocase {^\s*\.ends} $line]} { return [list $ports $body] }
        if {$in} { lappend body $line }
    }
    error "vco noise: no .subckt $name in the netlist"
}

# lc_vco body, coil and wiring
proc vconoise::cells {cfg} {
    global root
    set ntext [modeldecks::netlist_text [dict get $cfg netlist]]
    lassign [subckt $ntext lc_vco] vports vbody
    set vports [string tolower [regexp -all -inline {\S+} $vports]]
    set want {outp outn vtune band3 band2 band1 band0 amp5 amp4 amp3 amp2 amp1 amp0 vdd vss}
    if {$vports ne $want} { error "vco noise: lc_vco's ports are '$vports', not '$want'" }
    set pmap [dict create outp outp outn outn vtune vt band3 b3 band2 b2 band1 b1 band0 b0 \
                  amp5 a5 amp4 a4 amp3 a3 amp2 a2 amp1 a1 amp0 a0 vdd vdd vss 0]
    set flat {}; set inner {}
    foreach line $vbody {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] == 0 || [string match {\**} [lindex $w 0]]} continue
        if {![string match -nocase x* [lindex $w 0]]} { error "vco noise: lc_vco's body holds '$line' (instances only are read)" }
        set out [list "[lindex $w 0]_pn"]
        foreach n [lrange $w 1 end-1] {
            set n [string tolower $n]
            if {[dict exists $pmap $n]} { lappend out [dict get $pmap $n] } else { lappend out $n; if {$n ni $inner} { lappend inner $n } }
        }
        lappend out [lindex $w end]
        lappend flat [join $out]
    }
    if {[llength $inner] == 0} { error "vco noise: lc_vco has no inner nodes" }
    lassign [subckt $ntext coil_pi] - cbody
    set lcoil ""; set rcoil ""
    foreach line $cbody {
        if {[regexp -nocase {^\s*l\w*\s+\S+\s+\S+\s+([0-9.eE+-]+)n\s} "$line " -> v]} { set lcoil [expr {$v * 1e-9}] }
        if {[regexp -nocase {^\s*r\w*\s+\S+\s+\S+\s+([0-9.eE+-]+)\s} "$line " -> v]} { set rcoil $v }
    }
    if {![string is double -strict $lcoil] || ![string is double -strict $rcoil]} { error "vco noise: coil_pi's L and R were not read" }
    set wires {}
    set fh [open [file join $root spice pll_top.spice]]
    foreach line [split [read $fh] \n] {
        if {[regexp -nocase {^\s*(cw\w+)\s+(OUTP|OUTN)\s+VSS\s+(\S+)} $line -> n node val]} { lappend wires "$n [string tolower $node] 0 $val" }
    }
    close $fh
    if {[llength $wires] == 0} { error "vco noise: no wiring on OUTP/OUTN in spice/pll_top.spice" }
    return [dict create flat $flat inner $inner lcoil $lcoil rcoil $rcoil wires $wires]
}

proc vconoise::codes {band amp} {
    set l {}
    set i 3; foreach x [modeldecks::bits $band 4] { lappend l "vb$i b$i 0 {vdd*$x}"; incr i -1 }
    set i 5; foreach x [modeldecks::bits $amp 6] { lappend l "va$i a$i 0 {vdd*$x}"; incr i -1 }
    return [join $l \n]
}

# isf transient pair
proc vconoise::queue_isf {cfg c tag band amp vt f} {
    variable q_kick; variable n_kick; variable t_kick0; variable t_space
    set per [expr {1.0 / $f}]
    set nper [expr {max(1, round($t_space / $per))}]
    set kicks {}
    for {set k 0} {$k < $n_kick} {incr k} {
        lappend kicks [list [expr {$t_kick0 + $k * $nper * $per + ($k / 2) * $per / ($n_kick / 2)}] [expr {$k % 2 ? "c" : "d"}]]
    }
    set tstop [expr {[lindex $kicks end 0] + $nper * $per + 0.2e-9}]
    set save "v(outp) v(outn)"
    foreach n [dict get $c inner] { append save " v(xvco.$n)" }
    foreach run {ref kick} {
        set extra {}
        if {$run eq "kick"} {
            foreach {ty nodes} {d {"ikd outn outp"} c {"ikcp 0 outp" "ikcn 0 outn"}} {
                set ipk [expr {2.0 * $q_kick / 4e-12}]
                set s "pwl(0 0"
                foreach k $kicks {
                    lassign $k t kt
                    if {$kt ne $ty} continue
                    append s [format " %.6fn 0 %.6fn %.6g %.6fn 0" [expr {$t * 1e9}] [expr {$t * 1e9 + 0.002}] $ipk [expr {$t * 1e9 + 0.004}]]
                }
                foreach nd $nodes { lappend extra "$nd $s)" }
            }
        }
        set deck [join [list "* model bench, VCO noise: band $band, AMP $amp, VTUNE $vt V, $run run" \
            ".include [dict get $cfg header]" ".include [dict get $cfg netlist]" \
            "vdd vdd 0 {vdd}" "vt vt 0 $vt" [codes $band $amp] \
            "xcoil outp outn 0 coil" "xvco outp outn vt b3 b2 b1 b0 a5 a4 a3 a2 a1 a0 vdd 0 lc_vco" \
            "* the detector off (DET_EN 0, clock low), as in lock" \
            "xamp outp outn a5 a4 a3 a2 a1 a0 0 0 0 0 0 hi vdd 0 amp_reader" \
            "xdiv2 outp outn ip in qp qn vdd vdd 0 div2" {*}[dict get $c wires] \
            "ikick outn outp pulse(0 2m 50p 20p 20p 100p 1)" {*}$extra \
            ".control" "option method=trap" "save $save" [format "tran 3.9973p %.6gn 0 3.9973p" [expr {$tstop * 1e9}]] \
            "set wr_singlescale" "set wr_vecnames" "wrdata $run.txt $save" "echo katydid run complete" ".endc" ".end"] \n]
        modeldecks::queue_deck $cfg ${tag}_$run $deck
    }
    set fk [open [file join [dict get $cfg dir] ${tag}_kicks.txt] w]
    puts $fk "# time_s type (d: +q into OUTP and -q into OUTN; c: +q into both); q = $q_kick C"
    foreach k $kicks { puts $fk [format "%.9e %s" {*}$k] }
    close $fk
}

# noise deck
proc vconoise::queue_noise {cfg c tag band amp vt} {
    global root
    variable n_bias; variable t_kick0
    set dir [dict get $cfg dir]
    modeldecks::deck_log $cfg ${tag}_ref
    set cmd [list python3 [file join $root model pn_isf.py] points --ref [file join $dir ${tag}_ref ref.txt] \
                 --before $t_kick0 --n $n_bias --inner {*}[dict get $c inner]]
    if {[catch {exec {*}$cmd 2>@1} out]} { error "pn_isf.py points: [lindex [split [string trim $out] \n] end]" }
    set bias {}
    foreach line [split $out \n] { if {[lindex $line 0] eq "POINT"} { lappend bias [lrange $line 1 end] } }
    if {[llength $bias] != $n_bias} { error "$tag: pn_isf.py points gave [llength $bias] bias points" }
    set ref [meas::read_wrdata [file join $dir ${tag}_ref ref.txt]]
    set body [list "* model bench, VCO noise: lc_vco frozen at bias points of the cycle (.noise)" \
        ".include [dict get $cfg header]" ".include [dict get $cfg netlist]" \
        "vdd vdd 0 {vdd}" "vt vt 0 $vt" [codes $band $amp] {*}[dict get $c flat] \
        "vfp outp 0 dc $vt" "vfn outn 0 dc $vt"]
    foreach n [dict get $c inner] { lappend body "vf_$n f_$n 0 dc 0.9" "lf_$n f_$n $n 1e3" }
    lappend body "bd nd 0 v = 0.5*(i(vfp) - i(vfn))" "bc nc 0 v = 0.5*(i(vfp) + i(vfn))" \
        "vdum dum 0 dc 0 ac 1" "rdum dum 0 1k" ".control"
    set t [dict get $ref time]; set vd {}
    foreach p [dict get $ref v(outp)] n [dict get $ref v(outn)] { lappend vd [expr {$p - $n}] }
    set f0 [meas::frequency [meas::crossings_in $t $vd 0.0 rise [expr {$t_kick0 - 3e-9}] $t_kick0]]
    foreach p $bias {
        lassign $p j th vp vn
        lappend body "alter vfp dc = $vp" "alter vfn dc = $vn"
        foreach n [dict get $c inner] v [lrange $p 4 end] { lappend body "alter vf_$n dc = $v" }
        foreach o {d c} {
            lappend body "noise v(n$o) vdum dec 1 1e4 1e6" "setplot noise1" \
                "let s1 = onoise_spectrum\[0\]" "let s2 = onoise_spectrum\[1\]" "let s3 = onoise_spectrum\[2\]" \
                "echo NOISELF $j $o \$&s1 \$&s2 \$&s3" "destroy all" \
                "noise v(n$o) vdum lin 2 [format %.6g $f0] [format %.6g [expr {1.001 * $f0}]]" "setplot noise1" \
                "let s4 = onoise_spectrum\[0\]" "echo NOISEF0 $j $o \$&s4" "destroy all"
        }
    }
    lappend body "echo katydid run complete" ".endc" ".end"
    modeldecks::queue_deck $cfg ${tag}_noise [join $body \n]
}

# one point's estimate
proc vconoise::estimate {cfg c tag} {
    global root
    variable n_bias; variable t_kick0
    set dir [dict get $cfg dir]
    set nlog [modeldecks::deck_log $cfg ${tag}_noise]
    modeldecks::deck_log $cfg ${tag}_kick
    foreach line [split $nlog \n] {
        if {[lindex $line 0] eq "NOISELF"} { set lf([lindex $line 1],[lindex $line 2]) [lrange $line 3 end] }
        if {[lindex $line 0] eq "NOISEF0"} { set hf([lindex $line 1],[lindex $line 2]) [lindex $line 3] }
    }
    set fn [open [file join $dir ${tag}_noise.txt] w]
    for {set j 0} {$j < $n_bias} {incr j} {
        foreach o {d c} {
            if {![info exists lf($j,$o)] || ![info exists hf($j,$o)] || [llength $lf($j,$o)] != 3} { close $fn; error "$tag: the noise deck printed no $o noise at point $j" }
            puts $fn "$j $o $lf($j,$o) $hf($j,$o)"
        }
    }
    close $fn
    set cmd [list python3 [file join $root model pn_isf.py] estimate --ref [file join $dir ${tag}_ref ref.txt] \
                 --kick [file join $dir ${tag}_kick kick.txt] --kicks [file join $dir ${tag}_kicks.txt] \
                 --noise [file join $dir ${tag}_noise.txt] --before $t_kick0 --temp [dict get $cfg temp] \
                 --lcoil [dict get $c lcoil] --rcoil [dict get $c rcoil] --fref 4.9e9]
    if {[catch {exec {*}$cmd 2>@1} out]} { error "pn_isf.py estimate ($tag): [lindex [split [string trim $out] \n] end]" }
    foreach line [split $out \n] { if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { set fig($k) $v } }
    foreach k {f0_ghz pn_white_1mhz_dbc pn_lf_10khz_dbc pn_lf_100khz_dbc pn_lf_1mhz_dbc pn_meas_1mhz_dbc vpp} {
        if {![info exists fig($k)] || ![string is double -strict $fig($k)]} { error "$tag: pn_isf.py printed no $k" }
    }
    # upconverted parts at their offsets
    return [list [expr {$fig(f0_ghz) * 1e9}] $fig(pn_white_1mhz_dbc) $fig(pn_lf_10khz_dbc) $fig(pn_lf_100khz_dbc) \
                 $fig(pn_lf_1mhz_dbc) $fig(pn_meas_1mhz_dbc) $fig(vpp)]
}

# noise at every lock
proc vconoise::at_locks {cfg locks} {
    set c [cells $cfg]
    set byf [lsort -real -index 4 $locks]
    set lo [lindex $byf 0]; set hi [lindex $byf end]
    set fmid [expr {0.5 * ([lindex $lo 4] + [lindex $hi 4])}]
    set chk {}
    foreach l $locks {
        if {[lindex $l 1] == [lindex $lo 1] || [lindex $l 1] == [lindex $hi 1]} continue
        if {$chk eq "" || abs([lindex $l 4] - $fmid) < abs([lindex $chk 4] - $fmid)} { set chk $l }
    }
    if {$chk eq ""} {
        foreach l $locks {
            if {$l eq $lo || $l eq $hi} continue
            if {$chk eq "" || abs([lindex $l 4] - $fmid) < abs([lindex $chk 4] - $fmid)} { set chk $l }
        }
    }
    if {$chk eq ""} { error "vco noise: fewer than three true locks" }
    set pts [list lo $lo hi $hi chk $chk]
    set t0 [clock milliseconds]
    foreach {tag l} $pts {
        lassign $l name band amp vt f
        queue_isf $cfg $c pn_$tag $band $amp [format %.4f $vt] $f
    }
    modeldecks::run_all
    foreach {tag l} $pts {
        lassign $l name band amp vt f
        queue_noise $cfg $c pn_$tag $band $amp [format %.4f $vt]
    }
    modeldecks::run_all
    foreach {tag l} $pts {
        set e($tag) [estimate $cfg $c pn_$tag]
        lassign $l name band amp vt f
        lassign $e($tag) f0 w l10 l100 l1 pn vpp
        puts [format "VCO noise at %s (band %d, AMP %d, VTUNE %.3f V, transistors): f0 %.4f GHz, %.3f Vpp; white %.2f dBc/Hz at 1 MHz, upconverted %.2f / %.2f / %.2f dBc/Hz at 10 kHz / 100 kHz / 1 MHz, total %.2f dBc/Hz at 1 MHz" \
                  $name $band $amp $vt [expr {$f0 / 1e9}] $vpp $w $l10 $l100 $l1 $pn]
    }
    puts "VCO noise runs (three points, two transients and a .noise deck each) took [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
    # line between the anchors, in dB
    lassign $e(lo) fa wa a10 a100 a1
    lassign $e(hi) fb wb b10 b100 b1
    set out [dict create]
    foreach l $locks {
        set u [expr {abs($fb - $fa) > 1e3 ? ([lindex $l 4] - $fa) / ($fb - $fa) : 0.5}]
        set row [list [lindex $l 4]]
        foreach x [list $wa $a10 $a100 $a1] y [list $wb $b10 $b100 $b1] { lappend row [expr {$x + $u * ($y - $x)}] }
        lassign $row - w - - l1
        lappend row [expr {10 * log10(pow(10, $w / 10.0) + pow(10, $l1 / 10.0))}]
        dict set out [lindex $l 0] $row
    }
    lassign $e(chk) - cw c10 c100 c1 cpn
    lassign [dict get $out [lindex $chk 0]] - iw i10 i100 i1 ipn
    puts [format "VCO noise, the line in f0 against the check point %s: total at 1 MHz %.2f (line) against %.2f dBc/Hz (run), %+.2f dB; white %+.2f dB, upconverted at 10 kHz %+.2f dB" \
              [lindex $chk 0] $ipn $cpn [expr {$ipn - $cpn}] [expr {$iw - $cw}] [expr {$i10 - $c10}]]
    return $out
}
