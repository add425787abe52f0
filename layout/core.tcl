# Himix core: two 255-unit resistor arrays, 19 switch drivers, Vref+ and vss feeds, output trees

# Switch drivers, the chain from q to swp as drawn in xschem/switch_driver_w*.sch. The chain from
# q_b to swn is the same with q_b, swn and the _n nets. Bodies: nfet on vss, pfet on its source.
# A gate load has drain and source on its rail, and dummy is the output of the missing units.
#   driver device type  W     mult  drain   gate    source
set driver_devices {
    w16  M1   pfet  4     1     stage1  q       vdda
    w16  M2   nfet  2     1     stage1  q       vss
    w16  M3   pfet  1.3   16    stage2  stage1  vdda
    w16  M4   nfet  0.7   16    stage2  stage1  vss
    w16  M5   pfet  6.5   16    gate    stage2  vdda
    w16  M6   nfet  3.25  16    gate    stage2  vss
    w16  M7   pfet  6.5   64    sw      gate    vrefp
    w16  M8   nfet  3.01  16    sw      gate    vss
    w8   M1   pfet  4     1     stage1  q       vdda
    w8   M2   nfet  2     1     stage1  q       vss
    w8   M3   pfet  1.3   8     stage2  stage1  vdda
    w8   M4   nfet  0.7   8     stage2  stage1  vss
    w8   M5   pfet  1.3   8     dummy   stage1  vdda
    w8   M6   nfet  0.7   8     dummy   stage1  vss
    w8   M7   pfet  6.5   8     vdda    dummy   vdda
    w8   M8   nfet  3.25  8     vss     dummy   vss
    w8   M9   pfet  6.5   8     gate    stage2  vdda
    w8   M10  nfet  3.25  8     gate    stage2  vss
    w8   M11  pfet  6.5   32    sw      gate    vrefp
    w8   M12  nfet  3.01  8     sw      gate    vss
    w4   M1   pfet  4     1     stage1  q       vdda
    w4   M2   nfet  2     1     stage1  q       vss
    w4   M3   pfet  1.3   4     stage2  stage1  vdda
    w4   M4   nfet  0.7   4     stage2  stage1  vss
    w4   M5   pfet  1.3   12    dummy   stage1  vdda
    w4   M6   nfet  0.7   12    dummy   stage1  vss
    w4   M7   pfet  6.5   12    vdda    dummy   vdda
    w4   M8   nfet  3.25  12    vss     dummy   vss
    w4   M9   pfet  6.5   4     gate    stage2  vdda
    w4   M10  nfet  3.25  4     gate    stage2  vss
    w4   M11  pfet  6.5   16    sw      gate    vrefp
    w4   M12  nfet  3.01  4     sw      gate    vss
    w2   M1   pfet  4     1     stage1  q       vdda
    w2   M2   nfet  2     1     stage1  q       vss
    w2   M3   pfet  1.3   2     stage2  stage1  vdda
    w2   M4   nfet  0.7   2     stage2  stage1  vss
    w2   M5   pfet  1.3   14    dummy   stage1  vdda
    w2   M6   nfet  0.7   14    dummy   stage1  vss
    w2   M7   pfet  6.5   14    vdda    dummy   vdda
    w2   M8   nfet  3.25  14    vss     dummy   vss
    w2   M9   pfet  6.5   2     gate    stage2  vdda
    w2   M10  nfet  3.25  2     gate    stage2  vss
    w2   M11  pfet  6.5   8     sw      gate    vrefp
    w2   M12  nfet  3.01  2     sw      gate    vss
    w1   M1   pfet  4     1     stage1  q       vdda
    w1   M2   nfet  2     1     stage1  q       vss
    w1   M3   pfet  1.3   1     stage2  stage1  vdda
    w1   M4   nfet  0.7   1     stage2  stage1  vss
    w1   M5   pfet  1.3   15    dummy   stage1  vdda
    w1   M6   nfet  0.7   15    dummy   stage1  vss
    w1   M7   pfet  6.5   15    vdda    dummy   vdda
    w1   M8   nfet  3.25  15    vss     dummy   vss
    w1   M9   pfet  6.5   1     gate    stage2  vdda
    w1   M10  nfet  3.25  1     gate    stage2  vss
    w1   M11  pfet  6.5   4     sw      gate    vrefp
    w1   M12  nfet  3.01  1     sw      gate    vss
}
set gate_length 0.15

# Stages of the chain, drawn bottom to top: input nets and output net. The gate loads stand
# in the stage-3 row in place of the units that a lighter weight lacks.
set stages {
    {q                stage1}
    {stage1           stage2}
    {{stage2 dummy}   gate}
    {gate             sw}
}

# Slices in the order of their groups
set slice_weights {w16 w16 w16 w16 w16 w16 w16 w16 w16 w16 w16 w16 w16 w16 w16 w8 w4 w2 w1}

# Floorplan (um)
set head_length 2.16
set unit_gap 1.0
set row_pitch 4.0
set axis_gap 2.0
set column_pitch 11.0
set max_fingers 16
set escape_width 1.5
set escape_levels 3
set escape_pitch 0.5
set escape_clearance 0.3
set riser_pitch 1.6
set track_pitch 2.0
set track_width 1.5
set vrefp_strap 23.0
set vss_strap 26.0

set root [file normalize [file join [file dirname [info script]] ..]]
set out_dir [pwd]

# Unit resistor size from the schematic
set spice [open [file join $root spice/core.spice]]
regexp {sky130_fd_pr__res_high_po\s+w=([0-9.]+)\s+l=([0-9.]+)} [read $spice] -> unit_width unit_l
close $spice

# Magic writes the generic res_high_po with l = body + 0.16 um
set body_length [expr {$unit_l - 0.16}]
set unit_length [expr {$body_length + 2 * $head_length}]
set unit_pitch [expr {$unit_length + $unit_gap}]


