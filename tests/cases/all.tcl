# all tcltest files, exit 1 on a failure
package require tcltest
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    upvar ::failed failed
    incr failed $numTests(Failed)
}
runAllTests
exit [expr {$failed > 0}]
