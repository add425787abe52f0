# Puts the sign-off table of a run into README.md between its results markers.
# usage: tclsh scripts/readme_table.tcl build/signoff/himix/spec/table.md "name of the run"
lassign $argv table run

set file [open $table]
set rows [string trim [read $file]]
close $file

set file [open README.md]
set text [read $file]
close $file

set begin "<!-- results: written by scripts/readme_table.tcl from build/signoff/himix/spec/table.md -->"
set end "<!-- end of results -->"
set first [string first $begin $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} {
    error "README.md has no results markers"
}

set note "Figures from $run. Every measured row simulates the extracted core (resistor arrays and switch\
drivers as drawn, with Magic's capacitance and no wire resistance) inside schematic levels (xschem cells\
and SPICE levels with estimated wire loads), except the six driver rows (switch on-resistance, P against\
N, gate edge, delay span, rise against fall and driver power), which come from the bench \`driver\` on\
the drivers' schematics, and the Vref+ DC error, taken at ideal load currents (the phase margin holds\
ideal loads and the extracted core at two codes). The Status column's \"on the schematic\" is signoff's word for all of them.\
Worst is the worst value over the corners and samples that the row names."
set block "$begin\n$note\n\n$rows\n$end"
set text [string replace $text $first [expr {$last + [string length $end] - 1}] $block]

set file [open README.md w]
puts -nonewline $file $text
close $file
