# ============================================================================
# lna_core.tcl   Tatgain core layout in Magic
# ============================================================================

# ----------------------------------------------------------------------------
# Rules (um)
# ----------------------------------------------------------------------------
set rule [dict create]
dict set rule via_margin  0.06   ;# metal beyond a via area, covers every directional enclosure
dict set rule via1_min    0.26   ;# smallest via1 area Magic accepts, cut and enclosure
dict set rule via2_min    0.28   ;# smallest via2 area
dict set rule via3_min    0.32   ;# smallest via3 area
dict set rule via4_min    1.18   ;# smallest via4 area
dict set rule via4_margin 0.12   ;# m5 beyond a via4 area
dict set rule stub        0.38   ;# m2 stub from a unit's column, one via1 with enclosure
dict set rule track       0.44   ;# m3 track, one via3 with enclosure
dict set rule track_pitch 0.74   ;# track plus m3 spacing
dict set rule tap         0.17   ;# tap line, as wide as the kit's guard ring
dict set rule diff_space  0.28   ;# diffusion to diffusion between tiled units
dict set rule cap_gap     2.00   ;# between MIM units, wider than the 0.84 rule for the plate joins

proc rule {key} { dict get $::rule $key }

# ----------------------------------------------------------------------------
# Drawing procedures
# ----------------------------------------------------------------------------
set metals {li m1 m2 m3 m4 m5}
set vias   {mcon via1 via2 via3 via4}

proc rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "rect $layer: empty box $x1 $y1 $x2 $y2"
    }
    pushbox
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    popbox
}

# metals from bottom to top over the area, with every via between them
proc stack {bottom top x1 y1 x2 y2} {
    set first [lsearch $::metals $bottom]
    set last  [lsearch $::metals $top]
    if {$first < 0 || $last <= $first} {
        error "stack: bad layers $bottom $top"
    }
    for {set i $first} {$i <= $last} {incr i} {
        rect [lindex $::metals $i] $x1 $y1 $x2 $y2
    }
    for {set i $first} {$i < $last} {incr i} {
        set via [lindex $::vias $i]
        if {$via eq "mcon"} {
            rect $via [expr {$x1 + 0.03}] [expr {$y1 + 0.03}] [expr {$x2 - 0.03}] [expr {$y2 - 0.03}]
            continue
        }
        set m [rule via_margin]
        if {$via eq "via4"} {
            set m [rule via4_margin]
        }
        set need [rule ${via}_min]
        if {$x2 - $x1 - 2 * $m < $need - 1e-6 || $y2 - $y1 - 2 * $m < $need - 1e-6} {
            error "stack: $via does not fit in $x1 $y1 $x2 $y2"
        }
        rect $via [expr {$x1 + $m}] [expr {$y1 + $m}] [expr {$x2 - $m}] [expr {$y2 - $m}]
    }
}

# one cell from a kit generator, with its size, its diffusion contact
# columns and its poly contact pads measured
proc device {generator args} {
    if {[llength $args] % 2} {
        error "device $generator: parameters come in pairs"
    }
    set cell [magic::gencell_makecell sky130::$generator {*}$args]
    if {$cell eq ""} {
        error "device $generator: the generator drew nothing"
    }
    pushbox
    load $cell
    select top cell
    set bbox [box values]
    set found [dict create cell $cell bbox [scaled $bbox]]
    foreach {key layers} {contacts ndc,pdc pads pc metal m1} {
        select clear
        box values {*}$bbox
        select area $layers
        if {[llength [lindex [what -list] 0]] > 0} {
            dict set found $key [scaled [select bbox]]
        }
    }
    select clear
    load lna_core
    popbox
    return $found
}

proc scaled {values} {
    set um {}
    foreach v $values {lappend um [magic::i2u $v]}
    return $um
}

# a generated cell with its origin, the device centre, at x y
proc place {cell x y {orient 0}} {
    if {$orient ni {0 90 180 270}} {
        error "place $cell: orientation $orient"
    }
    pushbox
    box values ${x}um ${y}um ${x}um ${y}um
    set name [getcell $cell $orient child 0 0]
    popbox
    return $name
}

# tap line with contacts, as in the kit's guard ring
proc tap_line {kind x1 y1 x2 y2} {
    set diff [dict get {p psd n nsd} $kind]
    set cont [dict get {p psc n nsc} $kind]
    rect li $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect $cont [expr {$x1 + 0.3}] $y1 [expr {$x2 - 0.3}] $y2
    } else {
        rect $cont $x1 [expr {$y1 + 0.3}] $x2 [expr {$y2 - 0.3}]
    }
    rect $diff $x1 $y1 $x2 $y2
}

# m1 over a length of a tap or guard ring line of li
proc tap_tie {x1 y1 x2 y2} {
    rect mcon $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}

proc port_label {name layer x1 y1 x2 y2} {
    pushbox
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
    popbox
}

# ----------------------------------------------------------------------------
# Common-centroid assignment
# ----------------------------------------------------------------------------
# Each cell of a rows x cols array is paired with its point mirror, pairs go
# out from the centre, and each pair goes to the device furthest behind its
# share. Devices with an odd count share the innermost pair.
proc centroid {rows cols counts} {
    set cells {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set mr [expr {$rows - 1 - $r}]
            set mc [expr {$cols - 1 - $c}]
            if {$r * $cols + $c < $mr * $cols + $mc} {
                set d [expr {hypot($r - ($rows - 1) / 2.0, ($c - ($cols - 1) / 2.0) * 2.0)}]
                lappend cells [list $d $r $c $mr $mc]
            }
        }
    }
    set cells [lsort -real -index 0 $cells]
    set total 0
    foreach {name n} $counts {incr total $n}
    if {$total != $rows * $cols} {
        error "centroid: $total units for $rows x $cols cells"
    }
    set odd {}
    foreach {name n} $counts {
        if {$n % 2} {lappend odd $name}
    }
    if {[llength $odd] % 2} {
        error "centroid: an odd number of odd devices"
    }
    set grid [dict create]
    foreach {a b} $odd {
        lassign [lindex $cells 0] d r c mr mc
        set cells [lrange $cells 1 end]
        dict set grid $r,$c $a
        dict set grid $mr,$mc $b
    }
    set given [dict create]
    set pairs 0
    foreach {name n} $counts {
        dict set given $name 0
        incr pairs [expr {$n / 2}]
    }
    set i 0
    foreach one $cells {
        lassign $one d r c mr mc
        incr i
        set best ""
        set lag -1e9
        foreach {name n} $counts {
            set share [expr {($n / 2) * double($i) / $pairs - [dict get $given $name]}]
            if {[dict get $given $name] < $n / 2 && $share > $lag} {
                set best $name
                set lag $share
            }
        }
        dict incr given $best
        dict set grid $r,$c $best
        dict set grid $mr,$mc $best
    }
    return $grid
}

