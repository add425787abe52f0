# Himix core: two 255-unit resistor arrays, 19 switch drivers, Vref+ and vss feeds, output trees

# Switch drivers, the chain from q to swp as drawn in xschem/switch_driver_w*.sch. The chain from
# q_b to swn is the same with q_b, swn and the _n nets. Bodies: nfet on vss, pfet on its source.
# A gate load has drain and source on its rail, and dummy is the output of the missing units.
#   driver device type  W     mult  drain   gate    source
set driver_devices {
    w16  M1   pfet  4     2     stage1  q       vdda
    w16  M2   nfet  2     2     stage1  q       vss
    w16  M3   pfet  1.3   16    stage2  stage1  vdda
    w16  M4   nfet  0.7   16    stage2  stage1  vss
    w16  M5   pfet  6.5   16    gate    stage2  vdda
    w16  M6   nfet  3.25  16    gate    stage2  vss
    w16  M7   pfet  6.5   64    sw      gate    vrefp
    w16  M8   nfet  3.01  16    sw      gate    vss
    w8   M1   pfet  4     2     stage1  q       vdda
    w8   M2   nfet  2     2     stage1  q       vss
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
    w4   M1   pfet  4     2     stage1  q       vdda
    w4   M2   nfet  2     2     stage1  q       vss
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
    w2   M1   pfet  4     2     stage1  q       vdda
    w2   M2   nfet  2     2     stage1  q       vss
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
    w1   M1   pfet  4     2     stage1  q       vdda
    w1   M2   nfet  2     2     stage1  q       vss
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
set row_pitch 5.0
set column_pitch 11.0
set max_fingers 16
set escape_width 1.5
set escape_levels 3
set escape_pitch 0.5
set escape_clearance 0.3
set vrefp_strap 23.0
set vss_strap 26.0
set ring_gap 7.0
set channel_gap 3.0

# Switch node wiring. The bottoms' tree runs above each unit row and the tops' strap below it,
# so that the tree of the next row down lies between two straps. Where the units' current
# flows, widths are set for resistance (the extraction holds none); stubs are minimum width.
set tree_levels {0.7 1.3 1.9}
set strap_offset 1.0
set strap_width 1.2
set spine_width 2.0
set channel_spine_width 1.6
set track_pitch 5.6
set track_layers {metal3 metal4}
set track_widths {1.0 2.5}
set leg_layers {metal3 metal4}
set leg_widths {0.8 2.2}
set switch_track {w16 0.8 w8 0.6 w4 0.4 w2 0.3 w1 0.3}
set drop_width {w8 1.0 w4 0.6 w2 0.3 w1 0.3}

# A metal4 track narrows where a metal5 spine crosses it, so that the crossing costs about
# what it costs over a metal3 track. A spine narrows the same way where it crosses the
# matching wire and the strap of w8.
set neck_width 0.7
set neck_length 3.0

# Matching wire of the binary nodes on metal1, length in um, trimmed against Magic's
# extraction so that each node is its weight over 16 of a unary node
set padding {w8 140.0 w4 22.0 w2 0.0 w1 0.0}
set padding_width 3.8

# Length of the q input that runs on narrow metal2 below the stage rows, um. A lighter weight's
# units carry more wiring and diffusion per unit than a unary slice, and a lighter q brings
# their edges back to the unary cells'. Trimmed against cell_edges on the extracted core.
set q_drop {w16 0.0 w8 25.0 w4 30.0 w2 30.0 w1 30.0}

# Estimated capacitance of a leg where it crosses the output tree of a unit row, aF
set tree_crossing 125.0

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

# Strip contacts, gate pads, guard ring centre line and well extent of one generated device. The
# generator alternates the gate contacts of several fingers between the two ends, and puts both
# ends on a single finger unless pads asks for the top or the bottom one alone. vias gives the
# share of its length that the generator's source and drain strip (right and left on a single
# finger) cover with metal1, at their centre.
proc device {type width fingers {pads both} {vias {100 100}}} {
    set key "$type $width $fingers $pads $vias"
    if {[dict exists $::device_cells $key]} { return [dict get $::device_cells $key] }
    set ends [dict get {both {1 1} top {1 0} bottom {0 1}} $pads]
    load scratch -silent
    box values 0 0 0 0
    set before [cellname list children scratch]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 scratch_[dict size $::device_cells] \
        w $width l $::gate_length nf $fingers m 1 topc [lindex $ends 0] botc [lindex $ends 1] \
        viasrc [lindex $vias 0] viadrn [lindex $vias 1]
    foreach cell [cellname list children scratch] {
        if {$cell ni $before} break
    }
    load $cell
    save $cell
    set layers [read_mag [file join $::out_dir $cell.mag]]
    set strips {}
    set top {}
    set bottom {}
    foreach r [dict get $layers [string index $type 0]diffc] {
        lassign $r x1 y1 x2 y2
        lappend strips [expr {($x1 + $x2) / 2.0}]
        set strip_y [expr {($y1 + $y2) / 2.0}]
    }
    foreach r [dict get $layers viali] {
        lassign $r x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set on_strip 0
        foreach sx $strips {
            if {abs($sx - $x) < 0.1} { set on_strip 1 }
        }
        if {$on_strip} continue
        if {$y1 > 0} {
            lappend top [list $x [expr {($y1 + $y2) / 2.0}]]
        } else {
            lappend bottom [list $x [expr {($y1 + $y2) / 2.0}]]
        }
    }
    set well [lindex [dict get $layers [expr {$type eq "pfet" ? "nwell" : "pwell"}]] 0]
    set record [dict create cell $cell width $width fingers $fingers \
        strips [lsort -real $strips] strip_y $strip_y top $top bottom $bottom \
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


# Net of the unit in row r, column c of a 16 x 16 array, rows counted down from the top and
# columns out from the axis. Group r takes the inner half of row r and the outer half of row
# 14 - r, so every unary group has its centroid at the centre of rows 0 to 14. Row 15 faces
# the drivers and holds the binary cells, each above its own driver, and one dummy (-1).
proc unit_net {r c} {
    if {$r < 15} { return [expr {$c < 8 ? $r : 14 - $r}] }
    return [lindex {15 15 15 15 15 15 15 15 16 16 16 16 17 17 18 -1} $c]
}

# Each side is drawn in u, the distance from the axis between the arrays: x = s u, with s = -1
# for outp (west) and +1 for outn (east).
proc urect {layer s u1 y1 u2 y2} { rect $layer [expr {$s * $u1}] $y1 [expr {$s * $u2}] $y2 }
proc uhwire {layer s u1 u2 y w} { hwire $layer [expr {$s * $u1}] [expr {$s * $u2}] $y $w }
proc uvwire {layer s u y1 y2 w} { vwire $layer [expr {$s * $u}] $y1 $y2 $w }

proc column_u {c} { return [expr {$::array_u0 + $c * $::unit_pitch}] }
proc gap_u {c} { return [expr {[column_u [expr {$c + 1}]] - $::unit_gap / 2.0}] }

# Even columns have their top at the inner end, odd columns at the outer end, so bottoms
# pair up across the even gaps and tops across the odd ones.
proc top_u {c} {
    if {$c % 2 == 0} { return [expr {[column_u $c] + $::head_length / 2.0}] }
    return [expr {[column_u $c] + $::unit_length - $::head_length / 2.0}]
}

proc row_y {r} { return [expr {$::ring_y + (16 - $r) * $::row_pitch}] }
proc strap_y {r} { return [expr {[row_y $r] - $::strap_offset}] }

# Left end of the unit in column c on side s
proc unit_left {s c} {
    if {$s > 0} { return [column_u $c] }
    return [expr {-[column_u $c] - $::unit_length}]
}

proc draw_array {s name} {
    set l0 [lindex $::tree_levels 0]
    set l1 [lindex $::tree_levels 1]
    set l2 [lindex $::tree_levels 2]

    # units and the dummy ring; the one inner dummy is tied down to the ring row below it
    for {set r -1} {$r <= 16} {incr r} {
        for {set c -1} {$c <= 16} {incr c} {
            set ring [expr {$r < 0 || $r > 15 || $c < 0 || $c > 15}]
            set dummy [expr {$ring || [unit_net $r $c] < 0}]
            if {$dummy && !$ring} {
                uvwire metal1 $s [expr {[column_u $c] + $::unit_length / 2.0}] [row_y $r] [row_y 16] 0.3
            }
            unit [unit_left $s $c] [row_y $r] $dummy
        }
    }

    # ring rows joined along their length, ring columns by a spine at their outer edges
    set inner [expr {[column_u -1] + 0.3}]
    set outer [expr {[column_u 16] + $::unit_length - 0.3}]
    foreach r {-1 16} {
        uhwire metal1 $s [expr {[column_u -1] + 0.055}] [expr {[column_u 16] + $::unit_length - 0.055}] \
            [row_y $r] 0.46
    }
    foreach u [list $inner $outer] {
        uvwire metal1 $s $u [expr {[row_y 16] - 0.23}] [expr {[row_y -1] + 0.23}] 0.5
    }

    for {set r 0} {$r <= 15} {incr r} {
        set y [row_y $r]

        # bottoms: pairs joined across the even gaps, the first level of the output tree
        for {set c 0} {$c < 16} {incr c 2} {
            set g [gap_u $c]
            set left [expr {[column_u $c] + $::unit_length - 0.055}]
            set right [expr {[column_u [expr {$c + 1}]] + 0.055}]
            if {[unit_net $r [expr {$c + 1}]] < 0} { set right [expr {$g + 0.15}] }
            uhwire metal1 $s $left $right $y 0.46
            uvwire metal1 $s $g $y [expr {$y + $l0}] 0.3
            via1 [expr {$s * $g}] [expr {$y + $l0}]
        }

        # output tree along the row, one track for each level
        foreach {level span starts} [list $l0 2 {0 4 8 12} $l1 4 {1 9} $l2 8 {3}] {
            foreach c $starts {
                set a [gap_u $c]
                set b [gap_u [expr {$c + $span}]]
                if {$span == 8} {
                    # the top track also shields the strap of the row below from the next one
                    set a [expr {[top_u 0] - 0.84}]
                    set b [expr {[top_u 15] + 0.84}]
                }
                uhwire metal2 $s [expr {$a - 0.16}] [expr {$b + 0.16}] [expr {$y + $level}] 0.32
                set mid [gap_u [expr {$c + $span / 2}]]
                if {$span < 8} {
                    set next [expr {$y + $level + 0.6}]
                    uvwire metal1 $s $mid [expr {$y + $level}] $next 0.3
                    via1 [expr {$s * $mid}] [expr {$y + $level}]
                    via1 [expr {$s * $mid}] $next
                }
            }
        }
        via2 [expr {$s * [gap_u 7]}] [expr {$y + $l2}]

        # tops: a stub down to the strap, shared by a pair of one net across an odd gap
        set stubs [dict create]
        for {set c 0} {$c < 16} {incr c} {
            set net [unit_net $r $c]
            if {$net < 0} continue
            if {$c % 2 == 0 && $c > 0 && [unit_net $r [expr {$c - 1}]] == $net} continue
            if {$c % 2 == 1 && $c < 15 && [unit_net $r [expr {$c + 1}]] == $net} {
                set u [gap_u $c]
                uhwire metal1 $s [expr {[column_u $c] + $::unit_length - 0.055}] \
                    [expr {[column_u [expr {$c + 1}]] + 0.055}] $y 0.46
            } else {
                set u [top_u $c]
            }
            uvwire metal1 $s $u $y [strap_y $r] 0.3
            via1 [expr {$s * $u}] [strap_y $r]
            dict lappend stubs $net $u
        }

        # one strap for each switch node, reaching its feed
        dict for {net us} $stubs {
            set feed [dict get $::feeds $r $net]
            set us [lsort -real [concat $us $feed]]
            uhwire metal2 $s [expr {[lindex $us 0] - 0.16}] [expr {[lindex $us end] + 0.16}] \
                [strap_y $r] $::strap_width
        }
    }

    # output tree across the rows, one column per level, joined by metal4, then the pin on
    # metal5 inwards over the spines, which all cross it alike
    set points {}
    for {set r 0} {$r <= 15} {incr r} { lappend points [expr {[row_y $r] + $l2}] }
    set u [gap_u 7]
    for {set level 0} {$level < 4} {incr level} {
        set next {}
        foreach {a b} $points {
            uvwire metal3 $s $u $a $b 0.4
            lappend next [expr {($a + $b) / 2.0}]
        }
        set points $next
        if {$level < 3} {
            foreach y $points {
                uhwire metal4 $s $u [expr {$u + 1.0}] $y 0.5
                via3 [expr {$s * $u}] $y
                via3 [expr {$s * ($u + 1.0)}] $y
            }
            set u [expr {$u + 1.0}]
        }
    }
    set y [lindex $points 0]
    via3 [expr {$s * $u}] $y
    via4 [expr {$s * $u}] $y
    uhwire metal5 $s $u $::pin_u $y 1.6
    label_at $name metal5 [expr {$s * $::pin_u}] $y
    lappend ::pins $name [list metal5 [expr {$s * $::pin_u}] $y]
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
        if {![llength [dict get $record $side]]} continue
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
    set centre [expr {$y + [dict get $record strip_y]}]
    foreach net $bars {
        set i [lsearch $bars $net]
        set level_y [expr {$centre - $width / 2.0 + ($i + 0.5) * $pitch}]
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
# Each strip drops on metal2 below the device instead (above it for side 1), to a metal1 bar at
# the level of its net (levels lists the nets outwards from the device), and each bar runs on
# metal1 to its target, a metal3 track or rail, or a metal2 wire where the target is given as
# {x metal2}. A drop that passes a target would be shorted by its via stack, so the outermost
# level goes to the net whose target lies among the strips. With loop set, the bottom gate bar
# climbs to the top one beside the device.
proc wire_escaped {record x y nets levels targets guard_side finger_gates {side -1} {loop 1}} {
    set width [dict get $record width]
    set contact [expr {min(0.52, $width - 0.18)}]
    lassign [dict get $record guard] gx1 gy1 gx2 gy2
    set top [expr {$y + ($side < 0 ? $gy1 - $::escape_clearance : $gy2 + $::escape_clearance)}]
    set gates [gate_bars $record $x $y $finger_gates]
    if {[dict size $gates] != 1} { error "a narrow row takes one gate net" }
    set result [dict create gates $gates]

    # strip contacts and drops
    set drops [dict create]
    foreach offset [dict get $record strips] net $nets {
        set sx [expr {$x + $offset}]
        set level [lsearch $levels $net]
        set ly [expr {$top + $side * $level * $::escape_pitch}]
        centred metal1 $sx $y 0.26 $contact
        cut via1 $sx $y 0.26 [expr {$contact - 0.06}]
        vwire metal2 $sx $ly [expr {$y - $side * $contact / 2.0}] 0.26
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
        set ly [expr {$top + $side * $level * $::escape_pitch}]
        lassign [dict get $targets $net] tx layer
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
        if {$layer ne "metal2"} { via2 $tx $ly }
        dict set result $net $ly
    }
    if {!$loop} { return $result }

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
# the order of the stage's inputs. A lighter weight draws its units apart in the stage-3 rows
# (draw_units), so its stage-2 rows hold the slices of the missing units alone, and their gate
# loads move up to the switch rows.
proc chain_rows {weight} {
    set rows {}
    foreach stage $::stages {
        lassign $stage inputs output
        if {$weight ne "w16"} {
            set inputs [dict get {stage1 q stage2 stage1 gate {} sw dummy} $output]
        }
        foreach type {nfet pfet} {
            set members {}
            foreach input $inputs {
                foreach {driver name t width mult drain gate source} $::driver_devices {
                    if {$weight ne "w16" && $drain in {stage2 gate sw}} continue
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
            if {$i >= [llength $heights]} { lappend heights 0 }
            if {![llength $members] || ($weight ne "w16" && $output eq "sw")} {
                incr i
                continue
            }
            lassign [row_split $members] rows fingers
            lassign [row_shape $type [lindex $members 0 1] $fingers] height below
            if {$below > 0 && $rows > 1} { error "a narrow row must fit one device" }
            lset heights $i [expr {max([lindex $heights $i], $rows * $height + $below)}]
            incr i
        }
    }
    return $heights
}

# One chain in the column centred at x; side is p for the chain from q to swp and n for the
# chain from q_b to swn, and d = -1 draws the mirror image, with vss on the right. Stage inputs
# and outputs alternate between two tracks, and the dummy net of the missing units has its own
# track towards the vdda side.
proc draw_chain {slice weight x d side} {
    set suffix _$side
    set track_a [expr {$x - $d * 1.0}]
    set track_b [expr {$x + $d * 1.0}]
    set vss_line [expr {$x - $d * $::column_pitch / 2.0}]
    set vdda_line [expr {$x + $d * $::column_pitch / 2.0}]
    set sw sw$side
    set first [lindex $::stages 0 0]
    set last [lindex $::stages end 1]
    set tracks [dict create]
    set track [dict create $first $track_a dummy [expr {$x + $d * 3.8}]]
    set rails [dict create vdda $vdda_line vss $vss_line]
    set row_index 0
    foreach row [chain_rows $weight] {
        lassign $row inputs output type members
        if {![llength $members]} {
            incr row_index
            continue
        }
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
        set row_height [lindex $::row_heights $row_index]
        for {set r 0} {$r < $rows} {incr r} {
            set y [expr {$base + ($r + 0.5) * $height}]
            if {$height > $row_height} {
                set y [expr {[lindex $::row_bottoms $row_index] + $row_height / 2.0}]
            }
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
                } elseif {$output eq $last && $source ne "vdda"} {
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

    # tracks: q down to the pin, sw up to the top of the chain and over to its centre, where the
    # switch node leaves for the array; the rest from first to last tap
    dict for {net ys} $tracks {
        set tx [dict get $track $net]
        set ys [lsort -real $ys]
        if {$net eq $first} {
            set drop [dict get $::q_drop $weight]
            if {$drop > 0} {
                set y1 [expr {$::driver_y0 + 0.7}]
                set y2 [expr {$y1 + $drop}]
                vwire metal3 $tx $::driver_y0 [expr {$y1 + 0.3}] 0.4
                via2 $tx $y1
                vwire metal2 $tx $y1 $y2 0.14
                via2 $tx $y2
                vwire metal3 $tx [expr {$y2 - 0.3}] [lindex $ys end] 0.4
            } else {
                vwire metal3 $tx $::driver_y0 [lindex $ys end] 0.4
            }
            set pin [expr {$side eq "p" ? "q$slice" : "qb$slice"}]
            label_at $pin metal3 $tx [expr {$::driver_y0 + 0.3}]
            lappend ::pins $pin [list metal3 $tx [expr {$::driver_y0 + 0.3}]]
        } elseif {$net eq $last} {
            set width [dict get $::switch_track $weight]
            vwire metal3 $tx [expr {[lindex $ys 0] - 0.4}] [expr {$::chain_top + $width}] $width
            dict set ::switch_low $weight [lindex $ys 0]
            hwire metal3 $tx $x [expr {$::chain_top + $width / 2.0}] $width
            label_at xslice${slice}_$sw metal3 $x [expr {$::chain_top + 1.0}]
        } elseif {$net eq "dummy" && $weight ne "w16"} {
            # from the slices up to the gate loads, on metal2 past the units
            set low [expr {[lindex $::row_bottoms 4] - 0.4}]
            set high [expr {[lindex $::row_bottoms 6] - 0.4}]
            vwire metal3 $tx [expr {[lindex $ys 0] - 0.2}] $low 0.4
            vwire metal2 $tx $low $high 0.3
            vwire metal3 $tx $high [expr {[lindex $ys end] + 0.2}] 0.4
            via2 $tx $low
            via2 $tx $high
            label_at xslice${slice}_xdriver_$net$suffix metal3 $tx [lindex $ys 0]
        } else {
            vwire metal3 $tx [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.4
            label_at xslice${slice}_xdriver_$net$suffix metal3 $tx [lindex $ys 0]
        }
    }
    if {$weight ne "w16"} {
        draw_units $slice $weight $x $d $side [dict get $track stage1] \
            [lindex [lsort -real [dict get $tracks stage1]] end]
    }
}

proc half_width {record} {
    lassign [dict get $record well] x1 y1 x2 y2
    return [expr {max(-$x1, $x2)}]
}

# One narrow finger with a single gate contact: a via on the middle of each strip, the drain
# strip on the side given by toward, and the guard ring tied beside the source strip. Returns
# the drain strip, the guard tie and the height of the vias.
proc wire_single {record x y toward} {
    set yc [expr {$y + [dict get $record strip_y]}]
    set contact [expr {min(0.52, [dict get $record width] - 0.18)}]
    lassign [dict get $record strips] left right
    set drain [expr {$x + ($toward < 0 ? $left : $right)}]
    set source [expr {$x + ($toward < 0 ? $right : $left)}]
    foreach sx [list $drain $source] {
        centred metal1 $sx $yc 0.26 $contact
        cut via1 $sx $yc 0.26 [expr {$contact - 0.06}]
        centred metal2 $sx $yc 0.26 $contact
    }
    lassign [dict get $record guard] gx1 gy1 gx2 gy2
    set gx [expr {$x + ($toward < 0 ? $gx2 : $gx1)}]
    cut viali $gx $yc 0.17 0.17
    centred metal1 $gx $yc 0.32 0.32
    via1 $gx $yc
    hwire metal2 $source $gx $yc 0.26
    return [list $drain $gx $yc]
}

# A single-finger unit whose drain strip carries metal1 only at its centre: the device for a
# drain towards toward, and its source taken up to metal3 (and metal4 for vss) on its own strip
# above the centre, clear of the drain stub
proc unit_device {type width pads toward} {
    set vias [expr {$toward < 0 ? {100 20} : {20 100}}]
    return [device $type $width 1 $pads $vias]
}

proc wire_unit {record x y toward source} {
    lassign [wire_single $record $x $y $toward] drain tie yc
    lassign [dict get $record strips] left right
    set sx [expr {$x + ($toward < 0 ? $right : $left)}]
    set sy [expr {$yc + 0.6}]
    via1 $sx $sy
    via2 $sx $sy
    if {$source eq "vss"} { via3 $sx $sy }
    return [list $drain $yc $sx $sy]
}

# Two narrow fingers on one drain strip: a via on the middle of the drain strip, whose stub
# leaves towards g, a via on the middle of the source strip on the other side, and a via just
# beyond the end of the source strip on the g side that its finger's gate contact leaves free.
# Returns the drain via and the two source vias.
proc wire_pair {record x y g} {
    set yc [expr {$y + [dict get $record strip_y]}]
    set width [dict get $record width]
    set contact [expr {min(0.52, $width - 0.18)}]
    lassign [dict get $record strips] left drain right
    set near [expr {$g > 0 ? $left : $right}]
    set far [expr {$g > 0 ? $right : $left}]
    foreach sx [list $drain $near] {
        centred metal1 [expr {$x + $sx}] $yc 0.26 $contact
        cut via1 [expr {$x + $sx}] $yc 0.26 [expr {$contact - 0.06}]
        centred metal2 [expr {$x + $sx}] $yc 0.26 $contact
    }
    set end 1
    foreach pad [dict get $record top] {
        if {abs([lindex $pad 0] - $far) < 0.4} { set end -1 }
    }
    set ey [expr {$yc + $end * (($width - 0.12) / 2.0 + 0.3)}]
    vwire metal1 [expr {$x + $far}] $yc $ey 0.23
    via1 [expr {$x + $far}] $ey
    return [list [list [expr {$x + $drain}] $yc] [list [expr {$x + $near}] $yc] [list [expr {$x + $far}] $ey]]
}

# Gate bars over to a metal2 link at x, or with stack set up to a metal3 track; returns the
# heights of the taps
proc bars_to_link {bars x {stack 0}} {
    set ys {}
    foreach bar $bars {
        lassign $bar x1 x2 y
        hwire metal1 [expr {min($x1, $x) - 0.145}] [expr {max($x2, $x) + 0.145}] $y 0.32
        via1 $x $y
        if {$stack} { via2 $x $y }
        lappend ys $y
    }
    return $ys
}

# Units of a lighter weight. Stage 2, stage 3 and the switch of its units stand side by side in
# the stage-3 rows, nfets below and pfets above: stage 2 beside the stage-1 track, stage 3 next
# and the switch outermost, towards the column's vss side. Each stage reaches the next across
# the strip on a short metal2 link, as a unary slice reaches its own over a sixteenth of its
# tracks, and a single finger takes its gate contact on the side that faces the other row.
# The switch node climbs from the switch to the top of the chain, where the extra length costs
# the least, since the switch node is the net whose edge moves least for a given load.
proc draw_units {slice weight x d side s1_x s1_top} {
    set n [string range $weight 1 end]
    set suffix _$side
    set g [expr {-$d}]
    set b5 [lindex $::row_bottoms 4]
    set t5 [expr {$b5 + [lindex $::row_heights 4]}]
    set b6 [lindex $::row_bottoms 5]
    set lower [expr {$n == 1 ? "top" : "both"}]
    set upper [expr {$n == 1 ? "bottom" : "both"}]
    set swn [expr {$n == 1 ? [unit_device nfet 3.01 top [expr {-$g}]] : [device nfet 3.01 $n $lower]}]
    set swp [device pfet 6.5 [expr {4 * $n}] both]
    if {$n == 1} {
        set s3n [unit_device nfet 3.25 top $g]
        set s3p [unit_device pfet 6.5 bottom $g]
        set s2n [unit_device nfet 0.7 top $g]
        set s2p [unit_device pfet 1.3 bottom $g]
    } else {
        set s3n [device nfet 3.25 $n $lower]
        set s3p [device pfet 6.5 $n $upper]
        set s2n [device nfet 0.7 $n $lower]
        set s2p [device pfet 1.3 $n $upper]
    }

    # across the strip from the stage-1 track: stage 2, its link, stage 3, the gate link and
    # the switch. The wells of stages 2 and 3 abut, with the link on their common edge, and
    # stage 3 keeps the nwell spacing from the switch, whose well is on vrefp.
    set s2_half [expr {max([half_width $s2n], [half_width $s2p])}]
    set s2_x [expr {$s1_x + $g * (0.5 + $s2_half)}]
    set s2_link [expr {$s2_x + $g * $s2_half}]
    set s3_half [expr {max([half_width $s3n], [half_width $s3p])}]
    set s3_x [expr {$s2_link + $g * $s3_half}]
    set gate_x [expr {$s3_x + $g * ($s3_half + 0.675)}]
    set sw_half [expr {max([half_width $swn], [half_width $swp])}]
    set sw_x [expr {$gate_x + $g * (0.675 + $sw_half)}]
    set sw_track [expr {$sw_x - $g * 1.0}]
    set vdda_line [expr {$x + $d * $::column_pitch / 2.0}]

    # nfets against the top of their row, pfets against the bottom of theirs
    foreach name {swn s3n s2n} {
        set ${name}_y [expr {$t5 - [lindex [dict get [set $name] well] 3]}]
    }
    foreach name {swp s3p s2p} {
        set ${name}_y [expr {$b6 - [lindex [dict get [set $name] well] 1]}]
    }

    set gate_taps {}
    set s2_taps {}
    set s1_taps {}
    set sw_taps {}

    # switch: drains to the switch node track, gates to the gate link; sources up to the vss
    # strap, and up a riser to the Vref+ strap over the switch rows
    foreach record [list $swn $swp] y [list $swn_y $swp_y] source {vss vrefp} name {M12 M11} {
        set fingers [dict get $record fingers]
        place $record xslice${slice}_$name$suffix $sw_x $y
        if {$fingers == 1} {
            lassign [wire_unit $record $sw_x $y [expr {-$g}] $source] drain yc
            hwire metal2 [expr {min($drain, $sw_track) - 0.13}] [expr {max($drain, $sw_track) + 0.13}] $yc 0.26
            via2 $sw_track $yc
            lappend sw_taps $yc
            lappend gate_taps {*}[bars_to_link [dict get [gate_bars $record $sw_x $y {gate}] gate] $gate_x]
            continue
        }
        set nets [strip_nets $source 0 [lrepeat $fingers sw]]
        set wiring [wire_device $record $sw_x $y $source $nets [list $source sw] $g \
            [lrepeat $fingers gate]]
        bar_to [dict get $wiring sw] $sw_track
        lappend sw_taps [lindex [dict get $wiring sw] 2]
        lassign [dict get $wiring $source] bx1 bx2 by
        set stack [expr {$g > 0 ? $bx2 : $bx1}]
        if {$source eq "vss"} {
            bar_up [dict get $wiring vss] $stack metal4
        } else {
            set riser_y [expr {[lindex $::row_bottoms end] + 1.2}]
            bar_to [dict get $wiring vrefp] $stack
            vwire metal3 $stack $by $riser_y 1.0
            via3 $stack $riser_y
            via4 $stack $riser_y
        }
        lappend gate_taps {*}[bars_to_link [dict get [dict get $wiring gates] gate] $gate_x]
    }

    # stage 3: drains to the gate link, gates to the stage-2 link, sources to vss and vdda
    foreach record [list $s3n $s3p] y [list $s3n_y $s3p_y] source {vss vdda} name {M10 M9} {
        set fingers [dict get $record fingers]
        place $record xslice${slice}_$name$suffix $s3_x $y
        if {$fingers == 1} {
            lassign [wire_unit $record $s3_x $y $g $source] drain yc sx sy
            hwire metal2 [expr {min($drain, $gate_x) - 0.13}] [expr {max($drain, $gate_x) + 0.13}] $yc 0.26
            lappend gate_taps $yc
            lappend s2_taps {*}[bars_to_link [dict get [gate_bars $record $s3_x $y {stage2}] stage2] $s2_link]
            if {$source eq "vdda"} {
                set vdda_y $sy
                hwire metal3 $sx $vdda_line $vdda_y 0.5
            }
            continue
        }
        set nets [strip_nets $source 0 [lrepeat $fingers gate]]
        set bars [expr {$source eq "vss" ? [list vss gate] : [list gate vdda]}]
        set wiring [wire_device $record $s3_x $y $source $nets $bars $g [lrepeat $fingers stage2]]
        lassign [dict get $wiring gate] bx1 bx2 by
        hwire metal2 [expr {min($bx1, $gate_x) - 0.16}] [expr {max($bx2, $gate_x) + 0.16}] $by 0.3
        lappend gate_taps $by
        lappend s2_taps {*}[bars_to_link [dict get [dict get $wiring gates] stage2] $s2_link]
        if {$source eq "vss"} {
            bar_up [dict get $wiring vss] $s3_x metal4
        } else {
            # over the stage-2 link on metal3 to the column's vdda line
            lassign [dict get $wiring vdda] vx1 vx2 vdda_y
            bar_to [dict get $wiring vdda] $s3_x
            hwire metal3 $s3_x $vdda_line $vdda_y 0.5
        }
    }

    # stage 2: drains to the stage-2 link, gates to the stage-1 track
    set source_x [expr {$s1_x - $g * 0.8}]
    foreach record [list $s2n $s2p] y [list $s2n_y $s2p_y] source {vss vdda} name {M4 M3} \
            outward {-1 1} {
        set fingers [dict get $record fingers]
        place $record xslice${slice}_$name$suffix $s2_x $y
        if {$fingers == 1} {
            lassign [wire_single $record $s2_x $y $g] drain tie yc
            hwire metal2 $drain $s2_link $yc 0.26
            lappend s2_taps $yc
            via2 $tie $yc
            if {$source eq "vss"} {
                via3 $tie $yc
            } else {
                vwire metal3 $tie $yc $vdda_y 0.5
            }
            set gates [gate_bars $record $s2_x $y {stage1}]
        } elseif {$fingers == 2} {
            lassign [wire_pair $record $s2_x $y $g] drain near far
            lassign $drain dx dy
            hwire metal2 $dx $s2_link $dy 0.26
            lappend s2_taps $dy
            foreach point [list $near $far] {
                lassign $point px py
                via2 $px $py
                if {$source eq "vss"} {
                    via3 $px $py
                } else {
                    vwire metal3 $px $py $vdda_y 0.5
                }
            }
            set gates [gate_bars $record $s2_x $y {stage1 stage1}]
        } else {
            set nets [strip_nets $source 0 [lrepeat $fingers stage2]]
            set targets [dict create $source $source_x stage2 [list $s2_link metal2]]
            set wiring [wire_escaped $record $s2_x $y $nets [list $source {} stage2] $targets $g \
                [lrepeat $fingers stage1] $outward 0]
            lappend s2_taps [dict get $wiring stage2]
            set level [dict get $wiring $source]
            if {$source eq "vss"} {
                via3 $source_x $level
            } else {
                vwire metal3 $source_x $level $vdda_y 0.5
            }
            set gates [dict get $wiring gates]
        }
        lappend s1_taps {*}[bars_to_link [dict get $gates stage1] $s1_x]
    }

    # links, and stage 1 on from the top of its track to the stage-2 gates
    foreach link [list $gate_x $s2_link] taps [list $gate_taps $s2_taps] net {gate stage2} {
        set taps [lsort -real $taps]
        vwire metal2 $link [expr {[lindex $taps 0] - 0.16}] [expr {[lindex $taps end] + 0.16}] 0.14
        label_at xslice${slice}_xdriver_$net$suffix metal2 $link [lindex $taps 0]
    }
    set s1_taps [lsort -real $s1_taps]
    vwire metal2 $s1_x $s1_top [expr {[lindex $s1_taps end] + 0.16}] 0.14
    dict set ::stage1_top $slice$side [lindex $s1_taps end]

    # switch node: up its own track to the top of the chain and over to the column centre
    set sw_taps [lsort -real $sw_taps]
    set width [dict get $::switch_track $weight]
    vwire metal3 $sw_track [expr {[lindex $sw_taps 0] - 0.4}] [expr {$::chain_top + $width}] $width
    dict set ::switch_low $weight [lindex $sw_taps 0]
    dict set ::switch_x $slice$side $sw_track
    dict set ::unit_slot $slice$side [list [expr {$sw_track + $g * 0.6}] [expr {$gate_x - $g * 0.5}] \
        [expr {$b5 - 0.5}]]
    hwire metal3 $sw_track $x [expr {$::chain_top + $width / 2.0}] $width
    label_at xslice${slice}_sw$side metal3 $x [expr {$::chain_top + 1.0}]
}

# Vref+ and vss: a tree from the pin at the centre to feeds spread evenly along a strap, one
# level for each entry of heights. Every level is a band across the whole row, cut into one
# piece a branch at the free positions nearest the natural cuts, so that every chain sees the
# same metal over its q track and stage nets whatever its slice.
proc nearest {values target} {
    set best [lindex $values 0]
    foreach value $values {
        if {abs($value - $target) < abs($best - $target)} { set best $value }
    }
    return $best
}

proc feed_tree {layer strap_y0 strap_y1 x0 x1 name heights free} {
    set space [expr {$layer eq "metal5" ? 1.6 : 0.5}]
    rect $layer $x0 $strap_y0 $x1 $strap_y1
    set count [expr {1 << [llength $heights]}]
    set segment [expr {($x1 - $x0) / double($count)}]
    set nodes {}
    for {set i 0} {$i < $count} {incr i} { lappend nodes [expr {$x0 + ($i + 0.5) * $segment}] }
    set feeds $nodes
    set top $strap_y0
    set levels {}
    set joint 8.0
    foreach height $heights {
        set y1 [expr {$top - $space}]
        set y0 [expr {$y1 - $height}]
        set pairs [expr {[llength $nodes] / 2}]
        set mids {}
        set bounds [list $x0]
        for {set i 0} {$i < $pairs} {incr i} {
            set a [lindex $nodes [expr {2 * $i}]]
            set b [lindex $nodes [expr {2 * $i + 1}]]
            lappend mids [expr {($a + $b) / 2.0}]
            if {$i > 0} {
                lappend bounds [nearest $free [expr {([lindex $nodes [expr {2 * $i - 1}]] + $a) / 2.0}]]
            }
            foreach node [list $a $b] {
                rect $layer [expr {$node - $joint / 2.0}] $y1 [expr {$node + $joint / 2.0}] $top
            }
        }
        lappend bounds $x1
        for {set i 0} {$i < $pairs} {incr i} {
            set left [expr {[lindex $bounds $i] + ($i > 0 ? $space / 2.0 : 0.0)}]
            set right [expr {[lindex $bounds [expr {$i + 1}]] - ($i < $pairs - 1 ? $space / 2.0 : 0.0)}]
            rect $layer $left $y0 $right $y1
        }
        lappend levels [list $y0 $y1 $height]
        set nodes $mids
        set top $y0
        set joint 12.0
    }
    set root [lindex $nodes 0]
    set pin_y [expr {$top + [lindex $heights end] / 2.0}]
    label_at $name $layer $root $pin_y
    lappend ::pins $name [list $layer $root $pin_y]
    return [dict create levels $levels feeds $feeds root $root space $space segment $segment \
        strap_width [expr {$strap_y1 - $strap_y0}] bottom $top pin_y $pin_y]
}

# Resistance of a feed tree from its drawn sizes: each branch from the centre of its piece to
# the joint at the level above, the root level first, and half a segment of strap, which is
# the worst difference between two drivers.
proc feed_figures {tree sheet} {
    set branches {}
    set reach [expr {[dict get $tree segment] / 2.0}]
    foreach level [dict get $tree levels] {
        lassign $level y0 y1 height
        set branches [linsert $branches 0 [expr {$sheet * $reach / $height}]]
        set reach [expr {$reach * 2.0}]
    }
    set along [expr {$sheet * [dict get $tree segment] / 2.0 / [dict get $tree strap_width]}]
    set common 0.0
    set share 2.0
    foreach branch $branches {
        set common [expr {$common + $branch / $share}]
        set share [expr {$share * 2.0}]
    }
    set common [expr {$common + $sheet * [dict get $tree segment] / 12.0 / [dict get $tree strap_width] / ($share / 2.0)}]
    return [list $branches $common $along]
}


# Drawing

load core -silent
snap internal
set pins {}

# Driver rows from the bottom edge, with room below for the supply straps and the vss tree
set vss_levels {8.0 12.0 20.0}
set vrefp_levels {8.0 12.0 20.0}
set row_heights [row_plan]
set row_gap 0.8
set slices [llength $slice_weights]
set swn_index [expr {[llength $row_heights] - 2}]
set swn_top 0.0
for {set i 0} {$i <= $swn_index} {incr i} {
    set swn_top [expr {$swn_top + [lindex $row_heights $i] + ($i > 0 ? $row_gap : 0)}]
}
set m4_stack [expr {0.2 + $vss_strap + 0.5 + 3.0 + 0.5 + 3.0}]
foreach h $vss_levels { set m4_stack [expr {$m4_stack + 0.5 + $h}] }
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

# The switch node turns to the centre of its column above the top row, clear of the gate track
set chain_top [expr {$swp_top + 1.0}]

# Arrays above the drivers, the switch node channel above the arrays
set ring_y [expr {$chain_top + $ring_gap}]
set array_u0 [expr {$unit_pitch + 2.0}]
set pin_u [expr {[column_u -1] + $unit_length / 2.0}]
set channel_y [expr {[row_y -1] + $channel_gap}]
set spine_top [expr {[row_y -1] + 1.0}]
proc track_y {k} { return [expr {$::channel_y + $k * $::track_pitch}] }

# Chains from the axis out: the unary slices and w8 packed, each the mirror image of the next
# so that neighbours share a supply line, then w4, w2 and w1 under their own units
set chain_u {}
for {set i 0} {$i < 16} {incr i} { lappend chain_u [expr {30.0 + $i * $column_pitch}] }
lappend chain_u [gap_u 9] [gap_u 12] [top_u 14]

# Unary switch nodes: a spine from the driver up through the array, where it takes the strap
# of its inner half, to its track in the channel, and a leg from the track's outer end down to
# the strap of its outer half. Tracks and their legs alternate between metal3 and metal4, so
# that no two wires of one layer run side by side within Magic's 8 um coupling halo, and the
# spines cross the tracks on metal5. The outer end of each track is placed so that every
# unary node has the same estimated capacitance.
proc wire_cap {layer width} {
    set rules {metal2 {17.5 37.76} metal3 {12.37 40.99} metal4 {8.42 36.68} metal5 {6.32 38.85}}
    lassign [dict get $rules $layer] area perimeter
    return [expr {$area * $width + 2.0 * $perimeter}]
}

# Overlap of a metal5 spine over track k where it crosses, less what the neck takes off a
# metal4 track, aF
proc crossing_cap {k} {
    set parity [expr {$k % 2}]
    set width [lindex $::track_widths $parity]
    if {[lindex $::track_layers $parity] eq "metal3"} {
        return [expr {$::channel_spine_width * $width * 19.63}]
    }
    return [expr {$::channel_spine_width * $::neck_width * 68.33 \
        - ($width - $::neck_width) * $::neck_length * 8.42}]
}

proc route_cap {k length} {
    set parity [expr {$k % 2}]
    set layer [lindex $::track_layers $parity]
    set width [lindex $::track_widths $parity]
    set leg [wire_cap [lindex $::leg_layers $parity] [lindex $::leg_widths $parity]]
    set ty [track_y $k]
    set crossings [expr {(14 - $k) * [crossing_cap $k]}]
    for {set j 0} {$j < $k} {incr j} {
        set crossings [expr {$crossings + [crossing_cap $j]}]
    }
    return [expr {[wire_cap metal4 $::spine_width] * ($::spine_top - $::chain_top) \
        + [wire_cap metal5 $::channel_spine_width] * ($ty - $::spine_top) \
        + $leg * ($ty - [strap_y [expr {14 - $k}]]) + [wire_cap $layer $width] * $length \
        + $crossings + $::tree_crossing * (14 - $k)}]
}

set leg_u [list [expr {[gap_u 7] + 5.0}]]
set unary_cap [route_cap 0 [expr {[lindex $leg_u 0] - [lindex $chain_u 0]}]]
for {set k 1} {$k < 15} {incr k} {
    set parity [expr {$k % 2}]
    set track [wire_cap [lindex $track_layers $parity] [lindex $track_widths $parity]]
    lappend leg_u [expr {[lindex $chain_u $k] + ($unary_cap - [route_cap $k 0.0]) / $track}]
}
for {set k 1} {$k < 15} {incr k} {
    set step [expr {[lindex $leg_u $k] - [lindex $leg_u [expr {$k - 1}]]}]
    if {$step < 4.0} { error "legs [expr {$k - 1}] and $k are $step um apart" }
}
if {[lindex $leg_u end] > [top_u 15]} { error "leg 14 lies beyond the outer strap" }

# Feed of every strap: row, net, u
set feeds [dict create]
for {set k 0} {$k < 15} {incr k} {
    dict set feeds $k $k [lindex $chain_u $k]
    dict set feeds [expr {14 - $k}] $k [lindex $leg_u $k]
}
foreach i {15 16 17 18} { dict set feeds 15 $i [lindex $chain_u $i] }

draw_array -1 outp
draw_array 1 outn

# Drivers
set chains {}
foreach s {-1 1} side {p n} {
    set i 0
    foreach weight $slice_weights {
        set x [expr {$s * [lindex $chain_u $i]}]
        set d [expr {$s * ($i % 2 == 0 ? 1 : -1)}]
        draw_chain $i $weight $x $d $side
        lappend chains [list $x $d $i]
        incr i
    }
}

foreach s {-1 1} {
    # unary spines, tracks and legs
    for {set k 0} {$k < 15} {incr k} {
        set parity [expr {$k % 2}]
        set layer [lindex $track_layers $parity]
        set width [lindex $track_widths $parity]
        set leg_layer [lindex $leg_layers $parity]
        set leg_width [lindex $leg_widths $parity]
        set x [expr {$s * [lindex $chain_u $k]}]
        set lx [expr {$s * [lindex $leg_u $k]}]
        set ty [track_y $k]
        set outer [strap_y [expr {14 - $k}]]

        via3 $x [expr {$chain_top + 1.0}] 1.4 1.4
        vwire metal4 $x $chain_top [expr {$chain_top + 2.0}] $spine_width
        vwire metal4 $x [expr {$chain_top + 2.0}] [expr {[strap_y 15] + 1.0}] $neck_width
        vwire metal4 $x [expr {[strap_y 15] + 1.0}] $spine_top $spine_width
        via4 $x [expr {$spine_top - 0.8}]
        vwire metal5 $x [expr {$spine_top - 1.6}] [expr {$ty + 0.8}] $channel_spine_width
        via3 $x [strap_y $k] 1.0 0.8
        via2 $x [strap_y $k] 1.0 0.8
        via4 $x $ty
        if {$layer eq "metal3"} { via3 $x $ty 0.6 0.6 }
        set start [expr {[lindex $chain_u $k] - $width / 2.0}]
        if {$layer eq "metal4"} {
            foreach j [lrange $chain_u [expr {$k + 1}] 14] {
                uhwire metal4 $s $start [expr {$j - $neck_length / 2.0}] $ty $width
                uhwire metal4 $s [expr {$j - $neck_length / 2.0}] [expr {$j + $neck_length / 2.0}] \
                    $ty $neck_width
                set start [expr {$j + $neck_length / 2.0}]
            }
        }
        uhwire $layer $s $start [expr {[lindex $leg_u $k] + $leg_width / 2.0}] $ty $width
        vwire $leg_layer $lx [expr {$outer - 0.4}] [expr {$ty + $width / 2.0}] $leg_width
        if {$leg_layer eq "metal4"} { via3 $lx $outer 0.6 0.6 }
        via2 $lx $outer 0.6 0.6
    }

    # binary drops, with their matching wire in the band below the ring: one wide metal1 strip
    # each, centred on the drop where its units allow
    foreach i {15 16 17 18} weight {w8 w4 w2 w1} {
        set u [lindex $chain_u $i]
        set x [expr {$s * $u}]
        set width [dict get $drop_width $weight]
        vwire metal3 $x $chain_top [expr {[strap_y 15] + 0.3}] $width
        via2 $x [strap_y 15] [expr {max(0.28, $width - 0.2)}] 0.6

        set length [dict get $padding $weight]
        if {$length <= 0.0} continue
        set low [lindex {4.0 207.5 298.5 344.0} [expr {$i - 15}]]
        set high [lindex {196.0 297.5 343.0 408.0} [expr {$i - 15}]]
        if {$length > $high - $low} { error "no room for the matching wire of $weight" }
        set left [expr {max($low, min($u - $length / 2.0, $high - $length))}]
        set y [expr {$chain_top + 2.5 + $padding_width / 2.0}]
        uhwire metal1 $s $left [expr {$left + $length}] $y $padding_width
        via1 $x $y [expr {max(0.26, $width - 0.2)}] 1.0
        via2 $x $y [expr {max(0.28, $width - 0.2)}] 1.0
    }
}

# Pre-driver supply lines at the column edges, from the lowest row up, tied to their straps
set vdda_y [expr {$swn_top + 0.2 - $m4_stack + 1.5}]
set vss_pre_y [expr {$vdda_y + 3.5}]
set line_top [expr {[lindex $row_bottoms [expr {$swn_index - 1}]] + [lindex $row_heights [expr {$swn_index - 1}]]}]
set lines [dict create]
set line_tops [dict create]
foreach chain $chains {
    lassign $chain x d slice
    foreach net {vss vdda} sign {-1 1} {
        set lx [format %.3f [expr {$x + $sign * $d * $column_pitch / 2.0}]]
        if {[dict exists $lines $lx] && [dict get $lines $lx] ne $net} {
            error "supply lines of vss and vdda meet at x = $lx"
        }
        dict set lines $lx $net

        # a lighter weight has its units on the vss side in the stage-3 rows, and its gate
        # loads on the vdda line in the switch rows
        set top $line_top
        if {$slice >= 15} {
            set top [expr {$net eq "vss" ? [lindex $row_bottoms 4] - 0.8 : [lindex $row_bottoms 7] + 6.0}]
        }
        if {[dict exists $line_tops $lx]} { set top [expr {max($top, [dict get $line_tops $lx])}] }
        dict set line_tops $lx $top
    }
}
dict for {x net} $lines {
    set strap_y [expr {$net eq "vss" ? $vss_pre_y : $vdda_y}]
    vwire metal3 $x [expr {min($strap_y - 1.5, $stage_y0)}] [dict get $line_tops $x] 1.0
    via3 $x $strap_y 0.8 2.4
}
set free [lsort -real [concat 0.0 [dict keys $lines]]]
set row_x0 [expr {[lindex $free 0] - 0.5}]
set row_x1 [expr {[lindex $free end] + 0.5}]
hwire metal4 $row_x0 $row_x1 $vdda_y 3.0
hwire metal4 $row_x0 $row_x1 $vss_pre_y 3.0
label_at vdda metal4 0.0 $vdda_y
lappend pins vdda [list metal4 0.0 $vdda_y]

# Vref+ strap over the switch pfets, vss strap over the switch nfets and the last stages
set swp_bottom [lindex $row_bottoms end]
set vrefp_strap [expr {max($vrefp_strap, $swp_top - $swp_bottom + 0.8)}]
set vrefp_tree [feed_tree metal5 [expr {$swp_top + 0.5 - $vrefp_strap}] [expr {$swp_top + 0.5}] \
    $row_x0 $row_x1 vrefp $vrefp_levels $free]
set vss_tree [feed_tree metal4 [expr {$swn_top + 0.2 - $vss_strap}] [expr {$swn_top + 0.2}] \
    $row_x0 $row_x1 vss $vss_levels $free]

# Stage 1 of a lighter weight goes on past its slices to the units, under a slot in the vss
# strap that keeps the branch light
foreach chain $chains {
    lassign $chain x d slice
    if {$slice < 15} continue
    set top [dict get $stage1_top $slice[expr {$x < 0 ? "p" : "n"}]]
    set bottom [expr {$swn_top + 0.2 - $vss_strap - 0.05}]
    box values [u [expr {$x + $d - 0.5}]] [u $bottom] [u [expr {$x + $d + 0.5}]] [u [expr {$top + 0.5}]]
    erase metal4
}

# The switch node of w2 and w1 climbs past the switch rows of its chain under the Vref+ strap,
# which a slot keeps off it, since those two nodes can spare the least.
foreach chain $chains {
    lassign $chain x d slice
    if {$slice < 17} continue
    set tx [dict get $switch_x $slice[expr {$x < 0 ? "p" : "n"}]]
    box values [u [expr {$tx - 0.8}]] [u [expr {$swp_top + 0.5 - $vrefp_strap + 1.6}]] \
        [u [expr {$tx + 0.8}]] [u [expr {$swp_top - 1.1}]]
    erase metal5
}

# The switch node and the gate of w2 and w1 run under the vss strap beside their units, which
# a slot keeps off them
foreach chain $chains {
    lassign $chain x d slice
    if {$slice < 17} continue
    lassign [dict get $unit_slot $slice[expr {$x < 0 ? "p" : "n"}]] ux1 ux2 uy
    box values [u [expr {min($ux1, $ux2)}]] [u $uy] [u [expr {max($ux1, $ux2)}]] [u [expr {$swn_top + 0.5}]]
    erase metal4
}

vwire metal4 [dict get $vss_tree root] $vss_pre_y [dict get $vss_tree pin_y] 6.0

# dummy rings down to the vss strap, beside the roots of the feeds
set vss_mid [expr {$swn_top + 0.2 - $vss_strap / 2.0}]
foreach s {-1 1} {
    set x [expr {$s * ([column_u -1] + 0.3)}]
    via1 $x [row_y 16]
    via2 $x [row_y 16]
    vwire metal3 $x $vss_mid [row_y 16] 1.0
    via3 $x $vss_mid 0.8 2.4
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


# Wiring table. Sheet resistance in ohm per square, typical, as in the kit's Magic rules
# (metal4 47 mohm, metal5 29 mohm).
lassign [feed_figures $vrefp_tree 0.029] vrefp_branches vrefp_common vrefp_along
lassign [feed_figures $vss_tree 0.047] vss_branches vss_common vss_along
set table [open wiring.md w]
puts $table "# Vref+ and vss feeds of the switch drivers"
puts $table ""
puts $table "Written by layout/core.tcl from the drawn widths and lengths, with the kit's typical sheet"
puts $table "resistance (metal5 29 mohm, metal4 47 mohm per square). Extraction gives capacitance only."
puts $table "Each feed is a three-level tree from the pin at its root to eight points of a strap over the"
puts $table "switches (Vref+ on metal5 over the pfets, vss on metal4 over the nfets); the pin is the"
puts $table "sense point of the Vref+ buffer."
puts $table ""
puts $table "| Part | Vref+ (ohm) | vss (ohm) |"
puts $table "|---|---|---|"
foreach part {"Pin to either half of the tree, shared by half the drivers"
              "Half to one quarter, shared by a quarter of the drivers"
              "Quarter to one strap feed, shared by an eighth of the drivers"} \
        vrefp_branch $vrefp_branches vss_branch $vss_branches {
    puts $table [format "| %s | %.3f | %.3f |" $part $vrefp_branch $vss_branch]
}
puts $table [format "| Shared by all drivers, the drop per ampere of an even load | %.3f | %.3f |" $vrefp_common $vss_common]
puts $table [format "| Worst difference between two drivers, feed to strap end (budget 0.1) | %.3f | %.3f |" $vrefp_along $vss_along]

# Series resistance of the switch node wiring between each switch and the tops of its units,
# without vias: the track in the driver from the middle of the switch rows, the spine, and
# each strap as the mean distance from its feed to its units.
set sheet {metal2 0.125 metal3 0.047 metal4 0.047 metal5 0.029}
proc wire_r {layer length width} {
    return [expr {[dict get $::sheet $layer] * abs($length) / $width}]
}
proc strap_r {feed tops} {
    set sum 0.0
    set units 0
    foreach {u n} $tops {
        set sum [expr {$sum + $n * abs($feed - $u)}]
        incr units $n
    }
    return [wire_r metal2 [expr {$sum / $units}] $::strap_width]
}
proc driver_r {weight} {
    set low [dict get $::switch_low $weight]
    return [wire_r metal3 [expr {($::chain_top - $low) / 2.0}] [dict get $::switch_track $weight]]
}
set inner_tops [list [top_u 0] 1 [gap_u 1] 2 [gap_u 3] 2 [gap_u 5] 2 [top_u 7] 1]
set outer_tops [list [top_u 8] 1 [gap_u 9] 2 [gap_u 11] 2 [gap_u 13] 2 [top_u 15] 1]

# unary cells: the shared part, then each half of eight units through its own path
set half [expr {8 * 12750.0 / 16.0}]
set unary_r {}
for {set k 0} {$k < 15} {incr k} {
    set parity [expr {$k % 2}]
    set layer [lindex $track_layers $parity]
    set width [lindex $track_widths $parity]
    set length [expr {[lindex $leg_u $k] - [lindex $chain_u $k]}]
    if {$layer eq "metal4"} {
        set necks [expr {(14 - $k) * $neck_length}]
        set track [expr {[wire_r metal4 [expr {$length - $necks}] $width] \
            + [wire_r metal4 $necks $neck_width]}]
    } else {
        set track [wire_r $layer $length $width]
    }
    set shared [expr {[driver_r w16] \
        + [wire_r metal4 [expr {[strap_y $k] - $chain_top}] $spine_width]}]
    set inner [strap_r [lindex $chain_u $k] $inner_tops]
    set outer [expr {[wire_r metal4 [expr {$spine_top - [strap_y $k]}] $spine_width] \
        + [wire_r metal5 [expr {[track_y $k] - $spine_top}] $channel_spine_width] + $track \
        + [wire_r [lindex $leg_layers $parity] [expr {[track_y $k] - [strap_y [expr {14 - $k}]]}] \
            [lindex $leg_widths $parity]] + [strap_r [lindex $leg_u $k] $outer_tops]}]
    set a [expr {$inner + $half}]
    set b [expr {$outer + $half}]
    lappend unary_r [expr {$shared + $a * $b / ($a + $b) - $half / 2.0}]
}

# binary cells
set binary_r {}
set binary_tops [list $inner_tops [list [top_u 8] 1 [gap_u 9] 2 [top_u 11] 1] \
    [list [top_u 12] 1 [top_u 13] 1] [list [top_u 14] 1]]
foreach i {15 16 17 18} weight {w8 w4 w2 w1} tops $binary_tops {
    lappend binary_r [expr {[driver_r $weight] + [wire_r metal3 [expr {[strap_y 15] - $chain_top}] \
        [dict get $drop_width $weight]] + [strap_r [lindex $chain_u $i] $tops]}]
}

set low [tcl::mathfunc::min {*}$unary_r]
set high [tcl::mathfunc::max {*}$unary_r]
puts $table ""
puts $table "# Switch node wiring"
puts $table ""
puts $table "Series resistance of the wiring from each switch to the tops of its units (the driver's own"
puts $table "track, spine, channel track, leg and straps, each strap as the mean distance from its feed to"
puts $table "its units; vias not counted), and its share of the cell's resistance at 12.75 kohm a unit. A"
puts $table "share common to every cell is a gain error of the network; a difference between cells is a"
puts $table "weight error."
puts $table ""
puts $table "| Cell | Wiring (ohm) | Share (%) |"
puts $table "|---|---|---|"
puts $table [format "| Unary, 15 cells | %.2f to %.2f | %.3f to %.3f |" $low $high \
    [expr {100.0 * $low * 16 / 12750.0}] [expr {100.0 * $high * 16 / 12750.0}]]
foreach weight {8 4 2 1} r $binary_r {
    puts $table [format "| w%d | %.2f | %.3f |" $weight $r [expr {100.0 * $r * $weight / 12750.0}]]
}
close $table
quit -noprompt
