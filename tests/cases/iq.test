# i/q measurement on known-answer lines (tcl/iq.tcl)
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. tcl meas.tcl]
source [file join [file dirname [info script]] .. .. tcl iq.tcl]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# lo lines, 40 ps trapezoid edges, exact crossings at 2.44 GHz
set T [expr {1.0 / 2.44e9}]
set TR 40e-12
set VDD 1.8

# breakpoints of one line, starting low
proc line {rise fall tend} {
    global TR VDD
    set edges {}
    foreach t $rise { lappend edges [list $t 0 $VDD] }
    foreach t $fall { lappend edges [list $t $VDD 0] }
    set edges [lsort -real -index 0 $edges]
    set pts [list 0.0 0.0]
    foreach e $edges {
        lassign $e te from to
        lappend pts [expr {$te - $TR / 2}] $from [expr {$te + $TR / 2}] $to
    }
    lappend pts $tend [lindex $pts end]
    return $pts
}

# values at sorted times
proc eval_at {pts times} {
    set out {}
    set i 0
    set np [expr {[llength $pts] / 2}]
    foreach t $times {
        while {$i < $np - 2 && [lindex $pts [expr {2 * ($i + 1)}]] <= $t} { incr i }
        set ta [lindex $pts [expr {2 * $i}]];       set va [lindex $pts [expr {2 * $i + 1}]]
        set tb [lindex $pts [expr {2 * $i + 2}]];   set vb [lindex $pts [expr {2 * $i + 3}]]
        if {$t <= $ta} { lappend out $va } elseif {$t >= $tb} { lappend out $vb } else {
            lappend out [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
        }
    }
    return $out
}

# seeded normal deviate, box-muller
proc gauss {} {
    set u [expr {1.0 - rand()}]
    return [expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1) * rand())}]
}

# four lo lines, {t ip in qp qn}; qr, qf in degrees, 90 quadrature
proc lo_lines {n {qr 90.0} {qf 90.0} {dI 0.5} {sigma 0.0} {qdiv 1}} {
    global T
    set t0 0.3e-9
    set tend [expr {$t0 + ($n + 1) * $T}]
    foreach v {ipr ipf qpr qpf} { set $v {} }
    for {set k 0} {$k < $n} {incr k} {
        set a [expr {$t0 + $k * $T}]
        lappend ipr [expr {$a + $sigma * [gauss]}]
        lappend ipf [expr {$a + $dI * $T + $sigma * [gauss]}]
    }
    set TQ [expr {$qdiv * $T}]
    for {set k 0} {$k < $n / $qdiv} {incr k} {
        set a [expr {$t0 + $k * $TQ}]
        lappend qpr [expr {$a + $qr / 360.0 * $T + $sigma * [gauss]}]
        lappend qpf [expr {$a + $dI * $TQ + $qf / 360.0 * $T + $sigma * [gauss]}]
    }
    # n lines, own jitter
    set inr {}; set inf {}; set qnr {}; set qnf {}
    foreach x $ipf { lappend inr [expr {$x + $sigma * [gauss]}] }
    foreach x $ipr { lappend inf [expr {$x + $sigma * [gauss]}] }
    foreach x $qpf { lappend qnr [expr {$x + $sigma * [gauss]}] }
    foreach x $qpr { lappend qnf [expr {$x + $sigma * [gauss]}] }
    set lines [list [line $ipr $ipf $tend] [line $inr $inf $tend] [line $qpr $qpf $tend] [line $qnr $qnf $tend]]
    # n lines start high
    set l1 [lindex $lines 1]; set l3 [lindex $lines 3]
    lset lines 1 [start_high $l1]
    lset lines 3 [start_high $l3]
    set times {}
    foreach l $lines { foreach {x -} $l { lappend times $x } }
    set times [lsort -real -unique $times]
    set out [list $times]
    foreach l $lines { lappend out [eval_at $l $times] }
    return $out
}
# high start before a first fall
proc start_high {pts} {
    global VDD
    if {[lindex $pts 3] == $VDD} {
        lset pts 1 $VDD
    }
    return $pts
}

proc measure {w {ta 1e-9} {tb {}}} {
    lassign $w t ip in qp qn
    if {$tb eq ""} { set tb [expr {[lindex $t end] - 0.5e-9}] }
    return [iq::error_deg $t $ip $in $qp $qn $ta $tb]
}

