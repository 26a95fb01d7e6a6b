# ============================================================================
# mixer_core.tcl  Drawn mixer core from the kit's generators
# ============================================================================

# ============================================================================
# Device sizes
# ============================================================================
# W is the total width and nf the fingers of the schematic device. Matched
# devices are drawn in parts: the pair and the switches as two halves, the
# tail as four rows and each input capacitor as four quarters. The gate
# resistors are 0.5 um wide, which is none of the kit's fixed widths; the
# 0p35 generator draws them at that width, since gencell_makecell does not
# run its width check.

#                 generator                 W       L      nf
set sizes {
    ref           nfet_01v8                 4       1      1
    feed          nfet_01v8                 4       1      1
    vbp_ref       pfet_01v8                 8       0.5    1
    rep_source    pfet_01v8                 3.3     0.5    1
    rep_pair      nfet_01v8                 1.87    0.18   1
    rep_tail      nfet_01v8                 2       1      1
    pair          nfet_01v8                 56      0.18   4
    tail          nfet_01v8                 120     1      60
    bleed         pfet_01v8                 69      0.5    4
    quad_rep      nfet_01v8                 12.6    0.15   2
    follower      nfet_01v8_lvt             12      0.15   2
    sink          nfet_01v8                 9.6     1      2
    switch        nfet_01v8                 32      0.15   4
    trim          nfet_01v8                 14      1      2
    trim_ref      nfet_01v8                 1.3     1      1
    bank0         nfet_01v8                 0.84    0.15   1
    bank1         nfet_01v8                 1.68    0.15   1
    bank2         nfet_01v8                 3.36    0.15   1
    bank3         nfet_01v8                 6.72    0.15   1
    r_gate        res_high_po_0p35          0.35    4.8    1
    r_switch      res_high_po_0p35          0.35    9.8    1
    r_load        res_high_po_5p73          5.73    31.1   1
    r_trim        res_high_po_0p69          0.69    12.75  1
    c_in          cap_mim_m3_1              31.5    31.5   1
    c_vb          cap_mim_m3_1              20      20     1
    c_lo          cap_mim_m3_1              4.5     4.5    1
    c_load        cap_mim_m3_1              24      24     1
    c_unit        cap_mim_m3_1              2       2      1
}

set table {}
foreach {key generator width length fingers} $sizes {
    dict set table $key [list $generator $width $length $fingers]
}

# ============================================================================
# Drawing primitives
# ============================================================================
# Coordinates are in um on the 5 nm grid. Wires run past both ends by half
# their width, so that they cover the vias that end them.

proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc box_at {x1 y1 x2 y2} {
    set left   [on_grid [expr {min($x1, $x2)}]]
    set right  [on_grid [expr {max($x1, $x2)}]]
    set bottom [on_grid [expr {min($y1, $y2)}]]
    set top    [on_grid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
}

proc rect {layer x1 y1 x2 y2} {
    box_at $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Via from metal level (0 is local interconnect) to the one above, drawn by
# the kit's own via procedures with their metal extensions.
proc via {level x y} {
    set half [expr {[lindex {0.17 0.26 0.28 0.32 1.18} $level] / 2.0}]
    box_at [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    if {$level == 0} {
        sky130::mcon_draw
    } else {
        sky130::via${level}_draw
    }
}

# Metals between the ends of a stack get a pad of the least area.
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
        if {$level > $from} {
            rect m$level [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
}

proc net_label {net layer x y} {
    box_at $x $y $x $y
    label $net c $layer
}

# ============================================================================
# Placed devices
# ============================================================================
# Each device keeps its centre and orientation, so that points given in the
# generator's own frame can be taken to the core's frame.

set turns {0 {1 0 0 1} 90 {0 1 -1 0} 180 {-1 0 0 -1} 270 {0 -1 1 0} h {-1 0 0 1} v {1 0 0 -1}}

proc place {name cell x y turn} {
    box values 0 0 0 0
    getcell $cell $turn child 0 0 parent [on_grid $x]um [on_grid $y]um
    dict set ::geo $name [dict create x $x y $y turn [dict get $::turns $turn]]
}

proc at {name xl yl} {
    lassign [dict get $::geo $name turn] a b c d
    set x [dict get $::geo $name x]
    set y [dict get $::geo $name y]
    return [list [on_grid [expr {$x + $a * $xl + $b * $yl}]] [on_grid [expr {$y + $c * $xl + $d * $yl}]]]
}

proc field {name key} {
    return [dict get $::geo $name $key]
}

proc local_rect {name layer x1 y1 x2 y2} {
    lassign [at $name $x1 $y1] xa ya
    lassign [at $name $x2 $y2] xb yb
    rect $layer $xa $ya $xb $yb
}

# ============================================================================
# Transistors
# ============================================================================
# The generator's guard ring is local interconnect only, so metal 1 crosses
# it freely. The gate pads are strapped on metal 1 and joined by a bar over
# the ring's left side, which leaves the ring at the top as the gate's exit.
# The ring is tied on metal 1 along one side (tie b, l or r). Sources and
# drains are metal 1 strips for vias to metal 2 tracks.
#
# Some odd strips, which the generator calls sources, carry metal 1 only
# near their taps (-cover, in percent): the drains of the pair, the bleed
# sources and the tail rows, and the sources of the switches. Full strips
# couple several fF from d_p, d_n and tail to their neighbours, and local
# interconnect carries the rest of each strip at a drop of a few mV.

proc mos_shape {key {parts 1}} {
    lassign [dict get $::table $key] generator width length fingers
    set fingers [expr {$fingers / $parts}]
    set finger [expr {double($width) / ($fingers * $parts)}]
    if {$fingers == 1 || $length >= 0.185} {
        set half_gate [expr {$length / 2.0}]
    } else {
        set half_gate 0.095
    }
    set pitch [expr {2 * $half_gate + 0.29}]
    set to_pad [expr {[string match pfet* $generator] ? 0.32 : 0.275}]
    return [dict create generator $generator length $length fingers $fingers finger $finger \
        pitch $pitch ring_x [expr {($fingers * $pitch + 1.14) / 2.0}] \
        ring_y [expr {$finger / 2.0 + $to_pad + 0.51}] pad_y [expr {$finger / 2.0 + $to_pad}]]
}

proc mos {name key x y {turn 0} args} {
    set options [dict merge {-parts 1 -tie b -exit 0.6 -dummy 0 -cover 100} $args]
    set shape [mos_shape $key [dict get $options -parts]]
    dict with shape {}
    set tie [dict get $options -tie]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$generator \
        w $finger l $length nf $fingers guard 1 viag$tie 50 viasrc [dict get $options -cover]]
    place $name $cell $x $y $turn
    dict set ::geo $name [dict merge [dict get $::geo $name] $shape \
        [dict create exit [expr {$ring_y + [dict get $options -exit]}]]]
    set pad_half [expr {max(0.145, ($length - 0.04) / 2.0)}]
    set alternate [expr {$length < 0.26 && $fingers > 1}]

    # gate bars and the bar over the ring's left side
    set top_end {}
    set bottom_end {}
    for {set gate 0} {$gate < $fingers} {incr gate} {
        set edge [expr {($gate - ($fingers - 1) / 2.0) * $pitch + $pad_half}]
        if {!$alternate || $gate % 2 == 1} { set top_end $edge }
        if {!$alternate || $gate % 2 == 0} { set bottom_end $edge }
    }
    foreach {end side} [list $top_end 1 $bottom_end -1] {
        if {$end ne {}} {
            local_rect $name m1 -$ring_x [expr {$side * $pad_y - 0.115}] \
                $end [expr {$side * $pad_y + 0.115}]
        }
    }
    set upper [expr {[dict get $options -dummy] ? $pad_y + 0.115 : [field $name exit]}]
    set lower [expr {-$pad_y - 0.115}]

    # a dummy has its gate, source and drain on the ring's tie
    if {[dict get $options -dummy]} {
        set last [expr {$fingers * $pitch / 2.0 + 0.115}]
        if {$tie eq "b"} {
            set lower [expr {-$ring_y}]
            local_rect $name m1 -$ring_x -0.115 $last 0.115
        } else {
            local_rect $name m1 -$ring_x -0.115 $ring_x 0.115
        }
    }
    local_rect $name m1 [expr {-$ring_x - 0.15}] $lower [expr {-$ring_x + 0.15}] $upper
}

# x of strip k in the device's own frame; even strips are one terminal, odd
# strips the other
proc strip {name k} {
    return [expr {($k - [field $name fingers] / 2.0) * [field $name pitch]}]
}

# vias from the strips of one parity to a metal 2 track at core height y
proc taps {name parity y} {
    for {set k $parity} {$k <= [field $name fingers]} {incr k 2} {
        lassign [at $name [strip $name $k] 0] x
        via 1 $x $y
    }
}

# via from a strip, or a strap over the strips of one parity, to a metal 3
# drop beside the first of them
proc lead {name parity y dx} {
    taps $name $parity $y
    set fingers [field $name fingers]
    set first [lindex [at $name [strip $name $parity] 0] 0]
    set last [lindex [at $name [strip $name [expr {$fingers - ($fingers - $parity) % 2}]] 0] 0]
    set x [expr {$first + $dx}]
    hwire m2 $y $x $last 0.4
    via 2 $x $y
    return $x
}

proc gate_end {name} {
    return [at $name -[field $name ring_x] [field $name exit]]
}

# ============================================================================
# Resistors and capacitors
# ============================================================================
# Resistor strips stand vertically in one guard ring, with their metal 1
# end pads at the top and bottom. A capacitor's top plate is its metal 4
# over the MIM, and its bottom plate the metal 3 around it.

proc res {name key x y strips {turn 0} args} {
    set options [dict merge {-tie b} $args]
    lassign [dict get $::table $key] generator width length
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$generator \
        w $width l $length nx $strips guard 1 viag[dict get $options -tie] 100]
    place $name $cell $x $y $turn
    set span [expr {$strips * $width + ($strips - 1) * 0.48}]
    dict set ::geo $name [dict merge [dict get $::geo $name] [dict create \
        strips $strips pitch [expr {$width + 0.48}] end_y [expr {$length / 2.0 + 1.0}] \
        ring_x [expr {$span / 2.0 + 0.565}] ring_y [expr {$length / 2.0 + 2.645}]]]
}

# centre of the end pad of strip index at the top (1) or bottom (-1)
proc res_end {name index side} {
    set x [expr {($index - ([field $name strips] - 1) / 2.0) * [field $name pitch]}]
    return [at $name $x [expr {$side * [field $name end_y]}]]
}

proc cap {name key x y {turn 0} {scale 1}} {
    lassign [dict get $::table $key] generator width length
    set width [expr {$width * $scale}]
    set length [expr {$length * $scale}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$generator w $width l $length]
    place $name $cell $x $y $turn
    dict set ::geo $name [dict merge [dict get $::geo $name] [dict create \
        half_x [expr {$width / 2.0}] half_y [expr {$length / 2.0}]]]
}

# the MIM's centre and the metal 4 tab of its bottom plate
proc cap_top {name} {
    return [at $name -0.73 0]
}

proc cap_tab {name} {
    return [at $name [expr {[field $name half_x] + 0.67}] 0]
}

# ============================================================================
# Switching quad
# ============================================================================
# Two rows of six half switches: the top row holds a dummy, S1 to S4 and a
# dummy, the bottom row the same in reverse, so that all four switches share
# one centroid. The rows are tied along their common ring side. Drain and
# source tracks run through the rows, gate tracks above and below them. The
# gates leave by LO phase, g1 and g4 on the left and g2 and g3 on the right,
# so that neighbouring gate wires swing together.

#              drain  source gate
set quad_nets {
    s1        {out_p  d_p    g1}
    s2        {out_n  d_p    g2}
    s3        {out_p  d_n    g3}
    s4        {out_n  d_n    g4}
}

proc quad {x0 y0} {
    set shape [mos_shape switch 2]
    set rx [dict get $shape ring_x]
    set ry [dict get $shape ring_y]
    set pitch [expr {2 * $rx}]
    set gate_offset {g4 1.0 g1 1.8 g2 3.4 g3 4.2}
    set drain_offset {out_p 3 d_p 1 d_n -1 out_n -3}
    set right [expr {6 * $rx}]

    # metal 3 columns beside the array
    set column [dict create]
    foreach {net side step} {out_p -1 0.9 g1 -1 1.7 g4 -1 2.5 out_n 1 0.9 g2 1 1.7 g3 1 2.5} {
        dict set column $net [expr {$x0 + $side * ($right + $step)}]
    }
    dict set ::geo quad [dict create column $column]

    foreach {row side turn order} {t 1 0 {- s1 s2 s3 s4 -} b -1 v {- s4 s3 s2 s1 -}} {
        set yc [expr {$y0 + $side * $ry}]
        set sources [dict create]
        for {set i 0} {$i < 6} {incr i} {
            set x [expr {$x0 + ($i - 2.5) * $pitch}]
            set switch [lindex $order $i]
            set name quad_$row$i
            if {$switch eq "-"} {
                mos $name switch $x $yc $turn -parts 2 -dummy 1
                continue
            }
            lassign [dict get $::quad_nets $switch] drain source gate
            mos $name switch $x $yc $turn -parts 2 -exit [dict get $gate_offset $gate] -cover 30
            taps $name 0 [expr {$yc + $side * [dict get $drain_offset $drain]}]
            taps $name 1 [expr {$yc + $side * [dict get $drain_offset $source]}]
            dict lappend sources $source $x
            lassign [gate_end $name] gx gy
            via 1 $gx $gy
            hwire m2 $gy $gx [dict get $column $gate]
            via 2 [dict get $column $gate] $gy
        }

        # drain and source tracks; the outputs leave at the sides, the
        # sources only reach the metal 3 lines from the pair
        foreach {net offset} $drain_offset {
            set y [expr {$yc + $side * $offset}]
            dict set ::geo quad $net$row $y
            if {[dict exists $column $net]} {
                set x [dict get $column $net]
                hwire m2 $y $x [expr {$x < $x0 ? $x0 + $right : $x0 - $right}] 0.5
                via 2 $x $y
            } else {
                set ends [concat [dict get $sources $net] [dict get $::geo gm column $net]]
                hwire m2 $y [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] 0.5
            }
        }
    }

    # common ring side and the columns
    rect m1 [expr {$x0 - $right}] [expr {$y0 - 0.15}] [expr {$x0 + $right}] [expr {$y0 + 0.15}]
    foreach net {g1 g2 g3 g4} {
        set reach [expr {2 * $ry + [dict get $gate_offset $net]}]
        vwire m3 [dict get $column $net] [expr {$y0 - $reach}] [expr {$y0 + $reach}]
    }
    foreach net {out_p out_n} {
        set reach [expr {$ry + abs([dict get $drain_offset $net])}]
        vwire m3 [dict get $column $net] [expr {$y0 - $reach}] [expr {$y0 + $reach}]
    }
}

# ============================================================================
# Transconductor core
# ============================================================================
# The tail is four stacked rows of fifteen 2 um fingers, with its gate along
# the left ring side and its tie along the right. One half of the pair (M1a,
# M2a) sits above it and the other (M2b, M1b) below, turned over, so that the
# two input devices share a centroid. d_p and d_n run straight up on metal 3
# from the lower half to the quad, d_p on the right and d_n on the left, so
# that each gate track crosses the drain of the other side. A third metal 3
# line joins the tail of both halves through the tail rows.

proc transconductor {x0 y0} {
    set tail [mos_shape tail 4]
    set trx [dict get $tail ring_x]
    set try [dict get $tail ring_y]
    set pair [mos_shape pair 2]
    set prx [dict get $pair ring_x]
    set pry [dict get $pair ring_y]
    set column [dict create tail 0.9 d_p 3.5 d_n -3.5 gp -12.7 gn 12.7]
    dict for {net x} $column {
        dict set column $net [expr {$x0 + $x}]
    }
    dict set ::geo gm [dict create column $column]

    # tail rows
    for {set row 0} {$row < 4} {incr row} {
        set yc [expr {$y0 + ($row - 1.5) * 2 * $try}]
        mos tail_$row tail $x0 $yc 0 -parts 4 -tie r -cover 30
        taps tail_$row 1 $yc
        taps tail_$row 0 [expr {$yc - 0.6}]
        hwire m2 $yc [expr {$x0 + [strip tail_$row 1]}] [expr {$x0 + [strip tail_$row 15]}]
        hwire m2 [expr {$yc - 0.6}] [expr {$x0 + [strip tail_$row 0]}] [expr {$x0 + $trx}]
        via 1 [expr {$x0 + $trx}] [expr {$yc - 0.6}]
        via 2 [dict get $column tail] $yc
    }
    set tail_top [expr {$y0 + 4 * $try}]
    set tail_bottom [expr {$y0 - 4 * $try}]
    vwire m1 [expr {$x0 + $trx}] $tail_bottom $tail_top 0.3

    # tail gate out below the rows
    dict set ::geo gm tail_gate [list [expr {$x0 - $trx}] [expr {$tail_bottom - 0.6}]]
    vwire m1 [expr {$x0 - $trx}] [expr {$tail_bottom - 0.6}] [expr {$y0 - 3 * $try}] 0.3

    # pair halves
    set reach [expr {4 * $try + 1.17 + $pry}]
    foreach {half side turn left right} {a 1 0 m1 m2 b -1 v m2 m1} {
        set yc [expr {$y0 + $side * $reach}]
        dict set ::geo gm pair_$half $yc
        foreach {device x} [list $left [expr {$x0 - $prx}] $right [expr {$x0 + $prx}]] {
            set name pair_$device$half
            set gate [expr {$device eq "m1" ? "gp" : "gn"}]
            set drain [expr {$device eq "m1" ? "d_p" : "d_n"}]
            set exit [expr {$half eq "b" && $device eq "m2" ? 1.8 : 1.0}]
            mos $name pair $x $yc $turn -parts 2 -exit $exit -cover 10
            set y [expr {$yc + $side * ($drain eq "d_p" ? 0.5 : -0.5)}]
            dict set ::geo gm ${drain}_$half $y
            taps $name 1 $y
            hwire m2 $y $x [dict get $column $drain] 0.6
            via 2 [dict get $column $drain] $y
            taps $name 0 [expr {$yc - $side * 4}]
            lassign [gate_end $name] gx gy
            via 1 $gx $gy
            hwire m2 $gy $gx [dict get $column $gate]
            stack [dict get $column $gate] $gy 2 4
        }
        rect m1 [expr {$x0 - 2 * $prx}] [expr {$yc - $side * $pry - 0.15}] \
            [expr {$x0 + 2 * $prx}] [expr {$yc - $side * $pry + 0.15}]
        set y [expr {$yc - $side * 4}]
        hwire m2 $y [expr {$x0 - $prx - 0.48}] [expr {$x0 + $prx + 0.48}] 0.6
        via 2 [dict get $column tail] $y
    }

    # tail and gate columns
    set upper [expr {$y0 + $reach}]
    set lower [expr {$y0 - $reach}]
    vwire m3 [dict get $column tail] [expr {$lower + 4}] [expr {$upper - 4}]
    vwire m4 [dict get $column gp] [expr {$lower - $pry - 1.0}] [expr {$upper + $pry + 1.0}]
    vwire m4 [dict get $column gn] [expr {$lower - $pry - 1.8}] [expr {$upper + $pry + 1.0}]
    dict set ::geo gm tie [expr {4 * $try + 1.17}]
}

# ============================================================================
# Bleed sources
# ============================================================================
# The bleed sources stand beside the upper pair half, each on the side of
# its own drain line, and share that half's drain tracks.

proc bleed {x0 y0} {
    foreach {name side turn drain} {bleed_n -1 0 d_n bleed_p 1 h d_p} {
        set x [expr {$x0 + $side * 16.0}]
        mos $name bleed $x $y0 $turn -exit 1.0 -cover 15
        set ry [field $name ring_y]
        set outer [lindex [at $name [strip $name 0] 0] 0]
        set inner [lindex [at $name [strip $name [field $name fingers]] 0] 0]
        set column [dict get $::geo gm column $drain]
        set supply [expr {$x0 + $side * 20.0}]
        set y_drain [dict get $::geo gm ${drain}_a]
        taps $name 1 $y_drain
        hwire m2 $y_drain $outer $column 0.6
        via 2 $column $y_drain
        foreach y [list [expr {$y0 + 6.5}] [expr {$y0 - 5.0}]] {
            taps $name 0 $y
            hwire m2 $y $inner $supply 0.6
            via 2 $supply $y
        }
        hwire m1 [expr {$y0 - $ry}] $x $supply 0.3
        stack $supply [expr {$y0 - $ry}] 1 3
        vwire m3 $supply [expr {$y0 - $ry}] [expr {$y0 + 6.5}] 0.6
    }
}

# ============================================================================
# Bias row
# ============================================================================
# The bias devices stand upside down with their ring tops in line, tied
# there, and send every terminal down to a channel of metal 2 tracks.

#                key          strips 0,2  strips 1  gate
set bias_devices {
    vbp_ref      {vbp        vdd       vbp}
    rep_source   {vb         vdd       vbp}
    feed         {vbp        vss       ibias}
    ref          {ibias      vss       ibias}
    rep_tail     {vrt        vss       ibias}
    rep_pair     {vb         vrt       vb}
    sink         {vss        vdt       ibias}
    follower     {vdt        vdd       vb}
    quad_rep     {vdt        vgq       vgq}
}
set bias_tracks {vss vdd ibias vbp vb vrt vdt vgq}

proc bias {x0 top} {
    set width 0
    set lowest 0
    set previous {}
    foreach {key nets} $::bias_devices {
        set shape [mos_shape $key]
        set type [string range [dict get $shape generator] 0 3]
        if {$previous ne {}} {
            set width [expr {$width + ($type eq $previous ? ($type eq "pfet" ? 0.3 : 1.0) : 2.4)}]
        }
        dict set start $key [expr {$width + [dict get $shape ring_x] + 0.085}]
        set width [expr {$width + 2 * [dict get $shape ring_x] + 0.17}]
        set lowest [expr {max($lowest, 2 * [dict get $shape ring_y])}]
        set previous $type
    }
    set channel [expr {$top - $lowest - 1.2}]
    set track [dict create]
    foreach net $::bias_tracks {
        dict set track $net $channel
        set channel [expr {$channel - 0.8}]
    }
    set left [expr {$x0 - $width / 2.0}]
    dict set ::geo bias [dict create track $track left $left right [expr {$left + $width}]]

    set ends [dict create]
    foreach {key nets} $::bias_devices {
        lassign $nets first second gate
        set shape [mos_shape $key]
        set type [string range [dict get $shape generator] 0 3]
        set x [expr {$left + [dict get $start $key]}]
        dict lappend ends $type [expr {$x - [dict get $shape ring_x]}] [expr {$x + [dict get $shape ring_x]}]
        set yc [expr {$top - [dict get $shape ring_y]}]
        set exit [expr {$yc - [dict get $shape ring_y] - [dict get $track $gate]}]
        mos $key $key $x $yc v -exit $exit
        lassign [gate_end $key] gx gy
        via 1 $gx $gy
        if {[field $key fingers] == 1} {
            set drops [list 0 [expr {$yc + 0.3}] -0.45 1 [expr {$yc - 0.3}] 0.45]
        } else {
            set drops [list 0 [expr {$yc - 0.6}] -0.45 1 [expr {$yc + 0.6}] 0]
        }
        foreach {parity y dx} $drops net [list $first $second] {
            set x_drop [lead $key $parity $y $dx]
            vwire m3 $x_drop $y [dict get $track $net]
            via 2 $x_drop [dict get $track $net]
        }
    }

    # tracks, and the tie lines: vss over the nfets, vdd over the pfets
    dict for {net y} $track {
        hwire m2 $y [expr {$left - 0.5}] [expr {$left + $width + 0.5}]
    }
    dict for {type edges} $ends {
        hwire m1 $top [tcl::mathfunc::min {*}$edges] [tcl::mathfunc::max {*}$edges] 0.3
    }
    dict set ::geo bias ends $ends
}

# ============================================================================
# Input capacitors
# ============================================================================
# Each input capacitor is four quarters in a column beside the transconductor,
# their bottom plate tabs facing it. Metal 3 joins the bottom plates across
# the gaps and metal 4 the top plates.

proc input_caps {x0 top} {
    set quarter [expr {[lindex [dict get $::table c_in] 1] / 2.0}]
    set plate_x [expr {$quarter / 2.0 + 0.93}]
    set plate_y [expr {$quarter / 2.0 + 0.2}]
    set pitch [expr {2 * $plate_y + 1.2}]
    set first [expr {$top - $plate_y}]
    set bottom [expr {$first - 3 * $pitch}]
    foreach {side turn gate rf} {-1 0 gp rf_p 1 h gn rf_n} {
        set x [expr {$x0 + $side * (21.7 + $plate_x)}]
        for {set part 0} {$part < 4} {incr part} {
            cap cin_$gate$part c_in $x [expr {$first - $part * $pitch}] $turn 0.5
        }
        lassign [cap_top cin_${gate}0] xm
        lassign [cap_tab cin_${gate}0] xt
        vwire m3 $x $top $bottom 8.0
        vwire m4 $xm $first $bottom 4.0
        vwire m4 $xt [expr {$top - 0.2}] [expr {$bottom - $quarter / 2.0}] 0.48
        dict set ::geo $rf [list $xm $first]
        dict set ::geo $gate [list $xt $bottom]
    }
}

# ============================================================================
# Pair gate bias
# ============================================================================
# The vb capacitor sits below the bias row between the two pair gate
# resistors, which take gp and gn at the top and vb at the bottom.

proc gate_bias {x0 y0} {
    lassign [dict get $::table c_vb] - width length
    cap c_vb c_vb $x0 $y0
    set offset [expr {$width / 2.0 + 3.33}]
    res r_gp r_gate [expr {$x0 - $offset}] $y0 1
    res r_gn r_gate [expr {$x0 + $offset}] $y0 1 h
    set plate [expr {$y0 - $length / 2.0 - 0.2}]
    set pad [lindex [res_end r_gp 0 -1] 1]
    set y_vb [expr {min($pad, $plate) - 2.0}]
    set y_tie [expr {min($y0 - [field r_gp ring_y], $y_vb) - 1.5}]

    # vb below the capacitor, on metal 4 up to its top plate
    foreach name {r_gp r_gn} {
        lassign [res_end $name 0 -1] x y
        via 1 $x $y
        vwire m2 $x $y $y_vb
        vwire m1 $x [expr {$y0 - [field $name ring_y]}] $y_tie 0.3
    }
    hwire m2 $y_vb [expr {$x0 - $offset}] [expr {$x0 + 16.5}]
    set x_vb [expr {$x0 - 5.0}]
    stack $x_vb $y_vb 2 4
    vwire m4 $x_vb $y_vb $y0 1.0

    # ring ties and the bottom plate to vss below
    hwire m1 $y_tie [expr {$x0 - $offset}] [expr {$x0 + $offset}] 0.3
    vwire m3 $x0 $plate $y_tie 0.6
    dict set ::geo gate_bias [dict create vb_x [expr {$x0 + 16.5}] vb_y $y_vb tie $y_tie]
}

# ============================================================================
# Quad gate coupling and bias
# ============================================================================
# Beside each side of the quad, the two gate resistors share a ring and the
# two LO capacitors stand above them. The gate bias nets cross below the quad
# on metal 4, each resistor end reaching its line on metal 3.

#             side  inner  outer  inner bias  outer bias  inner LO  outer LO
set quad_sides {
    -1        {g1     g4     vg_p        vg_n        lo_p      lo_p}
     1        {g2     g3     vg_n        vg_p        lo_n      lo_n}
}

proc quad_sides {x0 y0} {
    set column [dict get $::geo quad column]
    set bus [dict create lo_p [expr {$y0 + 6.0}] lo_n [expr {$y0 + 16.5}]]
    set ends [dict create]
    set drops [dict create]
    foreach {side nets} $::quad_sides {
        lassign $nets inner outer inner_bias outer_bias inner_lo outer_lo
        set turn [expr {$side < 0 ? 0 : "h"}]
        set name r_quad$side
        res $name r_switch [expr {$x0 + $side * 12.0}] $y0 2 $turn -tie l
        dict set ::geo quad_sides tie$side [at $name -[field $name ring_x] 0]
        set pad [field $name end_y]
        set line [dict create vg_n [expr {$y0 - [field $name ring_y] - 0.9}] \
            vg_p [expr {$y0 - [field $name ring_y] - 1.7}]]
        foreach {net index y cap_x lo bias} [list \
                $inner 1 [expr {$y0 + $pad - 0.5}] 17.5 $inner_lo $inner_bias \
                $outer 0 [expr {$y0 + $pad + 0.5}] 25.0 $outer_lo $outer_bias] {
            set xc [expr {$x0 + $side * $cap_x}]
            set yc [expr {$y0 + 12.5}]
            cap c_$net c_lo $xc $yc $turn
            lassign [res_end $name $index 1] xr
            via 1 $xr $y
            hwire m2 $y [dict get $column $net] $xc
            via 2 [dict get $column $net] $y
            via 2 $xc $y
            vwire m3 $xc $y [expr {$yc - 2.25}]

            # top plate to its LO bus
            lassign [cap_top c_$net] xm ym
            vwire m4 $xm $ym [dict get $bus $lo] 1.0
            dict lappend ends $lo $xm

            # bias end to its line
            lassign [res_end $name $index -1] xb yb
            stack $xb $yb 1 3
            vwire m3 $xb $yb [dict get $line $bias]
            via 3 $xb [dict get $line $bias]
            dict lappend drops $bias $xb
        }
    }
    dict for {lo xs} $ends {
        hwire m4 [dict get $bus $lo] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 1.0
        dict set ::geo $lo [list [lindex $xs 0] [dict get $bus $lo]]
    }
    dict for {bias xs} $drops {
        hwire m4 [dict get $line $bias] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        dict set ::geo $bias [list [lindex $xs 0] [dict get $line $bias]]
    }
}

# ============================================================================
# Load
# ============================================================================
# The two RL strips stand side by side on the axis between two dummies, the
# trim resistors likewise below them, and each half of the load (C_L, its
# bank and the bank switches) is the mirror image of the other. A bank is two
# rows of eight 2 x 2 um units, the upper row with its bottom plate tabs up
# and the lower row with them down, their top plates under one metal 4 sheet.
# The middle unit of the upper row is a dummy with its plates shorted.

#              upper row          lower row
set bank_bits {{3 2 3 1 - 3 2 3} {3 2 3 0 1 3 2 3}}

#             side  output  trim gate  bank switch gates
set load_sides {
    -1        {out_p  vr_p       cp}
     1        {out_n  vr_n       cn}
}

proc resistive_load {x0 y0} {
    res r_load r_load $x0 $y0 4
    set trim_length [lindex [dict get $::table r_trim] 2]
    set y_trim_res [expr {$y0 - [field r_load ring_y] - 1.5 - $trim_length / 2.0 - 2.645}]
    res r_trim r_trim $x0 $y_trim_res 4
    set tie_y [expr {$y_trim_res - [field r_trim ring_y]}]
    set shape [mos_shape trim]
    set y_trim [expr {$tie_y + [dict get $shape ring_y]}]
    set bus [lindex [res_end r_load 1 -1] 1]
    dict set ::geo load [dict create bus $bus tie $tie_y top [lindex [res_end r_load 1 1] 1] \
        rl_tie [expr {$y0 - [field r_load ring_y]}]]

    # dummies: the load strips' ends on vdd, the trim strips' on vss
    foreach {name index} {r_load 0 r_load 3 r_trim 0 r_trim 3} {
        lassign [res_end $name $index 1] x ya
        lassign [res_end $name $index -1] x yb
        set yb [expr {$name eq "r_trim" ? $tie_y : $yb}]
        vwire m1 $x $ya $yb
    }

    foreach {side nets} $::load_sides {
        lassign $nets output gate bits
        set turn [expr {$side < 0 ? 0 : "h"}]
        set mirror [expr {$side < 0 ? "h" : 0}]
        set index [expr {$side < 0 ? 1 : 2}]

        # RL to the trim resistor and the output bus
        lassign [res_end r_load $index -1] x_rl y_rl
        lassign [res_end r_trim $index 1] x_rt y_rt
        set x_join [expr {$x0 + $side * 0.6}]
        via 1 $x_join $y_rl
        via 1 $x_join $y_rt
        vwire m2 $x_join $y_rl $y_rt
        stack $x_rl $y_rl 1 4

        # trim device
        set name trim$side
        set x_trim [expr {$x0 + $side * ([field r_trim ring_x] + 1.37 + [dict get $shape ring_x])}]
        mos $name trim $x_trim $y_trim $turn
        set y_drain [expr {$y_trim - [field $name finger] / 2.0 + 0.5}]
        taps $name 1 $y_drain
        lassign [res_end r_trim $index -1] x_rb y_rb
        hwire m2 $y_drain $x_trim $x_rb
        vwire m2 $x_rb $y_drain $y_rb
        via 1 $x_rb $y_rb
        set y_source [expr {$y_trim + [field $name finger] / 2.0 - 1.0}]
        taps $name 0 $y_source
        lassign [at $name [strip $name 0] 0] x_outer
        lassign [at $name [strip $name 2] 0] x_inner
        hwire m2 $y_source $x_outer $x_inner
        vwire m2 $x_outer $y_source $tie_y
        via 1 $x_outer $tie_y
        dict set ::geo $gate [gate_end $name]

        # C_L
        lassign [dict get $::table c_load] - cl_width cl_length
        set x_cl [expr {$x0 + $side * ([field r_load ring_x] + 1.585 + $cl_width / 2.0 + 0.93)}]
        set y_cl [expr {$y0 - 6.0}]
        cap c_load$side c_load $x_cl $y_cl $mirror
        lassign [cap_top c_load$side] x_top
        hwire m4 $bus $x_top $x_rl 1.0
        dict set ::geo $output [list [expr {$x0 + $side * 12.0}] $bus]
        set x_edge [expr {$x_cl - $side * ($cl_width / 2.0 + 0.93)}]
        set y_vss [expr {$y_cl + 8.0}]
        dict set ::geo load vss $y_vss
        rect m3 $x_edge [expr {$y_vss - 0.4}] [expr {$x_edge - $side * 2.0}] [expr {$y_vss + 0.4}]
        stack [expr {$x_edge - $side * 1.6}] $y_vss 3 4
        hwire m4 $y_vss [expr {$x_edge - $side * 1.6}] $x0 0.8

        bank $side $x_cl [expr {$y_cl - $cl_length / 2.0 - 0.2 - 5.6}] $bits
    }

    # trim tie line and the gate reference diode
    hwire m1 $tie_y [expr {$x0 - 7.3}] [expr {$x0 + 7.3}] 0.3
    set shape [mos_shape trim_ref]
    set y_ref [expr {$tie_y - 1.5 - [dict get $shape ring_y]}]
    mos trim_ref trim_ref $x0 $y_ref
    lassign [at trim_ref [strip trim_ref 1] 0] x_source
    via 1 $x_source $y_ref
    via 1 $x_source [expr {$y_ref - [field trim_ref ring_y]}]
    via 1 $x_source $tie_y
    vwire m2 $x_source [expr {$y_ref - [field trim_ref ring_y]}] $tie_y
    lassign [at trim_ref [strip trim_ref 0] 0] x_drain
    set x_gate [expr {$x0 - [field trim_ref ring_x]}]
    via 1 $x_drain $y_ref
    via 1 $x_gate $y_ref
    hwire m2 $y_ref $x_drain [expr {$x_gate - 1.5}]
    dict set ::geo vrq [list [expr {$x_gate - 1.5}] $y_ref]
}

proc bank {side x0 top prefix} {
    set bits $::bank_bits
    set pitch 3.6
    set y_upper [expr {$top - 1.93}]
    set y_lower [expr {$y_upper - 5.06}]
    set upper_tracks {3 2.6 2 3.4 1 4.2}
    set lower_tracks {3 -2.6 2 -3.4 1 -4.2 0 -5.0}
    set inner [expr {$x0 - $side * 3.5 * $pitch}]
    set outer [expr {$x0 + $side * 3.5 * $pitch}]
    set join [dict create]
    foreach bit {3 2 1 0} step {2.8 3.6 4.4 0} {
        dict set join $bit [expr {$inner - $side * $step}]
    }

    foreach row {0 1} y [list $y_upper $y_lower] turn {270 90} tracks [list $upper_tracks $lower_tracks] {
        set direction [expr {$row == 0 ? 1 : -1}]
        for {set i 0} {$i < 8} {incr i} {
            set x [expr {$x0 + $side * ($i - 3.5) * $pitch}]
            set bit [lindex $bits $row $i]
            set name unit$side$row$i
            cap $name c_unit $x $y $turn
            lassign [cap_tab $name] xt yt
            if {$bit eq "-"} {
                rect m4 [expr {$x - 0.24}] $yt [expr {$x + 0.24}] [expr {$y - 0.5}]
                continue
            }
            set y_track [expr {$y + $direction * 1.93 + [dict get $tracks $bit]}]
            vwire m3 $x [expr {$y + $direction * 1.7}] $y_track
            via 2 $x $y_track
        }
        dict for {bit offset} $tracks {
            set y_track [expr {$y + $direction * 1.93 + $offset}]
            hwire m2 $y_track $outer [dict get $join $bit]
            if {$bit ne "0"} {
                via 2 [dict get $join $bit] $y_track
            }
        }
    }

    # top plate sheet, joined to C_L through two gaps of the upper row
    rect m4 [expr {$outer + $side * 0.805}] [expr {$y_lower - 0.075}] \
        [expr {$inner - $side * 0.805}] [expr {$y_upper + 0.075}]
    foreach gap {1 5} {
        set x [expr {$x0 + $side * ($gap - 3) * $pitch}]
        vwire m4 $x $y_upper [expr {$top + 6.8}] 0.5
    }
    foreach bit {3 2 1} {
        vwire m3 [dict get $join $bit] [expr {$y_upper + 1.93 + [dict get $upper_tracks $bit]}] \
            [expr {$y_lower - 1.93 + [dict get $lower_tracks $bit]}]
    }

    # switches, upside down below the lower tracks, each with its drain
    # lead on the gap between two units
    set y_top [expr {$y_lower - 1.93 - 5.8}]
    foreach bit {3 2 1 0} gap {0 1 2 3} {
        set key bank$bit
        set shape [mos_shape $key]
        set x_gap [expr {$x0 + $side * ($gap - 3) * $pitch}]
        set x [expr {$x_gap + [dict get $shape pitch] / 2.0 + 0.45}]
        set name switch$side$bit
        set yc [expr {$y_top - [dict get $shape ring_y]}]
        mos $name $key $x $yc v -exit 0.6
        set y_track [expr {$y_lower - 1.93 + [dict get $lower_tracks $bit]}]
        set x_drop [lead $name 0 [expr {$yc + 0.3}] -0.45]
        vwire m3 $x_drop [expr {$yc + 0.3}] $y_track
        via 2 $x_drop $y_track
        lassign [at $name [strip $name 1] 0] x_source
        set x_up [expr {$x_source + 0.45}]
        via 1 $x_source [expr {$yc - 0.3}]
        hwire m2 [expr {$yc - 0.3}] $x_source $x_up
        vwire m2 $x_up [expr {$yc - 0.3}] $y_top
        via 1 $x_up $y_top
        dict set ::geo $prefix$bit [gate_end $name]
    }
    set far [expr {$outer + $side * 2.8}]
    hwire m1 $y_top [expr {$x0 - $side * 12.5}] $far 0.3
    stack $far $y_top 1 3
    set y_plate [expr {$top + 5.6 + 0.8}]
    vwire m3 $far $y_top $y_plate
    hwire m3 $y_plate $far [expr {$outer - $side * 1.0}] 0.6
}

# ============================================================================
# Core
# ============================================================================

proc core {} {
    # block origins, from the bottom
    set y_gate    -56
    set y_bias    -27.5
    set y_gm      0
    set y_caps    20
    set y_quad    40
    set y_load    104

    gate_bias       0 $y_gate
    bias            0 $y_bias
    transconductor  0 $y_gm
    bleed           0 [dict get $::geo gm pair_a]
    input_caps      0 $y_caps
    quad            0 $y_quad
    quad_sides      0 $y_quad
    resistive_load  0 $y_load
    set geo $::geo
    set tracks [dict get $geo bias track]

    # d_p and d_n, straight from the lower pair half to the upper quad row
    foreach net {d_p d_n} {
        set x [dict get $geo gm column $net]
        set top [dict get $geo quad ${net}t]
        vwire m3 $x [dict get $geo gm ${net}_b] $top
        via 2 $x $top
        via 2 $x [dict get $geo quad ${net}b]
    }

    # quad outputs to the load's output buses
    set y_bus [dict get $geo load bus]
    foreach net {out_p out_n} {
        set x [dict get $geo quad column $net]
        vwire m3 $x $y_quad $y_bus
        via 3 $x $y_bus
    }

    # pair gates to the input capacitors and gate resistors
    set y_tab [expr {$y_gm - 21.3}]
    foreach {net resistor} {gp r_gp gn r_gn} {
        set x [dict get $geo gm column $net]
        lassign [res_end $resistor 0 1] x_end y_end
        vwire m4 $x $y_gm $y_end
        hwire m4 $y_tab $x [lindex [dict get $geo $net] 0]
        hwire m4 $y_end $x $x_end
        stack $x_end $y_end 1 4
    }

    # tail gate, bleed gates and vb to the bias row
    lassign [dict get $geo gm tail_gate] x y
    stack $x $y 1 4
    vwire m4 $x $y [dict get $tracks ibias]
    stack $x [dict get $tracks ibias] 2 4
    foreach name {bleed_n bleed_p} {
        lassign [gate_end $name] x y
        stack $x $y 1 3
        vwire m3 $x $y [dict get $tracks vbp]
        via 2 $x [dict get $tracks vbp]
        hwire m2 [dict get $tracks vbp] $x 0
    }
    set x_vb [dict get $geo gate_bias vb_x]
    hwire m2 [dict get $tracks vb] 0 $x_vb
    via 2 $x_vb [dict get $tracks vb]
    vwire m3 $x_vb [dict get $tracks vb] [dict get $geo gate_bias vb_y]
    via 2 $x_vb [dict get $geo gate_bias vb_y]

    # vdd: two metal 5 columns and a strap over the RL strips' tops
    set y_top [dict get $geo load top]
    set x_pfet [tcl::mathfunc::min {*}[dict get $geo bias ends pfet]]
    hwire m1 $y_bias -20.0 $x_pfet 0.3
    stack -20.0 $y_bias 1 5
    foreach side {-1 1} {
        set x [expr {$side * 20.0}]
        hwire m2 [dict get $tracks vdd] $x 0
        stack $x [dict get $tracks vdd] 2 5
        stack $x [dict get $geo gm pair_a] 3 5
        vwire m5 $x [dict get $tracks vdd] $y_top 2.0
    }
    hwire m5 $y_top -20.0 20.0 2.0
    foreach index {0 1 2 3} {
        stack {*}[res_end r_load $index 1] 1 5
    }

    # vss: a metal 5 column on the axis, fed from every block's ties
    foreach y [list $y_bias [dict get $geo gate_bias tie] [expr {$y_gm - [dict get $geo gm tie]}] \
                   [expr {$y_gm + [dict get $geo gm tie]}] $y_quad [dict get $geo load tie] \
                   [dict get $geo load rl_tie]] {
        stack 0 $y 1 5
    }
    stack 0 [dict get $tracks vss] 2 5
    for {set row 0} {$row < 4} {incr row} {
        stack 0 [expr {[field tail_$row y] - 0.6}] 2 5
    }
    foreach side {-1 1} {
        stack {*}[dict get $geo quad_sides tie$side] 1 4
    }
    hwire m4 $y_quad {*}[lmap side {-1 1} {lindex [dict get $geo quad_sides tie$side] 0}]
    stack 0 [dict get $geo load vss] 4 5
    vwire m5 0 [dict get $geo gate_bias tie] [dict get $geo load vss] 2.0

    # ports, and the inner nets that benches probe
    set left [expr {[dict get $geo bias left] - 0.5}]
    foreach net {ibias vbp vgq} {
        net_label $net m2 $left [dict get $tracks $net]
    }
    foreach {net layer} {rf_p m4 rf_n m4 lo_p m4 lo_n m4 vg_p m4 vg_n m4 vr_p m1 vr_n m1
                         out_p m4 out_n m4 vrq m2 cp0 m1 cp1 m1 cp2 m1 cp3 m1 cn0 m1 cn1 m1
                         cn2 m1 cn3 m1} {
        net_label $net $layer {*}[dict get $geo $net]
    }
    net_label vdd m5 0 $y_top
    net_label vss m5 0 $y_gm
    foreach net {d_p d_n tail} {
        net_label $net m3 [dict get $geo gm column $net] $y_gm
    }
}

drc off
cellname create mixer_core
load mixer_core
if {[catch core]} {
    puts stderr "mixer_core.tcl: $::errorInfo"
    exit 1
}
select top cell
file mkdir build/layout
gds write build/layout/mixer_core.gds
quit -noprompt