# ----------------------------------------------------------------------------
# Unit array
# ----------------------------------------------------------------------------
# Rows of single-finger units, drain column left and source column right,
# with a dummy at each end of every row. Drains rise on m2 to m3 tracks in
# the channel above the row, sources drop to an m2 rail over a tap line in
# the channel below. Gates share the top m1 strip, which leaves the row on m2
# over the right-hand dummy. Tracks and gate lines end on m4 spines right of
# the array, and the rails on an m2 spine at its left.
proc unit_array {unit rows cols grid nets gate kind x0 y0} {
    lassign [dict get $unit bbox] ux1 uy1 ux2 uy2
    lassign [dict get $unit contacts] cx1 cy1 cx2 cy2
    lassign [dict get $unit pads] px1 py1 px2 py2
    if {[llength $nets] < 1 || [lsearch $nets $gate] < 0} {
        error "unit_array: gate $gate is not among $nets"
    }
    set pitch [expr {$cx2 - $cx1 + 0.12 + [rule diff_space]}]
    set col   [expr {$cx2 - 0.085}]
    set pad_low  [expr {$py2 - 0.085 - 0.115}]
    set pad_high [expr {$py2 - 0.085 + 0.115}]
    set pad_half [expr {$px2 + 0.06}]
    set via_low  [expr {0.3 + 0.6 * $cy2}]
    set stub [rule stub]
    set tp [rule track_pitch]
    set th [rule track]
    set gh 0.46
    set first_track [expr {$pad_high + 0.8}]
    set ntracks [llength $nets]
    set top_track [expr {$first_track + ($ntracks - 1) * $tp + $th / 2}]
    set rail_low  [expr {$uy1 - 1.6}]
    set rail_high [expr {$uy1 - 0.8}]
    set row_pitch [expr {$top_track + 0.3 - $rail_low}]
    set spans [expr {$cols + 2}]
    set width [expr {$spans * $pitch}]
    set spine0 [expr {$x0 + $width + 1.0}]
    set spine_w 0.6
    set spine_pitch 1.2
    set ytop [expr {$y0 + $rows * $row_pitch}]

    set y_rows {}
    set y_rails {}
    for {set r 0} {$r < $rows} {incr r} {
        set yc [expr {$y0 - $rail_low + $r * $row_pitch}]
        lappend y_rows $yc
        lappend y_rails [expr {$yc + $rail_low}] [expr {$yc + $rail_high}]

        # units
        for {set s 0} {$s < $spans} {incr s} {
            set xc [expr {$x0 + ($s + 0.5) * $pitch}]
            place [dict get $unit cell] $xc $yc
            set dummy [expr {$s == 0 || $s == $spans - 1}]
            set xd [expr {$xc - $col}]
            set xs [expr {$xc + $col}]

            # source down to the rail
            stack m1 m2 [expr {$xs - $stub / 2}] [expr {$yc - $via_low}] [expr {$xs + $stub / 2}] [expr {$yc - 0.3}]
            rect m2 [expr {$xs - $stub / 2}] [expr {$yc + $rail_low}] [expr {$xs + $stub / 2}] [expr {$yc - 0.3}]

            if {$dummy} {
                # every terminal of a dummy on the rail
                stack m1 m2 [expr {$xd - $stub / 2}] [expr {$yc - $via_low}] [expr {$xd + $stub / 2}] [expr {$yc - 0.3}]
                rect m2 [expr {$xd - $stub / 2}] [expr {$yc + $rail_low}] [expr {$xd + $stub / 2}] [expr {$yc - 0.3}]
                set xb [expr {$s == 0 ? $xd : $xs}]
                rect m1 [expr {$xb - 0.36}] [expr {$yc + $pad_low - 0.3}] [expr {$xb + 0.36}] [expr {$yc + $pad_high}]
                continue
            }

            # drain up to its track
            set k [lsearch $nets [dict get $grid $r,[expr {$s - 1}]]]
            set yt [expr {$yc + $first_track + $k * $tp}]
            stack m1 m2 [expr {$xd - $stub / 2}] [expr {$yc + 0.3}] [expr {$xd + $stub / 2}] [expr {$yc + $via_low}]
            rect m2 [expr {$xd - $stub / 2}] [expr {$yc + 0.3}] [expr {$xd + $stub / 2}] [expr {$yt + $th / 2}]
            stack m2 m3 [expr {$xd - 0.2}] [expr {$yt - $th / 2}] [expr {$xd + 0.2}] [expr {$yt + $th / 2}]
        }

        # gate strip, out over the right dummy
        set xa [expr {$x0 + 1.5 * $pitch - $pad_half}]
        set xz [expr {$x0 + ($spans - 1.5) * $pitch + $pad_half}]
        rect m1 $xa [expr {$yc + $pad_low}] $xz [expr {$yc + $pad_high}]
        stack m1 m2 [expr {$xz - 0.42}] [expr {$yc + $pad_low}] $xz [expr {$yc + $pad_low + $gh}]
        set gx [expr {$spine0 + [lsearch $nets $gate] * $spine_pitch}]
        rect m2 [expr {$xz - 0.42}] [expr {$yc + $pad_low}] [expr {$gx + $spine_w / 2}] [expr {$yc + $pad_low + $gh}]
        stack m2 m4 [expr {$gx - $spine_w / 2}] [expr {$yc + $pad_low}] [expr {$gx + $spine_w / 2}] [expr {$yc + $pad_low + $gh}]

        # tracks to their spines
        for {set k 0} {$k < $ntracks} {incr k} {
            set yt [expr {$yc + $first_track + $k * $tp}]
            set sx [expr {$spine0 + $k * $spine_pitch}]
            rect m3 [expr {$x0 + $pitch}] [expr {$yt - $th / 2}] [expr {$sx + $spine_w / 2}] [expr {$yt + $th / 2}]
            stack m3 m4 [expr {$sx - $spine_w / 2}] [expr {$yt - $th / 2}] [expr {$sx + $spine_w / 2}] [expr {$yt + $th / 2}]
        }

        # rail over its tap line, tied at the left end
        set tap_y [expr {$yc + ($rail_low + $rail_high) / 2}]
        tap_line $kind [expr {$x0 - 2.0}] [expr {$tap_y - 0.085}] [expr {$x0 + $width}] [expr {$tap_y + 0.085}]
        tap_tie [expr {$x0 - 1.8}] [expr {$tap_y - 0.085}] [expr {$x0 - 0.6}] [expr {$tap_y + 0.085}]
        stack m1 m2 [expr {$x0 - 1.86}] [expr {$tap_y - 0.21}] [expr {$x0 - 0.54}] [expr {$tap_y + 0.21}]
        rect m2 [expr {$x0 - 3.0}] [expr {$yc + $rail_low}] [expr {$x0 + $width}] [expr {$yc + $rail_high}]
    }

    # spines
    rect m2 [expr {$x0 - 3.0}] $y0 [expr {$x0 - 2.2}] [expr {$ytop - 0.3}]
    set spines [dict create]
    for {set k 0} {$k < $ntracks} {incr k} {
        set sx [expr {$spine0 + $k * $spine_pitch}]
        rect m4 [expr {$sx - $spine_w / 2}] $y0 [expr {$sx + $spine_w / 2}] $ytop
        dict set spines [lindex $nets $k] $sx
    }
    return [dict create rows $y_rows rails $y_rails pitch $pitch width $width top $ytop \
        right [expr {$spine0 + ($ntracks - 1) * $spine_pitch + $spine_w / 2}] \
        spines $spines spine_w $spine_w gate_y [expr {$pad_low + $gh / 2}] rail [expr {$x0 - 2.6}]]
}

