# Writes the synthesised decoder (Yosys JSON) as a SPICE subcircuit of kit cells.
# usage: tclsh scripts/decoder_spice.tcl build/decoder/decoder.json build/decoder/decoder.spice
package require json

lassign $argv source target
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set supplies {VPWR vddd VPB vddd VGND vss VNB vss}

# kit port orders
set file [open $kit]
while {[gets $file line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
        set order([string tolower $name]) $pins
    }
}
close $file

set file [open $source]
set design [json::json2dict [read $file]]
close $file
set module [dict get $design modules decoder]

# net names, ports first; a bus bit becomes name and index (code[3] is code3)
proc bit_names {name bits} {
    if {[llength $bits] == 1} {
        return [list $name]
    }
    set found {}
    for {set index 0} {$index < [llength $bits]} {incr index} {
        lappend found $name$index
    }
    return $found
}

set ports {}
dict for {port info} [dict get $module ports] {
    set bits [dict get $info bits]
    foreach bit $bits net [bit_names $port $bits] {
        set names($bit) $net
        lappend ports $net
    }
}
dict for {wire info} [dict get $module netnames] {
    if {[dict get $info hide_name]} continue
    set bits [dict get $info bits]
    foreach bit $bits net [bit_names $wire $bits] {
        if {![info exists names($bit)] && [string is integer $bit]} {
            set names($bit) $net
        }
    }
}
set names(0) vss
set names(1) vddd

proc net {bit} {
    global names
    if {![info exists names($bit)]} {
        if {![string is integer $bit]} {
            error "the netlist has a bit '$bit' that is neither a net nor a constant"
        }
        set names($bit) n$bit
    }
    return $names($bit)
}

set lines [list "* Decoder in sky130_fd_sc_hd cells, written by scripts/decoder_spice.tcl from the Yosys netlist" \
    ".subckt decoder [join $ports] vddd vss"]
set count 0
dict for {instance info} [dict get $module cells] {
    set type [dict get $info type]
    if {![info exists order([string tolower $type])]} {
        error "cell $type of instance $instance is not in the kit's SPICE netlists"
    }
    set connections [dict get $info connections]
    set nodes {}
    foreach pin $order([string tolower $type]) {
        if {[dict exists $supplies $pin]} {
            lappend nodes [dict get $supplies $pin]
        } elseif {[dict exists $connections $pin]} {
            lappend nodes [net [lindex [dict get $connections $pin] 0]]
        } else {
            error "pin $pin of $type ($instance) is not connected"
        }
    }
    # registers are named after the net they drive, so that a testbench can set their state
    set output [lindex $nodes end]
    if {[string match *dfxtp* $type] && ![regexp {^n[0-9]+$} $output]} {
        set name x$output
    } else {
        set name xu[expr {$count + 1}]
    }
    incr count
    lappend lines "$name [join $nodes] $type"
}
lappend lines ".ends decoder"

set file [open $target w]
puts $file [join $lines \n]
close $file
puts "decoder: $count cells, ports [join $ports]"
