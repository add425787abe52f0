# Writes a copy of the sign-off configuration on the crossed corners, for signoff sim.
# usage: tclsh scripts/crossed_config.tcl signoff/himix.toml bench/crossed_corners.toml build/crossed/himix.toml
lassign $argv source corners target

set file [open $source]
set text [read $file]
close $file

set pattern {(?n)^include = "signoff/himix\.limits\.toml"$}
if {![regsub $pattern $text "include = \"$corners\"" text]} {
    error "$source does not include signoff/himix.limits.toml"
}

file mkdir [file dirname $target]
set file [open $target w]
puts -nonewline $file "# Written by scripts/crossed_config.tcl from $source; not a sign-off configuration.\n$text"
close $file
