# kit cells named on '* kitcells:' lines
# usage: tclsh tcl/kitcells.tcl KIT_SPICE BLOCK_SPICE
lassign $argv kit block
set want {}
set f [open $block]
foreach line [split [read $f] \n] {
    if {[regexp {^\*\s*kitcells:\s*(.*)$} $line -> names]} { lappend want {*}[string tolower $names] }
}
close $f
if {[llength $want] == 0} { exit 0 }
set f [open $kit]
set on 0
set name ""
while {[gets $f line] >= 0} {
    set words [regexp -all -inline {\S+} [string tolower $line]]
    if {!$on && [lindex $words 0] eq ".subckt" && [lindex $words 1] in $want} {
        set on 1
        set name [lindex $words 1]
    }
    if {$on} {
        append sub($name) $line \n
        if {[lindex $words 0] eq ".ends"} { set on 0 }
    }
}
close $f
foreach name $want {
    if {![info exists sub($name)]} {
        puts stderr "kitcells: $name is not in $kit"
        exit 1
    }
    puts $sub($name)
}