# ----------------------------------------------------------------------------
# Multi-finger devices
# ----------------------------------------------------------------------------
# Diffusion columns of a placed multi-finger device, left to right. Even
# columns are drains, as the generator starts with a drain on the left.
proc columns {dev x y} {
    lassign [dict get $dev contacts] cx1 cy1 cx2 cy2
    set nf [dict get $dev nf]
    set pitch [expr {($cx2 - $cx1 - 0.17) / $nf}]
    set xs {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend xs [expr {$x + $cx1 + 0.085 + $j * $pitch}]
    }
    return $xs
}

# via1 on a diffusion column, as wide as the via so that columns at the
# finger pitch keep their spacing; the column itself gives the enclosure
proc column_via {x y1 y2} {
    set h [expr {[rule via1_min] / 2}]
    rect m1 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
    rect m2 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
    rect via1 [expr {$x - $h}] [expr {$y1 + 0.06}] [expr {$x + $h}] [expr {$y2 - 0.06}]
}

# m2 strips over the upper (drain) and lower (source) halves of the columns,
# with a via1 on each drain or source column; returns the strips' y ranges
proc finger_strips {dev x y {flip 0} {inset 0.08}} {
    lassign [dict get $dev contacts] cx1 cy1 cx2 cy2
    set top [expr {$cy2 + 0.06}]
    set xs [columns $dev $x $y]
    set left  [expr {[lindex $xs 0] - 0.13}]
    set right [expr {[lindex $xs end] + 0.13}]
    set up [list [expr {$y + $inset}] [expr {$y + $top}]]
    set down [list [expr {$y - $top}] [expr {$y - $inset}]]
    if {$flip} {
        lassign [list $down $up] drain source
    } else {
        lassign [list $up $down] drain source
    }
    set j 0
    foreach cx $xs {
        if {$j % 2} {
            column_via $cx {*}$source
        } else {
            column_via $cx {*}$drain
        }
        incr j
    }
    rect m2 $left [lindex $drain 0] $right [lindex $drain 1]
    rect m2 $left [lindex $source 0] $right [lindex $source 1]
    return [list $left $right {*}$drain {*}$source]
}

# m1 gate strips along the top and bottom pads, from x1 to x2
proc gate_strips {dev x y x1 x2} {
    lassign [dict get $dev pads] px1 py1 px2 py2
    set low [expr {$py2 - 0.2}]
    set high [expr {$py2 + 0.03}]
    rect m1 [expr {$x + $x1}] [expr {$y + $low}] [expr {$x + $x2}] [expr {$y + $high}]
    rect m1 [expr {$x + $x1}] [expr {$y - $high}] [expr {$x + $x2}] [expr {$y - $low}]
    return [list [expr {$y - $high}] [expr {$y + $high}]]
}

# At a finger pitch of 0.48 um the generator contacts each finger at one end
# only, alternately top and bottom, so a finger's gate current crosses its
# whole width. A poly bar with a row of contacts across each end ties every
# finger at both ends to the gate strips drawn over it.
proc gate_bars {dev x y} {
    lassign [dict get $dev pads] px1 py1 px2 py2
    set xs [columns $dev $x $y]
    set first [expr {([lindex $xs 0] + [lindex $xs 1]) / 2}]
    set last  [expr {([lindex $xs end-1] + [lindex $xs end]) / 2}]
    foreach sign {1 -1} {
        set inner [expr {$y + $sign * ($py2 - 0.17)}]
        set outer [expr {$y + $sign * $py2}]
        set lo [expr {min($inner, $outer)}]
        set hi [expr {max($inner, $outer)}]
        rect poly [expr {$first - 0.165}] [expr {$lo - 0.08}] [expr {$last + 0.165}] [expr {$hi + 0.08}]
        rect li [expr {$first - 0.165}] $lo [expr {$last + 0.165}] $hi
        for {set j 1} {$j < [llength $xs]} {incr j} {
            set xc [expr {([lindex $xs $j-1] + [lindex $xs $j]) / 2}]
            rect pc [expr {$xc - 0.085}] $lo [expr {$xc + 0.085}] $hi
            rect mcon [expr {$xc - 0.085}] $lo [expr {$xc + 0.085}] $hi
        }
    }
}

# guard ring line of a generated device: side l r t b, as x1 y1 x2 y2
proc ring_side {dev x y side} {
    lassign [dict get $dev bbox] bx1 by1 bx2 by2
    set o 0.125
    set rx1 [expr {$x + $bx1 + $o}]
    set rx2 [expr {$x + $bx2 - $o}]
    set ry1 [expr {$y + $by1 + $o}]
    set ry2 [expr {$y + $by2 - $o}]
    switch $side {
        l {return [list $rx1 [expr {$ry1 + 0.5}] [expr {$rx1 + 0.17}] [expr {$ry2 - 0.5}]]}
        r {return [list [expr {$rx2 - 0.17}] [expr {$ry1 + 0.5}] $rx2 [expr {$ry2 - 0.5}]]}
        b {return [list [expr {$rx1 + 0.5}] $ry1 [expr {$rx2 - 0.5}] [expr {$ry1 + 0.17}]]}
        t {return [list [expr {$rx1 + 0.5}] [expr {$ry2 - 0.17}] [expr {$rx2 - 0.5}] $ry2]}
    }
    error "ring_side: no side $side"
}