# Geometry

proc u {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Contacts are painted last, because metal painted over a contact would replace it.
set cuts {}
proc cut {layer x y w h} {
    lappend ::cuts [list $layer $x $y $w $h]
}

proc hwire {layer x1 x2 y w} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }

proc via1 {x y {w 0.26} {h 0.26}} {
    centred metal1 $x $y [expr {$w + 0.06}] [expr {$h + 0.06}]
    centred metal2 $x $y [expr {$w + 0.06}] [expr {$h + 0.06}]
    cut via1 $x $y $w $h
}
proc via2 {x y {w 0.28} {h 0.28}} {
    centred metal2 $x $y [expr {$w + 0.09}] [expr {$h + 0.09}]
    centred metal3 $x $y [expr {max($w + 0.06, 0.5)}] [expr {max($h + 0.06, 0.5)}]
    cut via2 $x $y $w $h
}
proc via3 {x y {w 0.32} {h 0.32}} {
    centred metal3 $x $y [expr {max($w + 0.06, 0.5)}] [expr {max($h + 0.06, 0.5)}]
    centred metal4 $x $y [expr {max($w + 0.02, 0.5)}] [expr {max($h + 0.02, 0.5)}]
    cut via3 $x $y $w $h
}
proc via4 {x y {w 1.18} {h 1.18}} {
    centred metal4 $x $y [expr {$w + 0.02}] [expr {$h + 0.02}]
    centred metal5 $x $y [expr {max($w + 0.24, 1.6)}] [expr {max($h + 0.24, 1.6)}]
    cut via4 $x $y $w $h
}

proc label_at {text layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $text c $layer
}


# Device cells from the kit's generator, made once for each size

set device_cells [dict create]