test iq-1 {exact quadrature reads zero on both edges} -body {
    set r [measure [lo_lines 40]]
    list [near [dict get $r rise_deg] 0 1e-6] [near [dict get $r fall_deg] 0 1e-6] \
         [near [dict get $r error_deg] 0 1e-6] [near [dict get $r period_s] $T 1e-18]
} -result {1 1 1 1}

test iq-2 {Q 4 degrees late: error_deg 4, signed +4} -body {
    set r [measure [lo_lines 40 94 94]]
    list [near [dict get $r error_deg] 4 1e-6] [near [dict get $r signed_deg] 4 1e-6]
} -result {1 1}

test iq-3 {second-review case 2: Q 4 degrees early gives error_deg 4 and signed -4, not -4 as the error} -body {
    set r [measure [lo_lines 40 86 86]]
    list [near [dict get $r error_deg] 4 1e-6] [near [dict get $r signed_deg] -4 1e-6] \
         [near [dict get $r rise_deg] -4 1e-6] [near [dict get $r fall_deg] -4 1e-6]
} -result {1 1 1 1}

test iq-4 {a duty skew of Q (rising crossing 3 degrees late, falling 3 early) cancels in the mean} -body {
    set r [measure [lo_lines 40 93 87]]
    list [near [dict get $r rise_deg] 3 1e-6] [near [dict get $r fall_deg] -3 1e-6] \
         [near [dict get $r error_deg] 0 1e-6]
} -result {1 1 1}

test iq-5 {a 53 % duty of I with Q following it is no I/Q error} -body {
    set r [measure [lo_lines 40 90 90 0.53]]
    near [dict get $r error_deg] 0 1e-6
} -result 1

test iq-6 {a duty skew on top of a 1.5 degree late Q: the mean keeps the 1.5} -body {
    set r [measure [lo_lines 40 93.5 89.5]]
    list [near [dict get $r signed_deg] 1.5 1e-6] [near [dict get $r rise_deg] 3.5 1e-6]
} -result {1 1}

test iq-7 {a small jitter (0.3 ps rms an edge, 0.26 degree) leaves a 2 degree late Q within 0.1 degree} -setup {
    expr {srand(7)}
} -body {
    set r [measure [lo_lines 60 92 92 0.5 0.3e-12]]
    list [near [dict get $r signed_deg] 2 0.1] [expr {[dict get $r cycles] >= 55}]
} -result {1 1}

test iq-8 {the same jitter on Q 2 degrees early gives a positive error_deg and a negative signed value} -setup {
    expr {srand(11)}
} -body {
    set r [measure [lo_lines 60 88 88 0.5 0.3e-12]]
    list [near [dict get $r error_deg] 2 0.1] [expr {[dict get $r signed_deg] < 0}]
} -result {1 1}

test iq-9 {the window sets the cycles measured} -body {
    set r [measure [lo_lines 40 94 94] 2e-9 6e-9]
    list [dict get $r cycles] [near [dict get $r error_deg] 4 1e-6]
} -result {8 1}

# line k of a sampled set, and shifted points
proc line_of {w k} {
    set out {}
    foreach x [lindex $w 0] y [lindex $w $k] { lappend out $x $y }
    return $out
}
proc pairs {pts} {
    set out {}
    foreach {x y} $pts { lappend out [list $x $y] }
    return $out
}
proc shift_after {pts ts d} {
    set out {}
    foreach {x y} $pts { lappend out [expr {$x > $ts ? $x + $d : $x}] $y }
    return $out
}

# refusals
test iq-refuse-1 {too few crossings in the window} -body {
    measure [lo_lines 40 94 94] 2e-9 3.3e-9
} -returnCodes error -match glob -result {iq: too few crossings*}

test iq-refuse-2 {an unsteady period: the I lines' edges after 8 ns come 0.05 T late (one cycle 5 % long)} -body {
    set w [lo_lines 40]
    lassign $w t ip in qp qn
    set d [expr {0.05 * $T}]
    set ip2 [eval_at [shift_after [line_of $w 1] 8e-9 $d] $t]
    set in2 [eval_at [shift_after [line_of $w 2] 8e-9 $d] $t]
    iq::error_deg $t $ip2 $in2 $qp $qn 1e-9 [expr {[lindex $t end] - 0.5e-9}]
} -returnCodes error -match glob -result {iq: unsteady period*}

