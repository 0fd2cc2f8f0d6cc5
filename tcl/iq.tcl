# The I/Q error at the mixer inputs, from the four LO waveforms LO_IP, LO_IN, LO_QP, LO_QN.
#   I = LO_IP - LO_IN, Q = LO_QP - LO_QN, each differential and crossing zero.
#   T      the measured period: the mean spacing of I's rising zero crossings in the window
#   rise_k = 360 (tQr - tIr_k) / T - 90, tQr the one rising crossing of Q in [tIr_k, tIr_k+1)
#   fall_k = 360 (tQf - tIf_k) / T - 90, tQf the one falling crossing of Q in [tIf_k, tIf_k+1)
#   rise_deg, fall_deg   the means of rise_k and fall_k over the measured cycles
#   signed_deg = (rise_deg + fall_deg) / 2, positive when Q is late (more than 90 degrees after I)
#   error_deg  = |signed_deg|
# A duty-cycle error of Q moves its rising and falling crossings opposite ways and cancels in the mean.
# Refused, with a one-line error and no figure: a value that is not finite, fewer than min_cycles cycles of
# I in the window, a period of I or Q off the mean by more than period_tol of it, an I cycle with no crossing
# of Q (or more than one) in the same direction, a missing vector.
# Uses tcl/meas.tcl (crossings_in, read_wrdata); source it first.
package require Tcl 8.6
namespace eval iq {
    variable min_cycles 4     ;# least number of whole I cycles averaged
    variable period_tol 0.02  ;# a cycle of I or Q within 2 % of the mean period (a garbled wave is far off)
}

proc iq::finite {name l} {
    foreach x $l {
        if {![string is double -strict $x] || $x != $x || abs($x) == Inf} {
            error "iq: $name holds a value that is not a finite number: $x"
        }
    }
}

# Spacings of consecutive times, each checked against the period T.
proc iq::check_steady {name times T} {
    variable period_tol
    foreach a [lrange $times 0 end-1] b [lrange $times 1 end] {
        if {abs(($b - $a) - $T) > $period_tol * $T} {
            error [format "iq: unsteady period: a cycle of %s at %.4g s lasts %.4g s against the mean %.4g s" \
                       $name $a [expr {$b - $a}] $T]
        }
    }
}

# The errors (degrees) of Q's crossings against I's, one a cycle of I: iedges and qedges of one direction.
proc iq::edge_errors {dir iedges qedges T} {
    set out {}
    foreach a [lrange $iedges 0 end-1] b [lrange $iedges 1 end] {
        set hits {}
        foreach q $qedges { if {$q >= $a && $q < $b} { lappend hits $q } }
        if {[llength $hits] == 0} {
            error [format "iq: no %s crossing of Q between I's %s crossings at %.4g and %.4g s" $dir $dir $a $b]
        }
        if {[llength $hits] > 1} {
            error [format "iq: %d %s crossings of Q between I's at %.4g and %.4g s" [llength $hits] $dir $a $b]
        }
        lappend out [expr {360.0 * ([lindex $hits 0] - $a) / $T - 90.0}]
    }
    return $out
}

proc iq::mean {l} {
    set s 0.0
    foreach x $l { set s [expr {$s + $x}] }
    return [expr {$s / [llength $l]}]
}

# The measurement over the window [ta, tb]: t and the four LO waveforms as lists of equal length.
# Returns a dict: signed_deg error_deg rise_deg fall_deg period_s cycles.
proc iq::error_deg {t ip in qp qn ta tb} {
    variable min_cycles
    set n [llength $t]
    foreach name {ip in qp qn} {
        if {[llength [set $name]] != $n} { error "iq: LO_[string toupper $name] has [llength [set $name]] points against $n times" }
    }
    if {$n < 2} { error "iq: fewer than two time points" }
    foreach name {t ip in qp qn ta tb} { finite $name [set $name] }
    if {$tb <= $ta} { error "iq: empty window $ta .. $tb" }
    set vi {}; set vq {}
    foreach a $ip b $in c $qp d $qn {
        lappend vi [expr {$a - $b}]
        lappend vq [expr {$c - $d}]
    }
    set ir [meas::crossings_in $t $vi 0.0 rise $ta $tb]
    set jf [meas::crossings_in $t $vi 0.0 fall $ta $tb]
    set qr [meas::crossings_in $t $vq 0.0 rise $ta $tb]
    set qf [meas::crossings_in $t $vq 0.0 fall $ta $tb]
    set cycles [expr {min([llength $ir], [llength $jf]) - 1}]
    if {$cycles < $min_cycles} {
        error "iq: too few crossings: [llength $ir] rising and [llength $jf] falling of I in the window, $min_cycles whole cycles needed"
    }
    set T [expr {([lindex $ir end] - [lindex $ir 0]) / ([llength $ir] - 1)}]
    check_steady "I (rising)" $ir $T
    check_steady "I (falling)" $jf $T
    set er [edge_errors rising $ir $qr $T]
    set ef [edge_errors falling $jf $qf $T]
    check_steady "Q (rising)" $qr $T
    check_steady "Q (falling)" $qf $T
    set rise [mean $er]
    set fall [mean $ef]
    set signed [expr {0.5 * ($rise + $fall)}]
    return [dict create signed_deg $signed error_deg [expr {abs($signed)}] rise_deg $rise fall_deg $fall \
                period_s $T cycles $cycles]
}

# The same from an ngspice wrdata file (wr_singlescale, wr_vecnames) holding the four vectors by name.
proc iq::from_file {file ta tb {names {v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)}}} {
    set d [meas::read_wrdata $file]
    foreach v [concat time $names] {
        if {![dict exists $d $v]} { error "iq: $file holds no vector $v" }
    }
    lassign $names a b c e
    return [error_deg [dict get $d time] [dict get $d $a] [dict get $d $b] [dict get $d $c] [dict get $d $e] $ta $tb]
}