proc read_mag {file} {
    set layers [dict create]
    set layer ""
    set handle [open $file]
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
                [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
        if {[regexp {string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict set layers guard [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
                [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    close $handle
    return $layers
}

# Strip contacts, gate pads, guard ring centre line and well extent of one generated device
proc device {type width fingers} {
    set key "$type $width $fingers"
    if {[dict exists $::device_cells $key]} { return [dict get $::device_cells $key] }
    load scratch -silent
    box values 0 0 0 0
    set before [cellname list children scratch]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 scratch_[dict size $::device_cells] \
        w $width l $::gate_length nf $fingers m 1
    foreach cell [cellname list children scratch] {
        if {$cell ni $before} break
    }
    load $cell
    save $cell
    set layers [read_mag [file join $::out_dir $cell.mag]]
    set strips {}
    set top {}
    set bottom {}
    foreach r [dict get $layers viali] {
        lassign $r x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        if {$y2 - $y1 > 0.3} {
            lappend strips $x
        } elseif {$y1 > 0} {
            lappend top [list $x [expr {($y1 + $y2) / 2.0}]]
        } else {
            lappend bottom [list $x [expr {($y1 + $y2) / 2.0}]]
        }
    }
    set well [lindex [dict get $layers [expr {$type eq "pfet" ? "nwell" : "pwell"}]] 0]
    set record [dict create cell $cell width $width fingers $fingers \
        strips [lsort -real $strips] top $top bottom $bottom \
        guard [dict get $layers guard] well $well]
    dict set ::device_cells $key $record
    load core
    return $record
}

proc place {record name x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell [dict get $record cell] child 0 0
    identify $name
}


# Unit resistors

# One unit with its left end at x on centre line y; a dummy is shorted by metal1
proc unit {x y dummy} {
    set h $::head_length
    set l $::body_length
    set hw [expr {$::unit_width / 2.0}]
    rect xhrpoly [expr {$x + $h}] [expr {$y - $hw}] [expr {$x + $h + $l}] [expr {$y + $hw}]
    foreach start [list $x [expr {$x + $h + $l}]] {
        rect xpc $start [expr {$y - $hw}] [expr {$start + $h}] [expr {$y + $hw}]
        rect metal1 [expr {$start + 0.055}] [expr {$y - 0.23}] [expr {$start + $h - 0.055}] [expr {$y + 0.23}]
        cut viali [expr {$start + $h / 2.0}] $y [expr {$h - 0.17}] 0.34
    }
    if {$dummy} {
        rect metal1 [expr {$x + 0.055}] [expr {$y - 0.23}] [expr {$x + $::unit_length - 0.055}] [expr {$y + 0.23}]
    }
}

# Net of the unit in row k, column c of a 16 x 16 array: group k on the left half of row k
# and on the right half of row 15 - k, so every group has its centroid at the centre.
proc unit_net {k c} {
    set group [expr {$c < 8 ? $k : 15 - $k}]
    if {$group < 15} { return $group }
    set binary [expr {$c < 8 ? $c : 15 - $c}]
    return [lindex {17 15 15 15 15 16 16 18} $binary]
}

# The w1 unit's partner on the other side of the centre is the array's one inner dummy
proc inner_dummy {k c} { return [expr {[unit_net $k $c] == 18 && $c >= 8}] }

proc column_x {c} { return [expr {$::array_x0 + $c * $::unit_pitch}] }
proc gap_x {c} { return [expr {[column_x [expr {$c + 1}]] - $::unit_gap / 2.0}] }
proc top_x {c} {
    if {$c % 2 == 0} { return [expr {[column_x $c] + $::head_length / 2.0}] }
    return [expr {[column_x $c] + $::unit_length - $::head_length / 2.0}]
}

# Rows run away from the axis between the arrays; v is measured the same way
proc row_y {side k} { return [expr {$::axis_y + $side * ($::axis_gap + ($k + 1) * $::row_pitch)}] }
proc vy {side k v} { return [expr {[row_y $side $k] + $side * $v}] }

set risers {}

proc draw_array {side name} {
    set sw [expr {$side > 0 ? "swp" : "swn"}]

    # units and the dummy ring
    for {set k -1} {$k <= 16} {incr k} {
        for {set c -1} {$c <= 16} {incr c} {
            set dummy [expr {$k < 0 || $k > 15 || $c < 0 || $c > 15}]
            if {!$dummy && [inner_dummy $k $c]} { set dummy 1 }
            if {$dummy && $k >= 0 && $k <= 15 && $c >= 0 && $c <= 15} {
                # dummy inside the array, tied to the dummy row next to it
                set x [expr {[column_x $c] + $::unit_length / 2.0}]
                vwire metal1 $x [vy $side $k 0] [vy $side -1 0] 0.3
            }
            unit [column_x $c] [row_y $side $k] $dummy
        }
    }

    # dummy ring: rows joined along their length, columns by the spines, tapped to vss
    foreach k {-1 16} {
        hwire metal1 [expr {[column_x -1] + 0.055}] [expr {[column_x 17] - $::unit_gap - 0.055}] \
            [row_y $side $k] 0.46
    }
    foreach x [list [expr {[column_x -1] + 0.3}] [expr {[column_x 17] - $::unit_gap - 0.3}]] {
        vwire metal1 $x [vy $side -1 -0.23] [vy $side 16 0.23] 0.5
        via1 $x [vy $side -1 0]
    }
    hwire metal2 $::west_vss [expr {[column_x -1] + 0.3}] [vy $side -1 0] 0.5
    hwire metal2 [expr {[column_x 17] - $::unit_gap - 0.3}] $::east_vss [vy $side -1 0] 0.5
    via2 $::west_vss [vy $side -1 0]
    via2 $::east_vss [vy $side -1 0]

    for {set k 0} {$k <= 15} {incr k} {
        # bottoms: pairs joined across the even gaps, the first level of the output tree
        for {set c 0} {$c < 16} {incr c 2} {
            set g [gap_x $c]
            set left [expr {[column_x $c] + $::unit_length - 0.055}]
            set right [expr {[column_x [expr {$c + 1}]] + 0.055}]
            if {[inner_dummy $k $c]} { set left [expr {$g - 0.15}] }
            hwire metal1 $left $right [vy $side $k 0] 0.46
            vwire metal1 $g [vy $side $k 0] [vy $side $k 0.9] 0.3
            via1 $g [vy $side $k 0.9]
        }

        # output tree along the row, one track per level
        foreach {level span starts} {0.9 2 {0 4 8 12} 1.5 4 {1 9} 2.1 8 {3}} {
            foreach c $starts {
                set a [gap_x $c]
                set b [gap_x [expr {$c + $span}]]
                hwire metal2 [expr {$a - 0.16}] [expr {$b + 0.16}] [vy $side $k $level] 0.32
                set mid [gap_x [expr {$c + $span / 2}]]
                if {$span < 8} {
                    vwire metal1 $mid [vy $side $k $level] [vy $side $k [expr {$level + 0.6}]] 0.3
                    via1 $mid [vy $side $k $level]
                    via1 $mid [vy $side $k [expr {$level + 0.6}]]
                }
            }
        }
        via2 [gap_x 7] [vy $side $k 2.1] 0.28 0.28

        # tops: stubs to the switch node straps
        set stubs {}
        for {set c 0} {$c < 16} {incr c} {
            set net [unit_net $k $c]
            if {[inner_dummy $k $c]} continue
            if {$c % 2 == 1 && $c != 7 && $c != 15} {
                set x [gap_x $c]
                set right [expr {[column_x [expr {$c + 1}]] + 0.055}]
                hwire metal1 [expr {[column_x $c] + $::unit_length - 0.055}] $right [vy $side $k 0] 0.46
            } elseif {$c % 2 == 0 && $c != 0 && $c != 8} {
                continue
            } else {
                set x [top_x $c]
            }
            vwire metal1 $x [vy $side $k 0] [vy $side $k -0.9] 0.3
            via1 $x [vy $side $k -0.9]
            dict lappend stubs $net $x
        }

        # one strap segment for each switch node, fed from the zone nearer its half
        foreach half {0 1} {
            set segments {}
            dict for {net xs} $stubs {
                set xs [lsort -real $xs]
                if {($half == 0) != ([lindex $xs 0] < [gap_x 7])} continue
                lappend segments [list $net [lindex $xs 0] [lindex $xs end]]
            }
            if {$half == 0} {
                set segments [lsort -real -index 1 $segments]
            } else {
                set segments [lsort -real -decreasing -index 2 $segments]
            }
            set levels {-0.9 0.9 1.5 2.1}
            foreach segment $segments level $levels {
                if {$segment eq ""} break
                lassign $segment net x1 x2
                hwire metal2 [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] [vy $side $k -0.9] 1.0
                set feed [expr {$half == 0 ? $x1 : $x2}]
                set width [expr {$level < 0 ? 1.0 : 0.3}]
                if {$level > 0} {
                    vwire metal3 $feed [vy $side $k [expr {$level + 0.15}]] [vy $side $k -0.9] 0.3
                }
                via2 $feed [vy $side $k -0.9]
                lappend ::risers [list xslice${net}_$sw $half $feed [vy $side $k $level] $width]
            }
        }
    }

    # output tree across the rows, one column per level, joined by metal4
    set points {}
    for {set k 0} {$k <= 15} {incr k} { lappend points [vy $side $k 2.1] }
    set x [gap_x 7]
    for {set level 0} {$level < 4} {incr level} {
        set next {}
        foreach {a b} $points {
            vwire metal3 $x $a $b 0.4
            lappend next [expr {($a + $b) / 2.0}]
        }
        set points $next
        if {$level < 3} {
            foreach y $points {
                hwire metal4 $x [expr {$x + 1.0}] $y 0.5
                via3 $x $y
                via3 [expr {$x + 1.0}] $y
            }
            set x [expr {$x + 1.0}]
        }
    }
    set y [lindex $points 0]
    via3 $x $y
    hwire metal4 $x $::east_edge $y 1.0
    label_at $name metal4 [expr {$::east_edge - 0.5}] $y
    lappend ::pins $name [list metal4 [expr {$::east_edge - 0.5}] $y]
}


# Switch drivers

# Source strips start at the parity of the first finger where the drain net changes, so that
# fingers of two drain nets meet at a source strip.
proc source_parity {finger_nets} {
    for {set i 1} {$i < [llength $finger_nets]} {incr i} {
        if {[lindex $finger_nets $i] ne [lindex $finger_nets [expr {$i - 1}]]} {
            return [expr {$i % 2}]
        }
    }
    return 0
}

# Net of every strip of a device with the given drain net on each finger
proc strip_nets {source parity finger_nets} {
    set nets {}
    for {set s 0} {$s <= [llength $finger_nets]} {incr s} {
        if {$s % 2 == $parity} {
            lappend nets $source
            continue
        }
        set left [lindex $finger_nets [expr {$s - 1}]]
        set right [lindex $finger_nets $s]
        if {$left ne "" && $right ne "" && $left ne $right} {
            error "drain strip $s lies between $left and $right"
        }
        lappend nets [expr {$left ne "" ? $left : $right}]
    }
    return $nets
}

# Gate pads above and below the strips joined by metal1 bars, one for each gate net on each
# side; finger_gates gives the gate net of every finger. The result maps each gate net to
# its bars.
proc gate_bars {record x y finger_gates} {
    set strips [dict get $record strips]
    set result [dict create]
    foreach side {top bottom} sign {1 -1} {
        set xs [dict create]
        foreach pad [dict get $record $side] {
            lassign $pad px py
            set finger [lsearch -exact -real [lsort -real [concat $strips $px]] $px]
            dict lappend xs [lindex $finger_gates [expr {$finger - 1}]] $px
        }
        set bar_y [expr {$y + $py + $sign * 0.045}]
        dict for {gate pxs} $xs {
            set pxs [lsort -real $pxs]
            set x1 [expr {$x + [lindex $pxs 0]}]
            set x2 [expr {$x + [lindex $pxs end]}]
            hwire metal1 [expr {$x1 - 0.145}] [expr {$x2 + 0.145}] $bar_y 0.32
            dict lappend result $gate [list $x1 $x2 $bar_y]
        }
    }
    return $result
}

# Metal over one device: strip contacts of each net joined by a metal2 bar at its own level,
# guard ring tied to the source. nets gives the net of every strip.
proc wire_device {record x y source nets bars guard_side finger_gates} {
    set width [dict get $record width]
    set levels [llength $bars]
    set pitch [expr {double($width) / $levels}]
    set bar [expr {min(0.8, $pitch - 0.18)}]
    set result [dict create gates [gate_bars $record $x $y $finger_gates]]
    foreach net $bars {
        set i [lsearch $bars $net]
        set level_y [expr {$y - $width / 2.0 + ($i + 0.5) * $pitch}]
        set xs {}
        foreach offset [dict get $record strips] strip_net $nets {
            if {$strip_net ne $net} continue
            set sx [expr {$x + $offset}]
            lappend xs $sx
            centred metal1 $sx $level_y 0.26 $bar
            cut via1 $sx $level_y 0.26 [expr {$bar - 0.06}]
        }
        hwire metal2 [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}] $level_y $bar
        dict set result $net [list [lindex $xs 0] [lindex $xs end] $level_y $bar]
    }

    # guard ring to the source bar
    lassign [dict get $record guard] gx1 gy1 gx2 gy2
    set gx [expr {$x + ($guard_side < 0 ? $gx1 : $gx2)}]
    lassign [dict get $result $source] sx1 sx2 sy sh
    cut viali $gx $sy 0.17 0.17
    centred metal1 $gx $sy 0.32 0.32
    via1 $gx $sy
    hwire metal2 [expr {min($gx, $sx1) - 0.16}] [expr {max($gx, $sx2) + 0.16}] $sy $sh
    dict set result $source [list [expr {min($gx, $sx1)}] [expr {max($gx, $sx2)}] $sy $sh]
    return $result
}

# A device narrower than escape_width has no room for a metal2 bar per net across its strips.
# Each strip drops on metal2 below the device instead, to a metal1 bar at the level of its net
# (levels lists the nets from the device down), and each bar runs on metal1 to its target,
# a metal3 track or rail. A drop that passes a target would be shorted by its via stack, so
# the lowest level goes to the net whose target lies among the strips.
proc wire_escaped {record x y nets levels targets guard_side finger_gates} {
    set width [dict get $record width]
    set contact [expr {min(0.52, $width - 0.18)}]
    lassign [dict get $record guard] gx1 gy1 gx2 gy2
    set top [expr {$y + $gy1 - $::escape_clearance}]
    set gates [gate_bars $record $x $y $finger_gates]
    if {[dict size $gates] != 1} { error "a narrow row takes one gate net" }
    set result [dict create gates $gates]

    # strip contacts and drops
    set drops [dict create]
    foreach offset [dict get $record strips] net $nets {
        set sx [expr {$x + $offset}]
        set level [lsearch $levels $net]
        set ly [expr {$top - $level * $::escape_pitch}]
        centred metal1 $sx $y 0.26 $contact
        cut via1 $sx $y 0.26 [expr {$contact - 0.06}]
        vwire metal2 $sx $ly [expr {$y + $contact / 2.0}] 0.26
        via1 $sx $ly
        dict lappend drops $net [list $sx $level]
    }

    # guard ring down to the source level
    set source [lindex $levels 0]
    set gx [expr {$x + ($guard_side < 0 ? $gx1 : $gx2)}]
    cut viali $gx $y 0.17 0.17
    centred metal1 $gx $y 0.32 0.32
    vwire metal1 $gx $top $y 0.26
    dict lappend drops $source [list $gx 0]

    # one bar a level, out to its target
    dict for {net points} $drops {
        set level [lsearch $levels $net]
        set ly [expr {$top - $level * $::escape_pitch}]
        set tx [dict get $targets $net]
        foreach point [dict values $drops] {
            foreach drop $point {
                lassign $drop sx other
                if {$other > $level && abs($sx - $tx) < 0.5} {
                    error "the $net via stack at $tx would short a drop at $sx"
                }
            }
        }
        set xs [list $tx]
        foreach point $points {
            set sx [lindex $point 0]
            lappend xs $sx
            if {$sx != $tx && abs($sx - $tx) < 0.5} {
                hwire metal2 $sx $tx $ly 0.37
            }
        }
        hwire metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] $ly 0.32
        via1 $tx $ly
        via2 $tx $ly
        dict set result $net $ly
    }

    # bottom gate bar up to the top one beside the device, away from the guard tie
    set cx [expr {$x - $guard_side * (max(abs($gx1), abs($gx2)) + 0.55)}]
    lassign [lindex [dict values $gates] 0] top_bar bottom_bar
    lassign $top_bar tx1 tx2 ty
    lassign $bottom_bar bx1 bx2 by
    hwire metal1 [expr {min($tx1, $cx) - 0.16}] [expr {max($tx2, $cx) + 0.16}] $ty 0.32
    hwire metal1 [expr {min($bx1, $cx) - 0.16}] [expr {max($bx2, $cx) + 0.16}] $by 0.32
    vwire metal1 $cx $by $ty 0.32
    return $result
}

# Tie a gate bar to the input track at x. Where a row has two gate nets, the bar of one
# may not reach past the other's on metal1, so it climbs to metal2 at its end nearer the track.
proc gate_to_track {bar x shared} {
    lassign $bar x1 x2 y
    if {$shared && ($x < $x1 || $x > $x2)} {
        set end [expr {$x < $x1 ? $x1 : $x2}]
        via1 $end $y
        hwire metal2 $end $x $y 0.32
    } else {
        hwire metal1 [expr {min($x1, $x) - 0.145}] [expr {max($x2, $x) + 0.145}] $y 0.32
        via1 $x $y
    }
    via2 $x $y
}

# Extend a metal2 bar to x and drop to metal3 there
proc bar_to {bar x} {
    lassign $bar x1 x2 y h
    hwire metal2 [expr {min($x1, $x) - 0.16}] [expr {max($x2, $x) + 0.16}] $y $h
    via2 $x $y 0.28 [expr {max(0.28, $h - 0.1)}]
}

# Via stack from a metal2 bar up to the Vref+ (metal5) or vss (metal4) strap
proc bar_up {bar x top} {
    lassign $bar x1 x2 y h
    hwire metal2 [expr {min($x1, $x) - 0.16}] [expr {max($x2, $x) + 0.16}] $y $h
    via2 $x $y 0.28 [expr {max(0.28, $h - 0.1)}]
    via3 $x $y 0.32 [expr {max(0.32, $h - 0.1)}]
    if {$top eq "metal5"} {
        via4 $x $y
    }
}

# Rows of the chain, bottom to top, each of one or more generated devices; members are in
# the order of the stage's inputs
proc chain_rows {weight} {
    set rows {}
    foreach stage $::stages {
        lassign $stage inputs output
        foreach type {nfet pfet} {
            set members {}
            foreach input $inputs {
                foreach {driver name t width mult drain gate source} $::driver_devices {
                    if {$driver eq $weight && $t eq $type && $gate eq $input} {
                        lappend members [list $name $width $mult $drain $source $gate]
                    }
                }
            }
            lappend rows [list $inputs $output $type $members]
        }
    }
    return $rows
}

# Device rows of a chain row and their fingers
proc row_split {members} {
    set total 0
    foreach member $members { incr total [lindex $member 2] }
    set rows [expr {($total + $::max_fingers - 1) / $::max_fingers}]
    if {$total % $rows} { error "$total fingers do not split evenly into $rows rows" }
    return [list $rows [expr {$total / $rows}]]
}

# Height of one generated device, and the room that a narrow row needs below it for its drops
proc row_shape {type width fingers} {
    set record [device $type $width $fingers]
    lassign [dict get $record well] x1 y1 x2 y2
    set below 0.0
    if {$width < $::escape_width} {
        lassign [dict get $record guard] gx1 gy1 gx2 gy2
        set lowest [expr {$gy1 - $::escape_clearance - ($::escape_levels - 1) * $::escape_pitch - 0.55}]
        set below [expr {max(0.0, $y1 - $lowest)}]
    }
    return [list [expr {$y2 - $y1}] $below]
}

# Heights of every row, the largest over the five weights
proc row_plan {} {
    set heights {}
    foreach weight [lsort -unique $::slice_weights] {
        set i 0
        foreach row [chain_rows $weight] {
            lassign $row inputs output type members
            lassign [row_split $members] rows fingers
            lassign [row_shape $type [lindex $members 0 1] $fingers] height below
            if {$below > 0 && $rows > 1} { error "a narrow row must fit one device" }
            if {$i >= [llength $heights]} { lappend heights 0 }
            lset heights $i [expr {max([lindex $heights $i], $rows * $height + $below)}]
            incr i
        }
    }
    return $heights
}

# One chain in the column centred at x; d is +1 for the swp chain and -1 for the swn chain,
# which is its mirror image. Stage inputs and outputs alternate between two tracks, and the
# dummy net of the missing units has its own track towards the vdda side.
proc draw_chain {slice weight x d} {
    set suffix [expr {$d > 0 ? "_p" : "_n"}]
    set track_a [expr {$x - $d * 1.0}]
    set track_b [expr {$x + $d * 1.0}]
    set vss_line [expr {$x - $d * $::column_pitch / 2.0}]
    set vdda_line [expr {$x + $d * $::column_pitch / 2.0}]
    set sw [expr {$d > 0 ? "swp" : "swn"}]
    set first [lindex $::stages 0 0]
    set last [lindex $::stages end 1]
    set tracks [dict create]
    set track [dict create $first $track_a dummy [expr {$x + $d * 3.8}]]
    set rails [dict create vdda $vdda_line vss $vss_line]
    set row_index 0
    foreach row [chain_rows $weight] {
        lassign $row inputs output type members
        set in_x [dict get $track [lindex $inputs 0]]
        if {![dict exists $track $output]} {
            dict set track $output [expr {$in_x == $track_a ? $track_b : $track_a}]
        }

        # one generated device for each row of up to 16 fingers; the slices and gate loads of
        # the missing units share the row with the stage that they copy, away from its track
        set finger_nets {}
        set finger_gates {}
        foreach member $members {
            lassign $member name width mult drain source gate
            if {$width != [lindex $members 0 1] || $source ne [lindex $members 0 4]} {
                error "xslice$slice: devices of one type must share W and source to share a row"
            }
            lappend finger_nets {*}[lrepeat $mult $drain]
            lappend finger_gates {*}[lrepeat $mult $gate]
        }
        lassign [row_split $members] rows fingers
        if {$d < 0} {
            set finger_nets [lreverse $finger_nets]
            set finger_gates [lreverse $finger_gates]
        }
        set parity [source_parity $finger_nets]
        set record [device $type $width $fingers]
        lassign [row_shape $type $width $fingers] height below
        set base [expr {[lindex $::row_bottoms $row_index] + $below}]
        set bars [list $source]
        foreach net $finger_nets {
            if {$net ni $bars} { lappend bars $net }
        }
        set guard [expr {$source eq "vdda" ? $d : -$d}]
        for {set r 0} {$r < $rows} {incr r} {
            set y [expr {$base + ($r + 0.5) * $height}]
            set first_finger [expr {$r * $fingers}]
            set last_finger [expr {($r + 1) * $fingers - 1}]
            set nets [strip_nets $source $parity [lrange $finger_nets $first_finger $last_finger]]
            set gates [lrange $finger_gates $first_finger $last_finger]
            place $record "xslice${slice}_[lindex $members 0 0]${suffix}_$r" $x $y

            if {$below > 0} {
                set targets [dict create $source [dict get $rails $source]]
                set levels [list $source]
                foreach net [lrange $bars 1 end] {
                    dict set targets $net [dict get $track $net]
                    if {$net ne $output} { lappend levels $net }
                }
                while {[llength $levels] < $::escape_levels - 1} { lappend levels {} }
                lappend levels $output
                set wiring [wire_escaped $record $x $y $nets $levels $targets $guard $gates]
                set top_bar [lindex [dict values [dict get $wiring gates]] 0 0]
                gate_to_track $top_bar $in_x 0
                dict lappend tracks [lindex $inputs 0] [lindex $top_bar 2]
                foreach net [lrange $bars 1 end] {
                    dict lappend tracks $net [dict get $wiring $net]
                }
                continue
            }

            set wiring [wire_device $record $x $y $source $nets $bars $guard $gates]
            set shared [expr {[dict size [dict get $wiring gates]] > 1}]
            dict for {gate gate_bars} [dict get $wiring gates] {
                foreach bar $gate_bars {
                    gate_to_track $bar [dict get $track $gate] $shared
                    dict lappend tracks $gate [lindex $bar 2]
                }
            }
            foreach net $bars {
                set bar [dict get $wiring $net]
                if {$net ne $source} {
                    bar_to $bar [dict get $track $net]
                    dict lappend tracks $net [lindex $bar 2]
                } elseif {$output eq $last} {
                    set strap [expr {$source eq "vrefp" ? "metal5" : "metal4"}]
                    bar_up $bar [expr {$x - $d * 3.5}] $strap
                    bar_up $bar [expr {$x + $d * 3.0}] $strap
                } else {
                    bar_to $bar [dict get $rails $source]
                }
            }
        }
        incr row_index
    }

    # tracks: q down to the pin, sw up to its channel track, the rest from first to last tap
    dict for {net ys} $tracks {
        set tx [dict get $track $net]
        set ys [lsort -real $ys]
        if {$net eq $first} {
            vwire metal3 $tx $::driver_y0 [lindex $ys end] 0.4
            set pin [expr {$d > 0 ? "q$slice" : "qb$slice"}]
            label_at $pin metal3 $tx [expr {$::driver_y0 + 0.3}]
            lappend ::pins $pin [list metal3 $tx [expr {$::driver_y0 + 0.3}]]
        } elseif {$net eq $last} {
            set node xslice${slice}_$sw
            vwire metal3 $tx [expr {[lindex $ys 0] - 0.4}] [dict get $::track_y $node] 2.0
            via3 $tx [dict get $::track_y $node] 1.6 1.0
            lappend ::driver_taps $node $tx
            label_at $node metal3 $tx [expr {$::channel_y0 - 1.0}]
        } else {
            vwire metal3 $tx [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.4
        }
    }
}


# Vref+ and vss: a two-level tree from the pin at the centre to four feeds of a strap
proc feed_tree {layer strap_y0 strap_y1 x0 x1 name} {
    set space [expr {$layer eq "metal5" ? 1.6 : 0.5}]
    set length [expr {$x1 - $x0}]
    set feeds {}
    foreach i {0 1 2 3} { lappend feeds [expr {$x0 + ($i + 0.5) * $length / 4.0}] }
    rect $layer $x0 $strap_y0 $x1 $strap_y1
    set level1 [expr {$strap_y0 - $space - 4.0}]
    set level2 [expr {$level1 - 4.0 - $space - 6.0}]
    set mids {}
    foreach {a b} $feeds {
        hwire $layer [expr {$a - 4.0}] [expr {$b + 4.0}] $level1 8.0
        vwire $layer $a $level1 $strap_y0 8.0
        vwire $layer $b $level1 $strap_y0 8.0
        lappend mids [expr {($a + $b) / 2.0}]
        vwire $layer [lindex $mids end] $level2 $level1 12.0
    }
    hwire $layer [expr {[lindex $mids 0] - 6.0}] [expr {[lindex $mids 1] + 6.0}] $level2 12.0
    set root [expr {([lindex $mids 0] + [lindex $mids 1]) / 2.0}]
    label_at $name $layer $root $level2
    lappend ::pins $name [list $layer $root $level2]
    return [dict create level1 $level1 level2 $level2 feeds $feeds mids $mids root $root \
        strap_width [expr {$strap_y1 - $strap_y0}] segment [expr {$length / 4.0}]]
}


# Drawing

load core -silent
snap internal
set pins {}
set driver_taps {}

# Driver rows from the bottom edge, with room below for the supply straps and the vss tree
set row_heights [row_plan]
set row_gap 0.8
set slices [llength $slice_weights]
set swn_index [expr {[llength $row_heights] - 2}]
set swn_top 0.0
for {set i 0} {$i <= $swn_index} {incr i} {
    set swn_top [expr {$swn_top + [lindex $row_heights $i] + ($i > 0 ? $row_gap : 0)}]
}
set m4_stack [expr {0.2 + $vss_strap + 0.5 + 8.0 + 0.5 + 12.0 + 0.5 + 3.0 + 0.5 + 3.0}]
set driver_y0 0.0
set stage_y0 [expr {max(2.0, $m4_stack + 1.0 - $swn_top)}]
set row_bottoms {}
set y $stage_y0
foreach h $row_heights {
    lappend row_bottoms $y
    set y [expr {$y + $h + $row_gap}]
}
set swp_top [expr {$y - $row_gap}]
set swn_top [expr {$stage_y0 + $swn_top}]

# Channel of switch node tracks above the drivers
set channel_y0 [expr {$swp_top + 2.0 + $track_pitch}]
set track_y [dict create]
set track 0
for {set s 0} {$s < $slices} {incr s} {
    foreach sw {swp swn} {
        dict set track_y xslice${s}_$sw [expr {$channel_y0 + $track_width / 2.0 + $track * $track_pitch}]
        incr track
    }
}
set channel_y1 [expr {$channel_y0 + ($track + 1) * $track_pitch}]

# Arrays: outn nearer the drivers, outp beyond it, mirrored about the axis between them
set array_x0 [expr {$unit_gap / 2.0 - 8 * $unit_pitch}]
set axis_y [expr {$channel_y1 + 2.0 + $axis_gap + 17 * $row_pitch + 2.5}]
set driver_x0 [expr {-$slices * $column_pitch}]
set west_limit [expr {min([column_x -1], $driver_x0 - 0.5)}]
set east_limit [expr {max([column_x 17] - $unit_gap, -$driver_x0 + 0.5)}]
set zone_width [expr {(2 * $slices + 2) * $riser_pitch}]
set west_vss [expr {$west_limit - 2.0 - $zone_width - 2.0}]
set east_vss [expr {$east_limit + 2.0 + $zone_width + 2.0}]
set east_edge [expr {$east_vss + 3.0}]

draw_array 1 outp
draw_array -1 outn

# Drivers, each slice with its swp chain west and its swn chain east
set slice 0
foreach weight $slice_weights {
    set x [expr {$driver_x0 + (2 * $slice + 0.5) * $column_pitch}]
    draw_chain $slice $weight $x 1
    draw_chain $slice $weight [expr {$x + $column_pitch}] -1
    incr slice
}

# Pre-driver supply lines at the column edges, from the lowest row up, tied to their straps
set vdda_y [expr {$swn_top + 0.2 - $m4_stack + 1.5}]
set vss_pre_y [expr {$vdda_y + 3.5}]
set line_top [expr {[lindex $row_bottoms [expr {$swn_index - 1}]] + [lindex $row_heights [expr {$swn_index - 1}]]}]
for {set j 0} {$j <= 2 * $slices} {incr j} {
    set x [expr {$driver_x0 + $j * $column_pitch}]
    set strap_y [expr {$j % 2 == 0 ? $vss_pre_y : $vdda_y}]
    vwire metal3 $x [expr {min($strap_y - 1.5, $stage_y0)}] $line_top 1.0
    via3 $x $strap_y 0.8 2.4
}
hwire metal4 [expr {$driver_x0 - 0.5}] [expr {-$driver_x0 + 0.5}] $vdda_y 3.0
hwire metal4 [expr {$west_vss - 0.75}] [expr {$east_vss + 0.75}] $vss_pre_y 3.0
label_at vdda metal4 [expr {$column_pitch / 2.0}] $vdda_y
lappend pins vdda [list metal4 [expr {$column_pitch / 2.0}] $vdda_y]

# dummy ring ties, down to the vss strap of the pre-drivers
foreach x [list $west_vss $east_vss] {
    vwire metal3 $x [expr {$vss_pre_y - 1.5}] [vy 1 -1 0.5] 1.5
    via3 $x $vss_pre_y 1.0 2.4
}

# Vref+ strap over the switch pfets, vss strap over the switch nfets and the last stages
set row_x0 [expr {$driver_x0 - 0.5}]
set row_x1 [expr {-$driver_x0 + 0.5}]
set swp_bottom [lindex $row_bottoms end]
set vrefp_strap [expr {max($vrefp_strap, $swp_top - $swp_bottom + 0.8)}]
set vrefp_tree [feed_tree metal5 [expr {$swp_top + 0.5 - $vrefp_strap}] [expr {$swp_top + 0.5}] \
    $row_x0 $row_x1 vrefp]
set vss_tree [feed_tree metal4 [expr {$swn_top + 0.2 - $vss_strap}] [expr {$swn_top + 0.2}] \
    $row_x0 $row_x1 vss]
vwire metal4 [dict get $vss_tree root] $vss_pre_y [dict get $vss_tree level2] 6.0

# Risers: sorted in each zone so that every extension passes only risers that end below it.
# A riser is half as wide as the driver's own vertical, so the height of a cell's track in the
# channel does not change the switch node resistance that the cell sees, to first order.
foreach half {0 1} {
    set zone {}
    foreach riser $risers {
        if {[lindex $riser 1] == $half} { lappend zone $riser }
    }
    set zone [lsort -real -index 3 $zone]
    set i 0
    foreach riser $zone {
        lassign $riser net half_ feed end width
        if {$half == 0} {
            set x [expr {$west_limit - 2.0 - ($i + 0.5) * $riser_pitch}]
        } else {
            set x [expr {$east_limit + 2.0 + ($i + 0.5) * $riser_pitch}]
        }
        set ty [dict get $track_y $net]
        vwire metal3 $x [expr {$ty - 0.75}] [expr {$end + $width / 2.0}] 1.0
        hwire metal3 $x [expr {$feed + ($feed > $x ? 1 : -1) * $width / 2.0}] $end $width
        via3 $x $ty 0.6 1.0
        dict lappend track_ends $net $x
        incr i
    }
}

# Channel tracks between the risers and the driver taps
dict for {net y} $track_y {
    set xs [dict get $track_ends $net]
    lappend xs [dict get $driver_taps $net]
    set xs [lsort -real $xs]
    hwire metal4 [expr {[lindex $xs 0] - 1.0}] [expr {[lindex $xs end] + 1.0}] $y $track_width
}

# vss tracks either side of the channel, so that the outer tracks see two neighbours as the others do
foreach y [list [expr {$channel_y0 - $track_pitch + $track_width / 2.0}] \
        [expr {$channel_y1 - $track_pitch + $track_width / 2.0}]] {
    hwire metal4 [expr {$west_vss - 0.75}] [expr {$east_vss + 0.75}] $y $track_width
    via3 $west_vss $y 1.0 1.0
    via3 $east_vss $y 1.0 1.0
}

# Contacts last
foreach c $cuts {
    lassign $c layer x y w h
    centred $layer $x $y $w $h
}

# Ports in the order of the schematic
set order {}
for {set s 0} {$s < $slices} {incr s} { lappend order q$s }
for {set s 0} {$s < $slices} {incr s} { lappend order qb$s }
lappend order vrefp outp outn vdda vss
set index 1
foreach name $order {
    lassign [dict get $pins $name] layer x y
    box values [u $x] [u $y] [u $x] [u $y]
    port make $index
    incr index
}

select top cell
lassign [box values] bx1 by1 bx2 by2
set area [format "%.1f um x %.1f um" [expr {($bx2 - $bx1) / 200.0}] [expr {($by2 - $by1) / 200.0}]]
puts "core area: $area"
save core


# Resistance of the Vref+ and vss feeds from the drawn sizes. Sheet resistance in ohm per
# square, typical, as in the kit's Magic rules (metal4 47 mohm, metal5 29 mohm).
proc feed_figures {tree sheet strap_width} {
    set mids [dict get $tree mids]
    set feeds [dict get $tree feeds]
    set level1 [dict get $tree level1]
    set level2 [dict get $tree level2]
    set segment [dict get $tree segment]
    set strap_y0 [expr {$level1 + 4.0 + ($sheet < 0.04 ? 1.6 : 0.5)}]
    set half [expr {$sheet * ((abs([lindex $mids 0] - [dict get $tree root])) / 12.0 \
        + ($level1 - $level2) / 12.0)}]
    set quarter [expr {$sheet * ((abs([lindex $feeds 0] - [lindex $mids 0])) / 8.0 \
        + ($strap_y0 - $level1) / 8.0)}]
    set along [expr {$sheet * $segment / 2.0 / $strap_width}]
    set common [expr {$half / 2.0 + $quarter / 4.0 + $sheet * $segment / 48.0 / $strap_width}]
    return [list $half $quarter $along $common]
}
lassign [feed_figures $vrefp_tree 0.029 $vrefp_strap] vrefp_half vrefp_quarter vrefp_along vrefp_common
lassign [feed_figures $vss_tree 0.047 $vss_strap] vss_half vss_quarter vss_along vss_common
set table [open wiring.md w]
puts $table "# Vref+ and vss feeds of the switch drivers"
puts $table ""
puts $table "Written by layout/core.tcl from the drawn widths and lengths, with the kit's typical sheet"
puts $table "resistance (metal5 29 mohm, metal4 47 mohm per square). Extraction gives capacitance only."
puts $table "Each feed is a two-level tree from the pin at its root to four points of a strap over the"
puts $table "switches (Vref+ on metal5 over the pfets, vss on metal4 over the nfets); the pin is the"
puts $table "sense point of the Vref+ buffer."
puts $table ""
puts $table "| Part | Vref+ (ohm) | vss (ohm) |"
puts $table "|---|---|---|"
puts $table [format "| Pin to either half of the tree, shared by half the drivers | %.3f | %.3f |" $vrefp_half $vss_half]
puts $table [format "| Half to one strap feed, shared by a quarter of the drivers | %.3f | %.3f |" $vrefp_quarter $vss_quarter]
puts $table [format "| Shared by all drivers, the drop per ampere of an even load | %.3f | %.3f |" $vrefp_common $vss_common]
puts $table [format "| Worst difference between two drivers, feed to strap end (budget 0.1) | %.3f | %.3f |" $vrefp_along $vss_along]
close $table
quit -noprompt