test iq-refuse-3 {Q stuck high: no crossing of Q between I's} -body {
    lassign [lo_lines 40] t ip in qp qn
    set qp [lrepeat [llength $t] $VDD]
    set qn [lrepeat [llength $t] 0.0]
    iq::error_deg $t $ip $in $qp $qn 1e-9 15e-9
} -returnCodes error -match glob -result {iq: no rising crossing of Q between I's*}

test iq-refuse-4 {Q at a third of I's frequency: an I cycle with no crossing of Q} -body {
    measure [lo_lines 42 90 90 0.5 0.0 3]
} -returnCodes error -match glob -result {iq: no rising crossing of Q*}

test iq-refuse-5 {a value that is not a number (NaN in LO_QP)} -body {
    lassign [lo_lines 40] t ip in qp qn
    lset qp 100 NaN
    iq::error_deg $t $ip $in $qp $qn 1e-9 15e-9
} -returnCodes error -match glob -result {iq: qp holds a value that is not a finite number*}

test iq-refuse-6 {an infinite time} -body {
    lassign [lo_lines 40] t ip in qp qn
    lset t end Inf
    iq::error_deg $t $ip $in $qp $qn 1e-9 15e-9
} -returnCodes error -match glob -result {iq: t holds a value that is not a finite number*}

test iq-refuse-7 {a line shorter than the time list} -body {
    lassign [lo_lines 40] t ip in qp qn
    iq::error_deg $t $ip $in [lrange $qp 0 end-1] $qn 1e-9 15e-9
} -returnCodes error -match glob -result {iq: LO_QP has * points against * times}

test iq-refuse-8 {Q crossing three times in an I cycle (a runt low pulse on QP at 5.40 ns)} -body {
    set w [lo_lines 40]
    set qpl [line_of $w 3]
    set runt [list 5.39e-9 $VDD 5.40e-9 0.0 5.45e-9 0.0 5.46e-9 $VDD]
    set pts {}
    foreach {x y} $qpl {
        if {$x > 5.39e-9 && $x < 5.46e-9} continue
        lappend pts $x $y
    }
    set pts [concat {*}[lsort -real -index 0 [concat [pairs $pts] [pairs $runt]]]]
    set t [lsort -real -unique [concat [lindex $w 0] {5.39e-9 5.40e-9 5.45e-9 5.46e-9}]]
    set ip [eval_at [line_of $w 1] $t]
    set in [eval_at [line_of $w 2] $t]
    set qn [eval_at [line_of $w 4] $t]
    iq::error_deg $t $ip $in [eval_at $pts $t] $qn 1e-9 15e-9
} -returnCodes error -match glob -result {iq: * crossings of Q between I's*}

# file reader
set wave [file join [temporaryDirectory] iq_wave.txt]
proc write_wave {file w names} {
    set f [open $file w]
    puts $f [join [concat time $names] " "]
    foreach x [lindex $w 0] a [lindex $w 1] b [lindex $w 2] c [lindex $w 3] d [lindex $w 4] {
        puts $f "$x $a $b $c $d"
    }
    close $f
}

test iq-file-1 {a wrdata file of the four lines gives the same figure} -body {
    write_wave $wave [lo_lines 40 86 86] {v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)}
    set r [iq::from_file $wave 1e-9 15e-9]
    list [near [dict get $r error_deg] 4 1e-6] [near [dict get $r signed_deg] -4 1e-6]
} -cleanup { file delete $wave } -result {1 1}

test iq-file-2 {a file without LO_QN is refused} -body {
    write_wave $wave [lo_lines 40] {v(lo_ip) v(lo_in) v(lo_qp) v(other)}
    iq::from_file $wave 1e-9 15e-9
} -cleanup { file delete $wave } -returnCodes error -match glob -result {iq: * holds no vector v(lo_qn)}

test iq-file-3 {a missing file is refused} -body {
    iq::from_file /nonexistent/iq_wave.txt 1e-9 15e-9
} -returnCodes error -match glob -result {no waveform file*}

test iq-file-4 {a file with nan values is refused} -body {
    write_wave $wave [lo_lines 40] {v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)}
    set f [open $wave]; set txt [read $f]; close $f
    set lines [split $txt \n]
    lset lines 200 [lreplace [lindex $lines 200] 3 3 nan]
    set f [open $wave w]; puts -nonewline $f [join $lines \n]; close $f
    iq::from_file $wave 1e-9 15e-9
} -cleanup { file delete $wave } -returnCodes error -match glob -result {iq: qp holds a value that is not a finite number*}

cleanupTests