# outer edges of a generated device's guard ring
proc ring_box {dev x y} {
    lassign [dict get $dev bbox] bx1 by1 bx2 by2
    set o 0.125
    return [list [expr {$x + $bx1 + $o}] [expr {$y + $by1 + $o}] [expr {$x + $bx2 - $o}] [expr {$y + $by2 - $o}]]
}

# m1 over every side of a tap ring. Where m1 of another net crosses the left
# or right side, given as y ranges, that side is tied in pieces clear of it.
# The right side's pieces come back as m1 y ranges.
proc ring_tie {x1 y1 x2 y2 {left {}} {right {}}} {
    set t [rule tap]
    tap_tie $x1 $y1 $x2 [expr {$y1 + $t}]
    tap_tie $x1 [expr {$y2 - $t}] $x2 $y2
    foreach {xa xb gaps} [list $x1 [expr {$x1 + $t}] $left [expr {$x2 - $t}] $x2 $right] {
        set pieces {}
        set low $y1
        foreach {g1 g2} [concat [lsort -real -stride 2 -index 0 $gaps] [list [expr {$y2 + 0.26}] $y2]] {
            set high [expr {$g1 - 0.26}]
            if {$high - $low >= 0.17} {
                tap_tie $xa $low $xb $high
                lappend pieces [expr {$low - 0.06}] [expr {$high + 0.06}]
            }
            set low [expr {$g2 + 0.26}]
        }
    }
    return $pieces
}

# a piece of a ring's right side, joined on m2 from its lower end to the
# ring's bottom corner, below the drain line that leaves over that side
proc ring_jumper {x2 y1 low high} {
    if {$high - $low < 0.38} {
        error "ring_jumper: piece $low $high too short for a via"
    }
    set xa [expr {$x2 - 0.275}]
    set xb [expr {$x2 + 0.105}]
    stack m1 m2 $xa [expr {$y1 - 0.06}] $xb [expr {$y1 + 0.32}]
    stack m1 m2 $xa $low $xb [expr {$low + 0.38}]
    rect m2 $xa [expr {$y1 - 0.06}] $xb [expr {$low + 0.38}]
}

proc mosfet {generator args} {
    set dev [device $generator {*}$args]
    dict set dev nf [dict get $args nf]
    return $dev
}

# ----------------------------------------------------------------------------
# Trim mirror
# ----------------------------------------------------------------------------
snap internal
cellname create lna_core
load lna_core

set nunit [device sky130_fd_pr__nfet_01v8 w 2 l 8 nf 1 guard 0]
set ngrid [centroid 6 19 {MR 47 MD0 36 MD5 16 MD4 8 MD3 4 MD2 2 MD1 1}]
set nnets {iref dd5 dd4 dd3 dd2 dd1 dd0}
set nmap [dict create MR iref MD0 dd0 MD1 dd1 MD2 dd2 MD3 dd3 MD4 dd4 MD5 dd5]
dict for {key name} $ngrid {dict set ngrid $key [dict get $nmap $name]}
set narray [unit_array $nunit 6 19 $ngrid $nnets iref p 4.0 0.0]

# switches beside the rows, each at its own row so that its source line
# meets its spine clear of the tracks
set spines [dict get $narray spines]
set sw_x [expr {[dict get $narray right] + 3.0}]
set dac_x [expr {$sw_x + 24.0}]
set vss_x [expr {$sw_x - 1.4}]
set switches {MS5 dd5 16 trim4 MS4 dd4 8 trim3 MS3 dd3 4 trim2 MS2 dd2 2 trim1 MS1 dd1 1 trim0 MS0 dd0 36 vdd}
set r 0
foreach {name net nf gate} $switches {
    set dev [mosfet sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf $nf guard 1]
    lassign [dict get $dev bbox] bx1 by1 bx2 by2
    set x [expr {$sw_x - $bx1}]
    set y [expr {[lindex [dict get $narray rows] $r] - 0.6}]
    place [dict get $dev cell] $x $y
    lassign [finger_strips $dev $x $y] left right dlow dhigh slow shigh

    # source to its spine, drain to the dac line
    set sx [dict get $spines $net]
    rect m2 [expr {$sx - 0.3}] $slow $left $shigh
    stack m2 m4 [expr {$sx - 0.3}] [expr {$slow - 0.1}] [expr {$sx + 0.3}] [expr {$shigh + 0.1}]
    rect m4 [expr {$sx - 0.3}] [expr {$shigh}] [expr {$sx + 0.3}] [dict get $narray top]
    rect m2 $right $dlow [expr {$dac_x + 0.4}] $dhigh

    # gate, joined at the right
    set bar [expr {$x + $bx2 + 0.4}]
    lassign [dict get $dev pads] px1 py1 px2 py2
    lassign [gate_strips $dev $x $y [expr {$px1 - 0.06}] [expr {$bx2 + 0.7}]] glow ghigh
    rect m1 $bar $glow [expr {$bar + 0.3}] $ghigh
    if {$gate eq "vdd"} {
        set ms0_bar $bar
        set ms0_y $y
    } else {
        port_label $gate m1 $bar $glow [expr {$bar + 0.3}] $ghigh
    }

    # guard ring on all sides, to the vss line at the left
    lassign [ring_box $dev $x $y] gx1 gy1 gx2 gy2
    set strips [list $glow [expr {$y - $py2 + 0.2}] [expr {$y + $py2 - 0.2}] $ghigh]
    set pieces [ring_tie $gx1 $gy1 $gx2 $gy2 {} $strips]
    ring_jumper $gx2 $gy1 {*}[lrange $pieces 2 3]
    rect m1 [expr {$vss_x - 0.2}] [expr {$y - 0.2}] [expr {$gx1 + 0.23}] [expr {$y + 0.2}]
    incr r
}
rect m4 [expr {[dict get $spines iref] - 0.3}] 0 [expr {[dict get $spines iref] + 0.3}] [dict get $narray top]
port_label iref m4 [expr {[dict get $spines iref] - 0.3}] 1 [expr {[dict get $spines iref] + 0.3}] 3

# pfet turnaround above the nfet array, in its own nwell
set punit [device sky130_fd_pr__pfet_01v8 w 10 l 2 nf 1 guard 0]
set pgrid [centroid 5 26 {MP1 100 MP0 10 MP2 10 MP4 5 MP5 3 MP3 2}]
set pnets {dac vb ibias2 ibias_det ibias_agc vcas}
set pmap [dict create MP0 dac MP1 vb MP2 ibias2 MP3 ibias_det MP4 ibias_agc MP5 vcas]
dict for {key name} $pgrid {dict set pgrid $key [dict get $pmap $name]}
set py0 [expr {[dict get $narray top] + 3.0}]
set parray [unit_array $punit 5 26 $pgrid $pnets dac n 4.0 $py0]
rect nwell 1.6 [expr {$py0 - 0.2}] [expr {4.0 + [dict get $parray width] + 0.4}] [dict get $parray top]
set pspines [dict get $parray spines]
foreach net {ibias2 ibias_det ibias_agc} {
    set sx [dict get $pspines $net]
    port_label $net m4 [expr {$sx - 0.3}] [expr {$py0 + 1}] [expr {$sx + 0.3}] [expr {$py0 + 3}]
}
port_label vdd m2 1.0 [expr {$py0 + 1}] 1.8 [expr {$py0 + 3}]

