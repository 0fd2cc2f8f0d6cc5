# measurements on known-answer signals (tcl/meas.tcl)
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. tcl meas.tcl]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# sine, 200 points a period
proc sine {f n {phase 0.0} {amp 1.0} {off 0.0}} {
    set t {}; set v {}
    set pi [expr {acos(-1)}]
    set m [expr {200 * $n}]
    for {set i 0} {$i <= $m} {incr i} {
        set x [expr {$i / (200.0 * $f)}]
        lappend t $x
        lappend v [expr {$off + $amp * sin(2 * $pi * $f * $x + $phase)}]
    }
    return [list $t $v]
}

test crossings-1 {rising crossings of a sine at zero fall on whole periods} -body {
    lassign [sine 1e9 5 0.1] t v
    set c [meas::crossings $t $v 0.0 rise]
    list [llength $c] [near [expr {[lindex $c 1] - [lindex $c 0]}] 1e-9 1e-13]
} -result {5 1}

test crossings-2 {falling crossings are found and interpolated} -body {
    lassign [sine 1e9 3] t v
    set c [meas::crossings $t $v 0.0 fall]
    near [lindex $c 0] 0.5e-9 1e-13
} -result 1

test crossings-3 {a bad direction is an error} -body {
    meas::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

test frequency-1 {frequency of a 4.96 GHz sine from its crossings} -body {
    lassign [sine 4.96e9 20] t v
    near [meas::frequency [meas::crossings $t $v 0.0 rise]] 4.96e9 1e3
} -result 1

test frequency-2 {fewer than three edges is an error, not a number} -body {
    meas::frequency {1e-9 2e-9}
} -returnCodes error -match glob -result {*at least 3*}

test pp-1 {peak to peak of a 0.6 V amplitude sine is 1.2 V} -body {
    lassign [sine 1e9 4 0.0 0.6 0.9] t v
    near [meas::pp $t $v 1e-9 4e-9] 1.2 1e-3
} -result 1

test average-1 {average of a constant is the constant} -body {
    meas::average {0 1 2 3} {5 5 5 5} 0.5 2.5
} -result 5.0

test average-2 {average of a ramp over a window with interpolated ends} -body {
    near [meas::average {0 1 2 3} {0 1 2 3} 0.5 2.5] 1.5 1e-12
} -result 1

test average-3 {a window outside the waveform is an error} -body {
    meas::average {0 1 2} {0 0 0} 0.0 5.0
} -returnCodes error -match glob -result {*outside*}

test offsets-1 {DIV 0.3 ns late and 0.2 ns early give signed offsets} -body {
    set ref {10e-9 20e-9}
    set div {10.3e-9 19.8e-9}
    set o [meas::edge_offsets $ref $div 10e-9]
    list [near [lindex $o 0] 0.3e-9 1e-15] [near [lindex $o 1] -0.2e-9 1e-15]
} -result {1 1}

test offsets-2 {the worst offset is taken by size, early or late} -body {
    near [meas::worst_offset {10e-9 20e-9 30e-9} {10.1e-9 19.4e-9 30.2e-9} 10e-9] 0.6e-9 1e-15
} -result 1

test offsets-3 {a REF edge with no DIV edge within half a period is out of lock} -body {
    meas::worst_offset {10e-9 20e-9} {10e-9} 10e-9
} -returnCodes error -match glob -result {*half a period*}

test offsets-4 {no DIV edges at all is an error, not a zero} -body {
    meas::worst_offset {10e-9} {} 10e-9
} -returnCodes error -match glob -result {*no DIV*}

test polyfit-1 {a cubic is fitted exactly} -body {
    set x {-0.5 -0.3 -0.1 0.0 0.2 0.4 0.5}
    set y {}
    foreach xi $x { lappend y [expr {4.9 + 0.1*$xi - 0.02*$xi*$xi + 0.01*$xi*$xi*$xi}] }
    set c [meas::polyfit $x $y 3]
    list [near [lindex $c 0] 4.9 1e-9] [near [lindex $c 1] 0.1 1e-9] [near [lindex $c 2] -0.02 1e-9] [near [lindex $c 3] 0.01 1e-9]
} -result {1 1 1 1}

test polyfit-2 {too few points for the order is an error} -body {
    meas::polyfit {0 1} {0 1} 2
} -returnCodes error -match glob -result {*cannot fit*}

test solve-1 {a 3 x 3 system that needs a row swap (zero first pivot) is solved} -body {
    set c [meas::solve {{0 2 1} {1 1 1} {2 1 3}} {5 5 12}]
    list [near [lindex $c 0] 1 1e-12] [near [lindex $c 1] 1 1e-12] [near [lindex $c 2] 3 1e-12]
} -result {1 1 1}

test solve-2 {a singular system is an error naming the unknown it cannot determine} -body {
    meas::solve {{1 2} {2 4}} {3 6}
} -returnCodes error -match glob -result {*unknown 1 is not determined*}

test solve-3 {a sparse (block-diagonal) system is solved as a dense one} -body {
    set c [meas::solve {{4 0 0 0} {0 2 0 1} {0 0 5 0} {0 1 0 3}} {8 7 10 11}]
    list [near [lindex $c 0] 2 1e-12] [near [lindex $c 1] 2 1e-12] [near [lindex $c 2] 2 1e-12] [near [lindex $c 3] 3 1e-12]
} -result {1 1 1 1}

test solve-4 {the size threshold is the caller's: a small pivot passes at 1e-300 and fails at 1e-12} -body {
    list [near [lindex [meas::solve {{1e-14}} {2e-14}] 0] 2.0 1e-9] [catch {meas::solve {{1e-14}} {2e-14} 1e-12}]
} -result {1 1}

test solve-5 {rows of the wrong length are an error, not a guess} -body {
    meas::solve {{1 2} {3}} {1 2}
} -returnCodes error -match glob -result {*a row of 1 values*}

test polysolve-1 {the tuning voltage for a frequency inside the range} -body {
    near [meas::polysolve {4.9 0.1} 4.95 -0.5 0.5] 0.5 1e-9
} -result 1

test polysolve-2 {a frequency outside the range is an error} -body {
    meas::polysolve {4.9 0.1} 5.2 -0.5 0.5
} -returnCodes error -match glob -result {*not reached*}

test figure-1 {a finite figure is printed as name = value} -body {
    meas::figure pfd_error_ns 0.25
} -output "pfd_error_ns = 0.25\n"

test figure-2 {a non-finite figure ends the bench and prints nothing} -body {
    meas::figure pfd_error_ns Inf
} -returnCodes error -output {} -match glob -result {*not a finite*}

test figure-3 {NaN is not a figure} -body {
    meas::figure power_mw NaN
} -returnCodes error -output {} -match glob -result {*not a finite*}

test figure-4 {text is not a figure} -body {
    meas::figure power_mw {}
} -returnCodes error -output {} -match glob -result {*not a finite*}

test wrdata-1 {a wrdata file with names is read column by column} -setup {
    set f [makeFile " time v(ref) v(fdiv)\n 0.0 0.0 1.8\n 1e-9 1.8 0.0\n" wr1.txt]
} -body {
    set d [meas::read_wrdata $f]
    list [dict get $d time] [dict get $d v(ref)]
} -cleanup { removeFile wr1.txt } -result {{0.0 1e-9} {0.0 1.8}}

test wrdata-2 {a ragged row is an error} -setup {
    set f [makeFile " time v(a)\n 0 1\n 1e-9\n" wr2.txt]
} -body {
    meas::read_wrdata $f
} -cleanup { removeFile wr2.txt } -returnCodes error -match glob -result {*has 1 values*}

test wrdata-3 {a missing file is an error} -body {
    meas::read_wrdata /nonexistent/wave.txt
} -returnCodes error -match glob -result {*no waveform*}

test cycle_means-1 {means of a ramp over three periods} -body {
    set c [meas::cycle_means {0 1 2 3 4 5 6 7} {0 1 2 3 4 5 6 7} 0.5 2.0 3]
    list [near [lindex $c 0] 1.5 1e-12] [near [lindex $c 1] 3.5 1e-12] [near [lindex $c 2] 5.5 1e-12]
} -result {1 1 1}

test cycle_means-2 {a sine's mean over whole periods is its offset} -body {
    lassign [sine 1e8 5 0.3 0.2 0.9] t v
    set c [meas::cycle_means $t $v 1e-8 1e-8 3]
    expr {[near [lindex $c 0] 0.9 1e-6] && [near [lindex $c 2] 0.9 1e-6]}
} -result 1

test cycle_means-3 {windows that run past the waveform are an error} -body {
    meas::cycle_means {0 1 2 3} {0 0 0 0} 1.0 1.0 3
} -returnCodes error -match glob -result {*outside*}

test value_at-1 {a ramp read between its points} -body {
    near [meas::value_at {0 1 2 3} {0 2 4 6} 1.25] 2.5 1e-12
} -result 1

test value_at-2 {a time outside the waveform is an error} -body {
    meas::value_at {0 1 2 3} {0 2 4 6} 3.5
} -returnCodes error -match glob -result {*outside*}

test step_error-1 {the largest difference over the model's largest response} -body {
    near [meas::step_error_pct {-10 -45 -100} {-12 -50 -110}] [expr {100.0 * 10 / 110}] 1e-9
} -result 1

test step_error-2 {a response of the wrong sign gives more than 100 %} -body {
    expr {[meas::step_error_pct {10 50} {-10 -50}] > 100}
} -result 1

test step_error-3 {responses of different lengths are an error} -body {
    meas::step_error_pct {1 2 3} {1 2}
} -returnCodes error -match glob -result {*against*}

test step_error-4 {a model that does not respond is an error, not a zero} -body {
    meas::step_error_pct {1 2} {0 0}
} -returnCodes error -match glob -result {*does not respond*}

cleanupTests

test harmonic-1 {a 1 mV ripple at 100 MHz and 0.2 mV at 300 MHz on a drifting 0.74 V, over ten periods} -body {
    set t {}; set v {}
    set pi [expr {acos(-1)}]
    # uneven steps, 7 and 13 ps
    set x 0.0
    while {$x < 120e-9} {
        lappend t $x
        lappend v [expr {0.74 + 2e3 * $x + 1e-3 * sin(2 * $pi * 1e8 * $x + 0.3) + 2e-4 * cos(2 * $pi * 3e8 * $x)}]
        set x [expr {$x + ([llength $t] % 2 ? 7e-12 : 13e-12)}]
    }
    list [near [meas::harmonic $t $v 5e-9 10e-9 10 1] 1e-3 1e-6] [near [meas::harmonic $t $v 5e-9 10e-9 10 3] 2e-4 1e-6] \
         [expr {[meas::harmonic $t $v 5e-9 10e-9 10 2] < 1e-6}]
} -result {1 1 1}

test harmonic-2 {a window past the waveform is an error} -body {
    meas::harmonic {0 1e-9 2e-9} {0 0 0} 0 1e-9 5 1
} -returnCodes error -match glob -result {*outside the waveform*}
