# Prints the kit standard-cell subcircuits that a block's SPICE level names on its
# '* kitcells: NAME NAME ...' lines, copied from the kit's sky130_fd_sc_hd.spice.
# Usage: tclsh tcl/kitcells.tcl KIT_SPICE BLOCK_SPICE
lassign $argv kit block
set want {}
set f [open $block]
foreach line [split [read $f] \n] {
    if {[regexp {^\*\s*kitcells:\s*(.*)$} $line -> names]} { lappend want {*}$names }
}
close $f
if {[llength $want] == 0} { exit 0 }
set f [open $kit]
set text [read $f]
close $f
foreach name $want {
    set re "(?n)^\\.subckt\\s+$name\\s.*?^\\.ends"
    if {![regexp -nocase $re $text sub]} {
        puts stderr "kitcells: $name is not in $kit"
        exit 1
    }
    puts $sub
    puts ""
}