# vdd to the gate of MS0, along the first pfet rail
rect m2 4.0 $py0 [expr {$ms0_bar + 0.3}] [expr {$py0 + 0.8}]
rect m1 $ms0_bar $ms0_y [expr {$ms0_bar + 0.3}] [expr {$py0 + 0.4}]
stack m1 m2 [expr {$ms0_bar - 0.06}] $py0 [expr {$ms0_bar + 0.36}] [expr {$py0 + 0.8}]

# dac from the switches up to the gate line of the first pfet row
set dac_y [expr {[lindex [dict get $parray rows] 0] + [dict get $parray gate_y]}]
rect m2 $dac_x [expr {[lindex [dict get $narray rows] 0] - 1.2}] [expr {$dac_x + 0.4}] [expr {$dac_y + 0.23}]
rect m2 [dict get $pspines dac] [expr {$dac_y - 0.23}] [expr {$dac_x + 0.4}] [expr {$dac_y + 0.23}]

# ----------------------------------------------------------------------------
# Input stage
# ----------------------------------------------------------------------------
# M2 is placed below M1 so that Cex and Cdc can sit above M1, and both are
# drawn with drains in the lower half so that mid is one m2 plate between
# them. MB and MBc, the bias replica, lie beside M1 and M2 on the same axes
# with the same 5 um fingers. One tap ring holds all four.
set m1dev  [mosfet sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 40 guard 0]
set mbdev  [mosfet sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 4 guard 0]
set mbcdev [mosfet sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 6 guard 0]
lassign [dict get $m1dev bbox] ax1 ay1 ax2 ay2
lassign [dict get $m1dev pads] apx1 apy1 apx2 apy2
lassign [dict get $mbdev bbox] bx1 by1 bx2 by2
lassign [dict get $mbdev pads] bpx1 bpy1 bpx2 bpy2
lassign [dict get $mbcdev bbox] cx1 cy1 cx2 cy2
lassign [dict get $mbcdev pads] cpx1 cpy1 cpx2 cpy2

set X1 [expr {[dict get $parray right] + 4.6 - $ax1}]
set Y2 86.0
set Y1 [expr {$Y2 + 7.0}]
set XB [expr {$X1 + $ax2 + 1.4 - $bx1}]
set strip [expr {$apy2 + 0.03}]
place [dict get $m1dev cell] $X1 $Y1
place [dict get $m1dev cell] $X1 $Y2
place [dict get $mbdev cell] $XB $Y1
place [dict get $mbcdev cell] $XB $Y2

# mid, src, d1 and xb
lassign [finger_strips $m1dev $X1 $Y1 1 0.2] l1 r1 mid1 mid2 src1 src2
lassign [finger_strips $m1dev $X1 $Y2 1 0.2] l2 r2 d1a d1b mid3 mid4
rect m2 $l1 $mid3 $r1 $mid2
stack m2 m4 $l1 $src1 $r1 $src2
port_label src m4 $l1 $src1 $r1 $src2
stack m2 m4 $l2 $d1a $r2 $d1b
port_label d1 m4 $l2 $d1a $r2 $d1b
lassign [finger_strips $mbdev $XB $Y1 1 0.2] lb rb xb1 xb2 vss1 vss2
lassign [finger_strips $mbcdev $XB $Y2 1 0.2] lc rc vb1 vb2 xb3 xb4
rect m2 [expr {min($lb, $lc)}] $xb3 [expr {max($rb, $rc)}] $xb2

# M1 gate, fed from both sides. The bars leave the tap ring on m2, so that
# its top side can be tied along its whole length.
set bar_l [expr {$X1 + $ax1 - 1.0}]
set bar_r [expr {$X1 + $ax2 + 0.7}]
set bus_lo [expr {$Y1 + $strip + 0.6}]
set bus_hi [expr {$bus_lo + 0.8}]
gate_strips $m1dev $X1 $Y1 [expr {$ax1 - 1.0}] [expr {$ax2 + 1.0}]
gate_bars $m1dev $X1 $Y1
foreach bar [list $bar_l $bar_r] {
    rect m1 $bar [expr {$Y1 - $strip}] [expr {$bar + 0.3}] [expr {$Y1 + $strip}]
    stack m1 m2 [expr {$bar - 0.15}] [expr {$Y1 + $strip - 0.6}] [expr {$bar + 0.45}] [expr {$Y1 + $strip}]
    rect m2 [expr {$bar - 0.15}] [expr {$Y1 + $strip - 0.6}] [expr {$bar + 0.45}] $bus_hi
    stack m2 m4 [expr {$bar - 0.15}] $bus_lo [expr {$bar + 0.45}] $bus_hi
}

# M2 and MBc gates (vcas), one pair of strips through both
gate_strips $m1dev $X1 $Y2 [expr {$ax1 - 1.0}] [expr {$XB - $X1 + $cpx2 + 0.06}]
gate_bars $m1dev $X1 $Y2
gate_bars $mbcdev $XB $Y2
rect m1 $bar_l [expr {$Y2 - $strip}] [expr {$bar_l + 0.3}] [expr {$Y2 + $strip}]
stack m1 m3 [expr {$bar_l - 0.15}] [expr {$Y2 - 0.3}] [expr {$bar_l + 0.45}] [expr {$Y2 + 0.3}]

# vb column: MB gate, MBc drain and the vb line
set vbc [expr {$XB + $cx2 + 0.7}]
set yvb [expr {($Y1 + $Y2) / 2}]
gate_strips $mbdev $XB $Y1 [expr {$bpx1 - 0.06}] [expr {$vbc - $XB + 0.42}]
gate_bars $mbdev $XB $Y1
rect m1 $vbc [expr {$Y2 - 2.5}] [expr {$vbc + 0.42}] [expr {$Y1 + $strip}]
rect m2 $rc $vb1 [expr {$vbc + 0.42}] $vb2
stack m1 m2 $vbc $vb1 [expr {$vbc + 0.42}] $vb2
stack m1 m3 $vbc [expr {$yvb - 0.4}] [expr {$vbc + 0.42}] [expr {$yvb + 0.4}]

