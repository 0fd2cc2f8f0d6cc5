# quadrature error of the four LO waveforms, degrees
# signed_deg = (rise_deg + fall_deg) / 2, positive when Q is late
package require Tcl 8.6
namespace eval iq {
    variable min_cycles 4     ;# least whole I cycles
    variable period_tol 0.02  ;# period spread allowed
}

proc iq::finite {name l} {
    foreach x $l {
        if {![string is double -strict $x] || $x != $x || abs($x) == Inf} {
            error "iq: $name holds a value that is not a finite number: $x"
        }
    }
}

# period check
proc iq::check_steady {name times T} {
    variable period_tol
    foreach a [lrange $times 0 end-1] b [lrange $times 1 end] {
        if {abs(($b - $a) - $T) > $period_tol * $T} {
            error [format "iq: unsteady period: a cycle of %s at %.4g s lasts %.4g s against the mean %.4g s" \
                       $name $a [expr {$b - $a}] $T]
        }
    }
}

# edge errors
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

# error over a window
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

# error from a wrdata file
proc iq::from_file {file ta tb {names {v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)}}} {
    set d [meas::read_wrdata $file]
    foreach v [concat time $names] {
        if {![dict exists $d $v]} { error "iq: $file holds no vector $v" }
    }
    lassign $names a b c e
    return [error_deg [dict get $d time] [dict get $d $a] [dict get $d $b] [dict get $d $c] [dict get $d $e] $ta $tb]
}
