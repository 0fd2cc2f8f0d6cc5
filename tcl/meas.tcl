# waveform measurements, an error where no finite answer
package require Tcl 8.6
namespace eval meas {}

# wrdata reader
proc meas::read_wrdata {file} {
    if {![file exists $file]} { error "no waveform file $file" }
    set f [open $file]
    set header [gets $f]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2} { close $f; error "$file has no vector names" }
    foreach n $names { set col($n) {} }
    set rows 0
    while {[gets $f line] >= 0} {
        set vals [regexp -all -inline {\S+} $line]
        if {[llength $vals] == 0} continue
        if {[llength $vals] != [llength $names]} {
            close $f
            error "$file: row [expr {$rows + 2}] has [llength $vals] values for [llength $names] names"
        }
        foreach n $names v $vals {
            if {![string is double -strict $v]} { close $f; error "$file: '$v' is not a number" }
            lappend col($n) $v
        }
        incr rows
    }
    close $f
    if {$rows < 2} { error "$file holds fewer than two time points" }
    set d [dict create]
    foreach n $names { dict set d $n $col($n) }
    return $d
}

# crossing times
proc meas::crossings {t v level {dir rise}} {
    if {[llength $t] != [llength $v]} { error "crossings: time and value lists differ in length" }
    set out {}
    set t0 [lindex $t 0]
    set v0 [lindex $v 0]
    foreach t1 [lrange $t 1 end] v1 [lrange $v 1 end] {
        if {$dir eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } elseif {$dir eq "fall"} {
            set hit [expr {$v0 > $level && $v1 <= $level}]
        } else {
            error "crossings: direction must be rise or fall, not $dir"
        }
        if {$hit} {
            lappend out [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $out
}

# crossings in a window
proc meas::crossings_in {t v level dir ta tb} {
    set out {}
    foreach x [crossings $t $v $level $dir] {
        if {$x >= $ta && $x <= $tb} { lappend out $x }
    }
    return $out
}

# mean frequency
proc meas::frequency {times} {
    set n [llength $times]
    if {$n < 3} { error "frequency: only $n edges, at least 3 needed" }
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    if {$span <= 0} { error "frequency: edges are not increasing" }
    return [expr {($n - 1) / $span}]
}

# peak-to-peak
proc meas::pp {t v ta tb} {
    set lo Inf
    set hi -Inf
    set n 0
    foreach x $t y $v {
        if {$x < $ta || $x > $tb} continue
        if {$y < $lo} { set lo $y }
        if {$y > $hi} { set hi $y }
        incr n
    }
    if {$n < 2} { error "pp: fewer than two points between $ta and $tb" }
    return [expr {$hi - $lo}]
}

# time average
proc meas::average {t v ta tb} {
    if {$tb <= $ta} { error "average: empty window $ta .. $tb" }
    if {$ta < [lindex $t 0] || $tb > [lindex $t end]} {
        error "average: window $ta .. $tb is outside the waveform [lindex $t 0] .. [lindex $t end]"
    }
    set area 0.0
    set t0 [lindex $t 0]
    set v0 [lindex $v 0]
    foreach t1 [lrange $t 1 end] v1 [lrange $v 1 end] {
        set a [expr {max($t0, $ta)}]
        set b [expr {min($t1, $tb)}]
        if {$b > $a && $t1 > $t0} {
            set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
            set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
            set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return [expr {$area / ($tb - $ta)}]
}

# interpolated value
proc meas::value_at {t v tx} {
    if {$tx < [lindex $t 0] || $tx > [lindex $t end]} {
        error "value_at: $tx is outside the waveform [lindex $t 0] .. [lindex $t end]"
    }
    set t0 [lindex $t 0]
    set v0 [lindex $v 0]
    foreach t1 [lrange $t 1 end] v1 [lrange $v 1 end] {
        if {$tx <= $t1 && $t1 > $t0} {
            return [expr {$v0 + ($v1 - $v0) * ($tx - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# DIV - REF offsets
proc meas::edge_offsets {ref div period} {
    if {[llength $ref] == 0} { error "edge_offsets: no REF edges" }
    if {[llength $div] == 0} { error "edge_offsets: no DIV edges" }
    set out {}
    foreach r $ref {
        set best Inf
        foreach d $div {
            if {abs($d - $r) < abs($best)} { set best [expr {$d - $r}] }
        }
        if {abs($best) > 0.5 * $period} {
            error "edge_offsets: REF edge at $r has no DIV edge within half a period"
        }
        lappend out $best
    }
    return $out
}

# worst offset
proc meas::worst_offset {ref div period} {
    set w 0.0
    foreach o [edge_offsets $ref $div $period] {
        if {abs($o) > $w} { set w [expr {abs($o)}] }
    }
    return $w
}

# polynomial fit
proc meas::polyfit {x y order} {
    set m [llength $x]
    if {$m != [llength $y]} { error "polyfit: x and y differ in length" }
    set n [expr {$order + 1}]
    if {$m < $n} { error "polyfit: $m points cannot fit order $order" }
    # normal equations
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} { set A($i,$j) 0.0 }
        set b($i) 0.0
    }
    foreach xi $x yi $y {
        for {set i 0} {$i < $n} {incr i} {
            for {set j 0} {$j < $n} {incr j} {
                set A($i,$j) [expr {$A($i,$j) + pow($xi, $i + $j)}]
            }
            set b($i) [expr {$b($i) + $yi * pow($xi, $i)}]
        }
    }
    set M {}
    set r {}
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        for {set j 0} {$j < $n} {incr j} { lappend row $A($i,$j) }
        lappend M $row
        lappend r $b($i)
    }
    if {[catch {solve $M $r 1e-300} c]} { error "polyfit: singular system (repeated x values?)" }
    return $c
}

# gaussian elimination, partial pivoting
proc meas::solve {M r {tiny 1e-300}} {
    set n [llength $r]
    if {[llength $M] != $n} { error "solve: [llength $M] rows for [llength $r] right-hand values" }
    foreach row $M { if {[llength $row] != $n} { error "solve: a row of [llength $row] values in a system of $n" } }
    for {set k 0} {$k < $n} {incr k} {
        set p $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $M $i $k]) > abs([lindex $M $p $k])} { set p $i }
        }
        if {abs([lindex $M $p $k]) < $tiny} { error "solve: unknown $k is not determined" }
        if {$p != $k} {
            set t [lindex $M $k]; lset M $k [lindex $M $p]; lset M $p $t
            set t [lindex $r $k]; lset r $k [lindex $r $p]; lset r $p $t
        }
        set pivot [lindex $M $k $k]
        set rowk [lindex $M $k]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set f [expr {double([lindex $M $i $k]) / $pivot}]
            if {$f == 0} continue
            set rowi [lindex $M $i]
            for {set j $k} {$j < $n} {incr j} { lset rowi $j [expr {[lindex $rowi $j] - $f * [lindex $rowk $j]}] }
            lset M $i $rowi
            lset r $i [expr {[lindex $r $i] - $f * [lindex $r $k]}]
        }
    }
    set c [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set s [lindex $r $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} { set s [expr {$s - [lindex $M $i $j] * [lindex $c $j]}] }
        lset c $i [expr {double($s) / [lindex $M $i $i]}]
    }
    return $c
}

proc meas::polyval {c x} {
    set y 0.0
    foreach ci [lreverse $c] { set y [expr {$y * $x + $ci}] }
    return $y
}

# bisection root
proc meas::polysolve {c y a b} {
    set fa [expr {[polyval $c $a] - $y}]
    set fb [expr {[polyval $c $b] - $y}]
    if {$fa * $fb > 0} { error "polysolve: $y is not reached between $a and $b" }
    for {set i 0} {$i < 100} {incr i} {
        set m [expr {0.5 * ($a + $b)}]
        set fm [expr {[polyval $c $m] - $y}]
        if {$fa * $fm <= 0} { set b $m; set fb $fm } else { set a $m; set fa $fm }
    }
    return [expr {0.5 * ($a + $b)}]
}

# figure print
proc meas::figure {name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "figure $name is not a finite number: $value"
    }
    puts [format "%s = %.6g" $name $value]
}

# cycle means
proc meas::cycle_means {t v t0 period n} {
    if {$n < 1} { error "cycle_means: n must be at least 1, not $n" }
    if {$period <= 0} { error "cycle_means: the period must be positive" }
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        set a [expr {$t0 + $k * $period}]
        lappend out [average $t $v $a [expr {$a + $period}]]
    }
    return $out
}

# step error, percent of the model's response
proc meas::step_error_pct {a m} {
    if {[llength $a] != [llength $m]} { error "step_error_pct: [llength $a] values against [llength $m]" }
    if {[llength $m] == 0} { error "step_error_pct: no values" }
    set dmax 0.0
    set mmax 0.0
    foreach x $a y $m {
        if {![string is double -strict $x] || ![string is double -strict $y]} { error "step_error_pct: '$x' or '$y' is not a number" }
        if {abs($x - $y) > $dmax} { set dmax [expr {abs($x - $y)}] }
        if {abs($y) > $mmax} { set mmax [expr {abs($y)}] }
    }
    if {$mmax <= 0} { error "step_error_pct: the model does not respond" }
    return [expr {100.0 * $dmax / $mmax}]
}

# k-th harmonic, drift removed
proc meas::harmonic {t v t0 period n k} {
    if {$n < 2 || $k < 1} { error "harmonic: n must be at least 2 and k at least 1" }
    set t1 [expr {$t0 + $n * $period}]
    if {$t0 < [lindex $t 0] || $t1 > [lindex $t end]} {
        error "harmonic: window $t0 .. $t1 is outside the waveform [lindex $t 0] .. [lindex $t end]"
    }
    # window points
    set ws {}; set vs {}
    set tp [lindex $t 0]; set vp [lindex $v 0]
    foreach x [lrange $t 1 end] y [lrange $v 1 end] {
        if {$tp < $t0 && $x > $t0} { lappend ws $t0; lappend vs [expr {$vp + ($y - $vp) * ($t0 - $tp) / ($x - $tp)}] }
        if {$x >= $t0 && $x <= $t1 && ($tp < $x || [llength $ws] == 0)} { lappend ws $x; lappend vs $y }
        if {$tp < $t1 && $x > $t1} { lappend ws $t1; lappend vs [expr {$vp + ($y - $vp) * ($t1 - $tp) / ($x - $tp)}] }
        set tp $x; set vp $y
    }
    if {[llength $ws] < 8 * $k * $n} { error "harmonic: only [llength $ws] points for harmonic $k over $n periods" }
    set len [expr {$t1 - $t0}]
    set tm [expr {0.5 * ($t0 + $t1)}]
    set m0 [average $ws $vs $t0 [expr {$t0 + $period}]]
    set m1 [average $ws $vs [expr {$t1 - $period}] $t1]
    set slope [expr {($m1 - $m0) / (($n - 1) * $period)}]
    set mean [expr {0.5 * ($m0 + $m1)}]
    set w [expr {2 * acos(-1) * $k / $period}]
    set re 0.0; set im 0.0
    set ra {}; set pa {}
    foreach a $ws va $vs {
        set r [expr {$va - $mean - $slope * ($a - $tm)}]
        if {$ra ne ""} {
            set h [expr {$a - $pa}]
            set re [expr {$re + 0.5 * $h * ($ra * cos($w * $pa) + $r * cos($w * $a))}]
            set im [expr {$im + 0.5 * $h * ($ra * sin($w * $pa) + $r * sin($w * $a))}]
        }
        set ra $r; set pa $a
    }
    return [expr {2.0 / $len * hypot($re, $im)}]
}