# MB source out to the vss column
set vssc [expr {$vbc + 1.3}]
rect m2 $rb $vss1 [expr {$vssc + 0.6}] $vss2
stack m2 m3 $vssc $vss1 [expr {$vssc + 0.6}] $vss2

# vb and vcas lines from the pfet spines
set pvb [dict get $pspines vb]
set pvcas [dict get $pspines vcas]
rect m3 [expr {$pvb - 0.3}] [expr {$yvb - 0.4}] [expr {$vbc + 0.42}] [expr {$yvb + 0.4}]
stack m3 m4 [expr {$pvb - 0.3}] [expr {$yvb - 0.4}] [expr {$pvb + 0.3}] [expr {$yvb + 0.4}]
rect m3 [expr {$pvcas - 0.3}] [expr {$Y2 - 0.3}] [expr {$bar_l + 0.45}] [expr {$Y2 + 0.3}]
stack m3 m4 [expr {$pvcas - 0.3}] [expr {$Y2 - 0.3}] [expr {$pvcas + 0.3}] [expr {$Y2 + 0.3}]

# tap ring over the vss bus, tied on every side around the vb line, which
# crosses its right side on m1
set t [rule tap]
set ring_l [expr {$X1 + $ax1 - 1.6}]
set ring_r [expr {$vssc + 1.2}]
set ring_b [expr {$Y2 - $strip - 1.2}]
set ring_t [expr {$Y1 + $strip + 0.55}]
tap_line p $ring_l $ring_b $ring_r [expr {$ring_b + $t}]
tap_line p $ring_l [expr {$ring_t - $t}] $ring_r $ring_t
tap_line p $ring_l $ring_b [expr {$ring_l + $t}] $ring_t
tap_line p [expr {$ring_r - $t}] $ring_b $ring_r $ring_t
set vss_lo [expr {$ring_b - 1.7}]
set vss_hi [expr {$ring_b - 0.1}]
ring_tie $ring_l $ring_b $ring_r $ring_t {} [list [expr {$yvb - 0.25}] [expr {$yvb + 0.25}]]
stack m1 m3 [expr {$l2 + 1.0}] [expr {$ring_b - 0.5}] [expr {$rc - 1.0}] [expr {$ring_b + $t + 0.06}]
rect m3 $vssc $vss_lo [expr {$vssc + 0.6}] $vss2

# Rb from the gate bus down to vb, RA from vb to i_adapt; the resistor
# generator ends each body in an m1 pad 2.1 um long
set pad_len 2.1
set rbdev [device sky130_fd_pr__res_high_po_0p69 l 19 guard 0]
set xrb [expr {$vssc + 2.6}]
set yrb [expr {$yvb + 10.5}]
place [dict get $rbdev cell] $xrb $yrb
lassign [dict get $rbdev bbox] rx1 ry1 rx2 ry2
lassign [dict get $rbdev metal] mx1 my1 pw my2
set pad_in [expr {$my2 - $pad_len}]
rect m1 $vbc [expr {$yvb - 0.25}] [expr {$xrb + $pw}] [expr {$yvb + 0.25}]
stack m1 m4 [expr {$xrb - $pw}] [expr {$yrb + $pad_in + 0.15}] [expr {$xrb + $pw}] [expr {$yrb + $my2 - 0.15}]
rect m4 [expr {$xrb - $pw}] $bus_lo [expr {$xrb + $pw}] [expr {$yrb + $pad_in + 0.5}]
rect m4 [expr {$bar_l - 0.15}] $bus_lo [expr {$xrb + $pw}] $bus_hi

set radev [device sky130_fd_pr__res_high_po_5p73 l 2.2 guard 0]
set xra [expr {$xrb + 5.0}]
set yra [expr {$yvb + 2.1}]
place [dict get $radev cell] $xra $yra
rect m1 $xrb [expr {$yvb - 0.25}] [expr {$xra - 2.0}] [expr {$yvb + 0.25}]
port_label i_adapt m1 [expr {$xra - 2.0}] [expr {$yra + 1.2}] [expr {$xra + 2.0}] [expr {$yra + 3.0}]

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# Units are stacked in columns. Bottom plates are joined on m3 in the gaps,
# and top plates on m4 through the gap rows, where the bottom-plate bars at
# the right of each unit do not reach.
proc cap_array {unit cols rows x0 y0 gap} {
    lassign [dict get $unit bbox] ux1 uy1 ux2 uy2
    set w [expr {$ux2 - $ux1}]
    set h [expr {$uy2 - $uy1}]
    set centres {}
    for {set c 0} {$c < $cols} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            set x [expr {$x0 - $ux1 + $c * ($w + $gap)}]
            set y [expr {$y0 - $uy1 + $r * ($h + $gap)}]
            place [dict get $unit cell] $x $y
            lappend centres $x $y
        }
    }
    set x2 [expr {$x0 + $cols * $w + ($cols - 1) * $gap}]
    set y2 [expr {$y0 + $rows * $h + ($rows - 1) * $gap}]

    # bottom plates
    for {set c 1} {$c < $cols} {incr c} {
        set gx [expr {$x0 + $c * $w + ($c - 1) * $gap}]
        rect m3 $gx $y0 [expr {$gx + $gap}] $y2
    }
    for {set r 1} {$r < $rows} {incr r} {
        set gy [expr {$y0 + $r * $h + ($r - 1) * $gap}]
        rect m3 $x0 $gy $x2 [expr {$gy + $gap}]
    }

    # top plates, through the first gap row
    if {$rows > 1} {
        set gy [expr {$y0 + $h}]
        set low  [expr {$gy + 0.4}]
        set high [expr {$gy + $gap - 0.4}]
        rect m4 [expr {$x0 + 2.0}] $low [expr {$x2 - 3.0}] $high
        for {set c 0} {$c < $cols} {incr c} {
            set x [expr {$x0 - $ux1 + $c * ($w + $gap)}]
            rect m4 [expr {$x - 6.0}] [expr {$y0 + $h - 1.0}] [expr {$x + 4.0}] [expr {$y0 + $h + $gap + 1.0}]
        }
    }
    return [list $x0 $y0 $x2 $y2 $centres [expr {$y0 + $h + 0.4}] [expr {$y0 + $h + $gap - 0.4}]]
}

