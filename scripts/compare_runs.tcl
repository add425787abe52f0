# Compares the top-level figures of two runs, a reference and the setting under test.
# usage: tclsh scripts/compare_runs.tcl REFERENCE_OUT TEST_OUT CORNER DB_LIMIT BIN_LIMIT
# DB_LIMIT bounds SFDR and SNDR, BIN_LIMIT the levels of bins 19, 43 and 64 (dB).
lassign $argv reference ci corner db_limit bin_limit
if {![string is double -strict $db_limit] || ![string is double -strict $bin_limit]} {
    error "usage: tclsh scripts/compare_runs.tcl REFERENCE_OUT TEST_OUT CORNER DB_LIMIT BIN_LIMIT"
}

set tolerance [dict create sfdr_db $db_limit sndr_db $db_limit \
    bin19_dbc $bin_limit bin43_dbc $bin_limit bin64_dbc $bin_limit]

# A run with settings given by --at is in a folder named after the corner and the settings.
proc figures {out bench corner} {
    set path [file join $out spec $bench $corner post.log]
    if {![file exists $path]} {
        set found [glob -nocomplain [file join $out spec $bench ${corner}_*]]
        if {[llength $found] > 1} {
            error "[join $found {, }]: more than one run at $corner"
        }
        if {[llength $found] == 1} {
            set path [file join [lindex $found 0] post.log]
        }
    }
    if {![file exists $path]} {
        error "$path is missing: the run gave no figures"
    }
    set file [open $path]
    set result {}
    foreach line [split [read $file] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    close $file
    return $result
}

set failed 0
puts [format "%-14s %-10s %10s %10s %8s %6s" bench figure reference test difference limit]
foreach bench {top_baseband top_mixing} {
    set tight [figures $reference $bench $corner]
    set loose [figures $ci $bench $corner]
    dict for {name limit} $tolerance {
        if {![dict exists $tight $name] || ![dict exists $loose $name]} {
            puts [format "%-14s %-10s missing" $bench $name]
            set failed 1
            continue
        }
        set difference [expr {[dict get $loose $name] - [dict get $tight $name]}]
        set mark [expr {abs($difference) <= $limit ? "" : "  outside"}]
        if {$mark ne ""} {set failed 1}
        puts [format "%-14s %-10s %10.3f %10.3f %8.3f %6s%s" $bench $name \
            [dict get $tight $name] [dict get $loose $name] $difference $limit $mark]
    }
}
exit $failed
