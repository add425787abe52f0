# Writes the code record of a top-level bench as PWL sources, one for each code bit and reset.
# usage: tclsh scripts/code_record.tcl TONE OUTPUT
# Code n is round(127.5 + 127.5 sin(2 pi TONE n / 64 + pi / 128)), repeated for every period of the run.
lassign $argv tone target

set period 2.5e-9
# long enough for the 1 us warm-up of make warmup
set periods 480
set record 64
set edge 100e-12
set reset_periods 2
set pi [expr {acos(-1)}]

for {set n 0} {$n < $record} {incr n} {
    lappend codes [expr {round(127.5 + 127.5 * sin(2 * $pi * $tone * $n / $record + $pi / 128))}]
}

# each bit changes at the falling edge of clk_in, half a period away from the capture edge
proc source {name levels} {
    global period edge
    set points [list 0 [expr {[lindex $levels 0] ? "{vdd}" : 0}]]
    for {set p 1} {$p < [llength $levels]} {incr p} {
        set old [lindex $levels [expr {$p - 1}]]
        set new [lindex $levels $p]
        if {$old == $new} continue
        set start [expr {($p - 0.5) * $period}]
        lappend points [format %.4e $start] [expr {$old ? "{vdd}" : 0}]
        lappend points [format %.4e [expr {$start + $edge}]] [expr {$new ? "{vdd}" : 0}]
    }
    return "v$name ${name}_source 0 pwl([join $points])"
}

set lines [list "* Code record for tone $tone of $record, written by scripts/code_record.tcl"]
for {set bit 0} {$bit < 8} {incr bit} {
    set levels {}
    for {set p 0} {$p < $periods} {incr p} {
        lappend levels [expr {([lindex $codes [expr {$p % $record}]] >> $bit) & 1}]
    }
    lappend lines [source code$bit $levels]
}
set levels {}
for {set p 0} {$p < $periods} {incr p} {
    lappend levels [expr {$p >= $reset_periods}]
}
lappend lines [source rst_n $levels]

file mkdir [file dirname $target]
set file [open $target w]
puts $file [join $lines \n]
close $file