# Cex above M1: bottom plate src from below, top plate down to the gate bus
# at its left edge, clear of the src column to keep gate to src small
set cex [device sky130_fd_pr__cap_mim_m3_1 w 12.8 l 12.8]
set cex_y [expr {$bus_hi + 2.0}]
lassign [cap_array $cex 1 1 [expr {$X1 + [lindex [dict get $cex bbox] 0]}] $cex_y 0] ex1 ey1 ex2 ey2 ecentre
rect m3 [expr {$X1 - 5.0}] $src1 [expr {$X1 + 5.0}] [expr {$ey1 + 0.2}]
rect m4 [expr {$X1 - 7.4}] $bus_lo [expr {$X1 - 6.2}] [expr {$ey1 + 1.2}]

# Cdc above Cex, fed from both gate bars on m3
set c22 [device sky130_fd_pr__cap_mim_m3_1 w 22 l 22]
lassign [cap_array $c22 2 2 [expr {$bar_l - 0.15}] [expr {$ey2 + 2.0}] [rule cap_gap]] dx1 dy1 dx2 dy2 dcentres dg1 dg2
foreach bar [list $bar_l $bar_r] {
    rect m3 [expr {$bar - 0.15}] $bus_lo [expr {$bar + 0.45}] [expr {$dy1 + 0.5}]
}
port_label g m4 [expr {$dx1 + 3}] $dg1 [expr {$dx1 + 7}] $dg2

# ----------------------------------------------------------------------------
# vcas replica, Cvcas and the vss bus
# ----------------------------------------------------------------------------
set yrow [expr {$vss_lo - 1.8}]

# a 0.69 um resistor laid along the bus from x, returning its two contact ends
proc bus_resistor {length x y} {
    set dev [device sky130_fd_pr__res_high_po_0p69 l $length guard 0]
    set half [lindex [dict get $dev bbox] 3]
    place [dict get $dev cell] [expr {$x + $half}] $y 90
    return [list [expr {$x + 0.03}] [expr {$x + 2 * $half - 0.03}]]
}

# RV lies along the bus; its left end climbs on m4 to the vcas line
lassign [bus_resistor 40 [expr {$pvcas + 1.2}] $yrow] rv_l rv_r
stack m1 m4 $rv_l [expr {$yrow - $pw}] [expr {$rv_l + $pad_len}] [expr {$yrow + $pw}]
rect m4 [expr {$rv_l + 0.2}] [expr {$yrow - $pw}] [expr {$rv_l + 0.8}] [expr {$Y2 + 0.3}]
stack m3 m4 [expr {$rv_l + 0.2}] [expr {$Y2 - 0.3}] [expr {$rv_l + 0.8}] [expr {$Y2 + 0.3}]
rect m3 [expr {$pvcas - 0.3}] [expr {$Y2 - 0.3}] [expr {$rv_l + 0.8}] [expr {$Y2 + 0.3}]

# MV, a diode from vrep to vss: gate to drain around the left, source up to the bus
set mvdev [mosfet sky130_fd_pr__nfet_01v8 w 0.6 l 0.15 nf 1 guard 1]
set xmv [expr {$rv_r + 2.6}]
place [dict get $mvdev cell] $xmv $yrow
rect m1 [expr {$rv_r - $pad_len}] [expr {$yrow - $pw}] [expr {$xmv - 0.65}] $yrow
rect m1 [expr {$xmv - 0.65}] [expr {$yrow - 0.3}] [expr {$xmv - 0.105}] $yrow
rect m1 [expr {$xmv - 0.65}] [expr {$yrow - 0.69}] [expr {$xmv - 0.35}] $yrow
rect m1 [expr {$xmv - 0.65}] [expr {$yrow - 0.69}] [expr {$xmv + 0.145}] [expr {$yrow - 0.46}]
rect m1 [expr {$xmv + 0.105}] [expr {$yrow - 0.3}] [expr {$xmv + 0.75}] [expr {$yrow + 0.3}]
rect m1 [expr {$xmv - 0.145}] [expr {$yrow + 0.46}] [expr {$xmv + 0.145}] [expr {$yrow + 0.76}]
rect m1 [expr {$xmv + 0.45}] [expr {$yrow - 0.3}] [expr {$xmv + 0.75}] [expr {$vss_lo + 0.5}]
stack m1 m3 [expr {$xmv + 0.3}] $vss_lo [expr {$xmv + 0.9}] [expr {$vss_lo + 0.6}]

# MV's ring on all sides, its left side in pieces clear of the gate and drain
lassign [ring_box $mvdev $xmv $yrow] gx1 gy1 gx2 gy2
ring_tie $gx1 $gy1 $gx2 $gy2 [list [expr {$yrow - 0.69}] $yrow] {}

# Cvcas on the bus, its top plates reached by the vcas line on m4
set cvx [expr {max($xmv + 5.0, $dx2 + 3.0)}]
lassign [cap_array $c22 1 2 $cvx $vss_hi [rule cap_gap]] vx1 vy1 vx2 vy2 vcentres
rect m4 [expr {$rv_l + 0.2}] [expr {$yrow - 0.3}] [expr {$cvx + 1.0}] [expr {$yrow + 0.3}]
rect m4 [expr {$cvx + 0.2}] [expr {$yrow - 0.3}] [expr {$cvx + 1.0}] [expr {$vss_hi + 2.0}]

# ----------------------------------------------------------------------------
# Gain shunt
# ----------------------------------------------------------------------------
set c23 [device sky130_fd_pr__cap_mim_m3_1 w 23 l 23]
set cbx [expr {$vx2 + 3.0}]
lassign [cap_array $c23 1 2 $cbx [expr {$vss_hi + 1.6}] [rule cap_gap]] bx1 by1 bx2 by2 bcentres bg1 bg2
port_label lsh m4 [expr {$bx1 + 3}] $bg1 [expr {$bx1 + 7}] $bg2

# Msh beside Cblk, source down to the bus
set shdev [mosfet sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 10 guard 1]
lassign [dict get $shdev bbox] hx1 hy1 hx2 hy2
lassign [dict get $shdev pads] hpx1 hpy1 hpx2 hpy2
set xsh [expr {$bx2 + 2.5 - $hx1}]
set ysh [expr {$vss_hi + 2.0 - $hy1}]
place [dict get $shdev cell] $xsh $ysh
lassign [finger_strips $shdev $xsh $ysh] hl hr hd1 hd2 hs1 hs2
stack m2 m3 $hl [expr {$hd1 + 0.2}] $hr $hd2
stack m2 m3 $hl $hs1 $hr [expr {$hs2 - 0.2}]
rect m3 $hl $vss_lo $hr $hs1
set hbar [expr {$xsh + $hx2 + 0.4}]
lassign [gate_strips $shdev $xsh $ysh [expr {$hpx1 - 0.06}] [expr {$hx2 + 0.7}]] hg1 hg2
rect m1 $hbar $hg1 [expr {$hbar + 0.3}] $hg2
port_label vg_shunt m1 $hbar $hg1 [expr {$hbar + 0.3}] $hg2

# Msh's ring on all sides, its right side in pieces between the gate strips
lassign [ring_box $shdev $xsh $ysh] gx1 gy1 gx2 gy2
set strips [list $hg1 [expr {$ysh - $hpy2 + 0.2}] [expr {$ysh + $hpy2 - 0.2}] $hg2]
set pieces [ring_tie $gx1 $gy1 $gx2 $gy2 {} $strips]
ring_jumper $gx2 $gy1 {*}[lrange $pieces 2 3]
lassign [ring_side $shdev $xsh $ysh b] tx1 ty1 tx2 ty2
stack m1 m3 $tx1 [expr {$ty1 - 0.7}] $tx2 [expr {$ty2 + 0.06}]

# Rlin above Msh, its upper pad to the bottom plate and its lower pad down
# to the drain, each on m3 as wide as the pad or the drain. The generator
# puts each end's contact row 1.9 um out from the body, and that poly and
# the contacts add resistance that the kit's model leaves out.
set rlin_length 6.2
set rldev [device sky130_fd_pr__res_generic_po w 20 l $rlin_length guard 0]
lassign [dict get $rldev bbox] lx1 ly1 lx2 ly2
lassign [dict get $rldev metal] lmx1 lmy1 lmx2 lmy2
set xrl [expr {$bx2 + 2.5 - $lx1}]
set yrl [expr {$ysh + $hy2 + 1.0 - $ly1}]
place [dict get $rldev cell] $xrl $yrl
set pad_lo [expr {$yrl + $rlin_length / 2 + 0.1}]
set pad_hi [expr {$yrl + $lmy2}]
stack m1 m3 [expr {$xrl + $lmx1}] $pad_lo [expr {$xrl + $lmx2}] $pad_hi
rect m3 [expr {$bx2 - 1.0}] $pad_lo [expr {$xrl + $lmx1 + 1.0}] $pad_hi
set pad_lo [expr {$yrl - $lmy2}]
set pad_hi [expr {$yrl - $rlin_length / 2 - 0.1}]
stack m1 m3 [expr {$xrl + $lmx1}] $pad_lo [expr {$xrl + $lmx2}] $pad_hi
rect m3 $hl [expr {$hd1 + 0.2}] $hr $pad_hi

# vss bus
rect m3 $ring_l $vss_lo [expr {$hr + 0.5}] $vss_hi

# Rdc along the bus, vss at the left end, Cblk's bottom plate at the right
lassign [bus_resistor 39 [expr {$cvx + 2.0}] $yrow] rd_l rd_r
stack m1 m3 $rd_l [expr {$yrow - $pw}] [expr {$rd_l + $pad_len}] [expr {$yrow + $pw}]
rect m3 $rd_l $yrow [expr {$rd_l + $pad_len}] $vss_hi
stack m1 m4 [expr {$rd_r - $pad_len}] [expr {$yrow - $pw}] $rd_r [expr {$yrow + $pw}]
rect m4 [expr {$rd_r - $pad_len}] $yrow $rd_r [expr {$by1 - 0.3}]
rect m3 [expr {$rd_r - $pad_len}] [expr {$vss_hi + 0.4}] $rd_r [expr {$by1 + 0.2}]
stack m3 m4 [expr {$rd_r - $pad_len}] [expr {$vss_hi + 0.4}] $rd_r [expr {$by1 - 0.3}]

# switch vss line, from the bottom rail to the bus
rect m2 4.0 0.0 [expr {$vss_x + 0.3}] 0.8
stack m1 m2 [expr {$vss_x - 0.3}] 0.0 [expr {$vss_x + 0.3}] 0.8
rect m1 [expr {$vss_x - 0.2}] 0.0 [expr {$vss_x + 0.2}] $vss_hi
stack m1 m3 [expr {$vss_x - 0.3}] $vss_lo [expr {$vss_x + 0.3}] $vss_hi

# ----------------------------------------------------------------------------
# Ground straps
# ----------------------------------------------------------------------------
# The returns of MB, Msh and the mirror array run on m5 to the RF ground
# beside M1, where the vss pin sits. On thin m1 and a row rail they once
# added 63 ohm under MB's source, which raised the first-stage current by a
# quarter.
set plane_l  $ring_l
set plane_r  [expr {$hr + 0.5}]
set plane_lo [expr {[dict get $narray top] + 0.4}]
rect m5 $plane_l $plane_lo $plane_r $vss_hi
port_label vss m5 [expr {$plane_l + 1.0}] [expr {$vss_hi - 1.6}] [expr {$plane_l + 9.0}] $vss_hi

# bus up to the plane, clear of Cvcas and the m4 that crosses the bus
foreach {xa xb} [list [expr {$ring_l + 0.6}] [expr {$vssc - 0.4}] \
                      [expr {$ring_r + 0.4}] [expr {$cvx - 0.1}] \
                      [expr {$vx2 + 1.0}] [expr {$rd_r - $pad_len - 0.4}] \
                      [expr {$rd_r + 0.4}] $hl] {
    stack m3 m5 $xa $vss_lo $xb $vss_hi
}

# MB's source out over the ring's right side and up to the plane
rect m2 $rb $vss1 [expr {$ring_r + 3.2}] $vss2
stack m2 m5 [expr {$ring_r + 0.4}] $vss1 [expr {$ring_r + 3.2}] $vss2
rect m5 [expr {$ring_r + 0.4}] $vss_lo [expr {$ring_r + 3.2}] $vss2

# Msh's source plate
stack m3 m5 $hl $vss_lo $hr [expr {$hs2 - 0.2}]

# mirror array rails, through four columns and a strap along the array's top
set width [dict get $narray width]
rect m5 4.0 $plane_lo [expr {$plane_l + 1.0}] [expr {$plane_lo + 2.4}]
foreach k {0 1 2 3} {
    set xc [expr {4.0 + ($k + 0.5) * $width / 4}]
    rect m5 [expr {$xc - 1.5}] 0.0 [expr {$xc + 1.5}] [expr {$plane_lo + 2.4}]
    foreach {low high} [dict get $narray rails] {
        stack m2 m4 [expr {$xc - 1.5}] $low [expr {$xc + 1.5}] $high
        stack m4 m5 [expr {$xc - 1.5}] $low [expr {$xc + 1.5}] [expr {$low + 1.6}]
    }
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
# writeall saves each cell in the current folder, so it runs from the output
# folder, and the empty startup cell goes first.
set here [pwd]
file mkdir build/layout
cd build/layout
catch {cellname delete (UNNAMED)}
writeall force
cd $here
gds write build/layout/lna_core.gds
quit -noprompt
