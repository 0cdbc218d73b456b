# ------------------------------------------------------------------------------
# atten_core.tcl   Magic layout of the attenuator bits
# ------------------------------------------------------------------------------

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build"}]

# ------------------------------------------------------------------------------
# Bit sizes, as in the schematics
# ------------------------------------------------------------------------------

# FETs: width, fingers, gate resistor length, body resistor length (um)
# R1 and R2 banks of res_high_po: unit count, unit length, unit width (um)
# Cc: MIM side (um)
# Speed-up switches, Ms first: nfet and pfet widths (um)
# Their gate and body resistors: n gate, p gate, n body, p body lengths (um)
set pi8(series)     {100.0  20  23.2   41.0}
set pi8(track)      { 31.2   6  76.3   77.0}
set pi8(shunt)      { 39.6   8  59.9   60.0}
set pi8(r1)         {3 1.197}
set pi8(r2)         {2 2.377}
set pi8(cc)         7.27
set pi8(kick)       {{0.42 0.70} {0.42 0.42} {0.42 0.42} {0.42 0.42} {0.42 0.42}}
set pi8(kick_r)     {28.7 25.6 28.7 25.6}

set pi4(series)     {131.0  26  17.5   41.0}
set pi4(track)      { 65.0  13  36.2   41.0}
set pi4(shunt)      { 20.0   4 119.5  120.0}
set pi4(r1)         {5 0.654}
set pi4(r2)         {2 5.65}
set pi4(cc)         4.43
set pi4(kick)       {{0.42 0.92} {0.42 0.42} {0.42 0.42} {0.42 0.42} {0.42 0.42}}
set pi4(kick_r)     {28.7 23.6 28.7 23.6}

set t2(series)      {175.9  35  12.8   41.0}
set t2(track)       {193.2  39  11.6   41.0}
set t2(shunt)       { 20.0   4 119.5  120.0}
set t2(r2)          {2 1.056 5.73}
set t2(cc)          2.00
set t2(kick)        {{0.49 1.24} {0.42 0.42} {0.42 0.42}}
set t2(kick_r)      {41.8 28.9 41.8 28.9}

set t1(series)      {102.2  20  22.7   41.0}
set t1(track)       {301.1  60   7.1   41.0}
set t1(shunt)       { 20.0   4 119.5  120.0}
set t1(r2)          {2 6.049 5.73}
set t1(cc)          6.13
set t1(kick)        {{0.42 0.72} {0.42 0.42} {0.42 0.42}}
set t1(kick_r)      {43.6 36.9 43.6 36.9}

set t0p5(series)    {195.2  39  11.5   41.0}
set t0p5(track)     {400.8  80   5.1   41.0}
set t0p5(shunt)     {600.0 120   3.1   41.0}
set t0p5(r2)        {1 2.701 2.85}
set t0p5(cc)        5.70
set t0p5(kick)      {{0.55 1.37} {1.69 4.23} {1.69 4.23}}
set t0p5(kick_r)    {15.6 5.0 15.6 5.0}

# ------------------------------------------------------------------------------
# Layout constants
# ------------------------------------------------------------------------------

# Longest straight piece of a gate or body resistor; longer ones are folded in series
set max_segment     9.0

# n-well ring around each isolated p-well
set tap_to_nwell    0.34
set ring_inside     1.10
set ring_outside    0.40

# pitches as the generators draw them (nfet_01v8 at L = 0.15, res_high_po 0.35 and 5.73)
set finger_pitch    0.48
set segment_pitch   0.83
set unit_pitch      6.21

set chain_gap       1.50
set space           1.00
# 6.3 um deep n-well spacing and 0.02 um that the 5 nm snap can eat
set deep_space      6.32
set line_width      4.00
set rail_width      2.00
set margin          3.00

# met4 to met5 joins are this long, which holds three via4 cuts
set via4_run        4.62

# ------------------------------------------------------------------------------
# Drawing in a frame: offset and mirror about x
# ------------------------------------------------------------------------------

set frame_x 0.0
set frame_y 0.0
set frame_m 1

proc frame {x y {mirror 1}} {
    set ::frame_x [snap5 $x]
    set ::frame_y [snap5 $y]
    set ::frame_m $mirror
}

proc fx {x} { return [expr {$::frame_x + $::frame_m * $x}] }
proc fy {y} { return [expr {$::frame_y + $y}] }
proc at {x y} { return [list [fx $x] [fy $y]] }

proc snap5 {value} { return [expr {round($value * 200.0) / 200.0}] }

proc fbox {x1 y1 x2 y2} {
    set a [fx $x1]
    set b [fx $x2]
    if {$a > $b} { lassign [list $b $a] a b }
    box values [snap5 $a]um [snap5 [fy $y1]]um [snap5 $b]um [snap5 [fy $y2]]um
}

proc rect {layer x1 y1 x2 y2} {
    fbox $x1 $y1 $x2 $y2
    paint $layer
}

# Metals from lower to upper over one box, with vias between them
proc stack {lower upper x1 y1 x2 y2} {
    set metals {m1 m2 m3 m4 m5}
    set vias   {via1 via2 via3 via4}
    set first  [lsearch $metals $lower]
    set last   [lsearch $metals $upper]
    for {set k $first} {$k <= $last} {incr k} {
        rect [lindex $metals $k] $x1 $y1 $x2 $y2
    }
    # vias sit inside the metals; via4 needs the most room, for met5's enclosure
    for {set k $first} {$k < $last} {incr k} {
        set inset [expr {$k == 3 ? 0.12 : 0.06}]
        rect [lindex $vias $k] [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc tag {name layer x1 y1 x2 y2} {
    fbox $x1 $y1 $x2 $y2
    label $name c $layer
}

# Every generated cell is symmetric about its origin, so a mirrored frame flips it in place
proc place {cell x y} {
    box values [snap5 [fx $x]]um [snap5 [fy $y]]um [snap5 [fx $x]]um [snap5 [fy $y]]um
    getcell $cell child 0 0
    if {$::frame_m < 0} { sideways }
}

# Substrate tap along a strip of contacts, with met1 over it
proc ptap {x1 y1 x2 y2} {
    fbox $x1 $y1 $x2 $y2
    sky130::subconn_draw
    fbox $x1 $y1 $x2 $y2
    sky130::mcon_draw
}

# ------------------------------------------------------------------------------
# Device cells from the kit's generators, drawn at their origin
# ------------------------------------------------------------------------------

# Each bit owns its device cells. A cell shared with a bit written before is
# not written whole into the next bit's GDS, where its resistors extract as
# res_generic_po.
proc new_cell {name} {
    if {[lsearch [cellname list allcells] $name] >= 0} { return 0 }
    load $name
    return 1
}

proc done_cell {name} {
    save $name
    load $::drawing
}

proc nfet_cell {width fingers} {
    set name [string map {. p} ${::drawing}_nfet_${width}_$fingers]
    if {[new_cell $name]} {
        # the body is reached through a met1 strip along the guard ring's lower side
        sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
            [list w [snap5 [expr {double($width) / $fingers}]] l 0.15 nf $fingers guard 1 viagb 100]]
        done_cell $name
    }
    return $name
}

# Lengths are kept on a 0.01 um grid, because the pads of a length between grid
# steps leave the strap vias off their met1 by half a step
proc res_cell {width length units} {
    set length [format %.2f $length]
    set name [string map {. p} ${::drawing}_rhp_${width}_${length}_$units]
    if {[new_cell $name]} {
        set kind [string map {. p} [format %.2f $width]]
        sky130::sky130_fd_pr__res_high_po_${kind}_draw [dict merge \
            [sky130::sky130_fd_pr__res_high_po_${kind}_defaults] [list w $width l $length nx $units guard 0]]
        done_cell $name
    }
    return $name
}

proc mim_cell {side} {
    set name [string map {. p} ${::drawing}_mim_$side]
    if {[new_cell $name]} {
        sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
            [list w $side l $side nx 1 ny 1]]
        done_cell $name
    }
    return $name
}

# ------------------------------------------------------------------------------
# RF switch: FET in its own p-well in deep n-well, with its gate and body resistors
# ------------------------------------------------------------------------------

# Sizes of one folded resistor: segment count and length
proc folded {length} {
    set count [expr {int(ceil($length / $::max_segment - 1e-9))}]
    return [list $count [snap5 [expr {double($length) / $count}]]]
}

# Every dimension of a switch, about the FET's centre, before it is drawn
proc plan {sizes} {
    lassign $sizes width fingers gate_length body_length
    set p [dict create fingers $fingers width $width]
    dict set p half_w  [expr {[snap5 [expr {double($width) / $fingers}]] / 2.0}]
    dict set p first   [expr {-($fingers / 2.0) * $::finger_pitch}]
    dict set p guard_x [expr {$fingers / 2.0 * $::finger_pitch + 0.655}]
    dict set p guard_y [expr {[dict get $p half_w] + 0.87}]
    dict set p hole_x  [expr {[dict get $p guard_x] + $::tap_to_nwell}]
    dict set p hole_y  [expr {[dict get $p guard_y] + $::tap_to_nwell}]
    dict set p dnw_x   [expr {[dict get $p hole_x] + $::ring_inside}]
    dict set p dnw_y   [expr {[dict get $p hole_y] + $::ring_inside}]
    dict set p edge_x  [expr {[dict get $p dnw_x] + $::ring_outside}]
    dict set p edge_y  [expr {[dict get $p dnw_y] + $::ring_outside}]
    # bands kept 1.2 um apart to cut the coupling from drain to source
    dict set p band_in  0.60
    dict set p band_out [expr {[dict get $p half_w] - 0.10}]
    dict set p band_mid 1.60
    dict set p gate [folded $gate_length]
    dict set p body [folded $body_length]
    set reach [dict get $p edge_y]
    foreach part {gate body} {
        lassign [dict get $p $part] count piece
        dict set p ${part}_span [expr {[dict get $p edge_x] + $::chain_gap + ($count - 1) * $::segment_pitch + 0.635}]
        set reach [expr {max($reach, $piece / 2.0 + 2.3)}]
    }
    dict set p reach_y $reach
    # resistors drawn below the FET: their centre line, and the lowest edge of their rpm
    set low 0.0
    foreach part {gate body} {
        set low [expr {max($low, [lindex [dict get $p $part] 1] / 2.0 + 2.3)}]
    }
    dict set p chain_y [snap5 [expr {-([dict get $p edge_y] + $::chain_gap + $low)}]]
    dict set p depth [expr {[dict get $p edge_y] + $::chain_gap + 2.0 * $low}]
    return $p
}

# Resistor folded in series, segment 0 at x = start and the others going in direction.
# The first terminal is segment 0's lower end. Returns the far terminal's pad centre.
proc chain {count piece start direction} {
    place [res_cell 0.35 $piece $count] [expr {$start + $direction * ($count - 1) * $::segment_pitch / 2.0}] 0
    set low  [expr {$piece / 2.0 + 1.75}]
    set high [expr {$piece / 2.0 + 2.05}]
    for {set k 0} {$k < $count - 1} {incr k} {
        set x1 [expr {$start + $direction * $k * $::segment_pitch}]
        set x2 [expr {$x1 + $direction * $::segment_pitch}]
        if {$k % 2 == 0} {
            rect m1 [expr {$x1 - 0.125}] $low [expr {$x2 + 0.125}] $high
        } else {
            rect m1 [expr {$x1 - 0.125}] -$high [expr {$x2 + 0.125}] -$low
        }
    }
    set x [expr {$start + $direction * ($count - 1) * $::segment_pitch}]
    set y [expr {($count % 2 == 1) ? ($piece / 2.0 + 1.0) : -($piece / 2.0 + 1.0)}]
    return [list $x $y]
}

# The same chain centred at y in the current frame
proc chain_at {y count piece start direction} {
    set frame_y $::frame_y
    set ::frame_y [snap5 [expr {$frame_y + $y}]]
    lassign [chain $count $piece $start $direction] x end
    set ::frame_y $frame_y
    return [list $x [expr {$end + $y}]]
}

# Drawn in the current frame with the FET at (0, 0). Band a joins the even diffusion
# stripes and leaves at -x, band b the odd ones and leaves at +x, each on met2 to met4
# and ending in a met5 pad over the n-well ring. The gate resistor lies at -x, the body
# resistor at +x, or with resistors "below" both lie under the FET, folded inward from
# its sides. Returns the pads' centres in absolute um.
proc rf_fet {sizes body_name {resistors beside}} {
    set p [plan $sizes]
    dict with p {}

    place [nfet_cell $width $fingers] 0 0

    # gate rows, joined over the left side of the guard ring
    set row [expr {$half_w + 0.275}]
    set bar [expr {-$guard_x - 0.025}]
    rect m1 $bar [expr {$row - 0.115}] [expr {-$first + 0.14}] [expr {$row + 0.115}]
    rect m1 $bar [expr {-$row - 0.115}] [expr {-$first + 0.14}] [expr {-$row + 0.115}]
    rect m1 $bar [expr {-$row - 0.115}] [expr {$bar + 0.3}] [expr {$row + 0.115}]

    # diffusion stripes to their bands. The via1 bars start 0.3 um from the middle
    # whatever the bands do, because other ends fall between the generator's
    # contacts, where its met1 is too narrow for them.
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$first + $k * $::finger_pitch}]
        if {$k % 2 == 0} {
            rect via1 [expr {$x - 0.13}] 0.3 [expr {$x + 0.13}] [expr {$band_out - 0.1}]
        } else {
            rect via1 [expr {$x - 0.13}] [expr {-$band_out + 0.1}] [expr {$x + 0.13}] -0.3
        }
    }
    foreach layer {m2 m3 m4} {
        rect $layer -$edge_x $band_in [expr {-$first + 0.2}] $band_out
        rect $layer [expr {$first - 0.2}] -$band_out $edge_x -$band_in
    }
    foreach via {via2 via3} {
        rect $via [expr {$first - 0.13}] [expr {$band_in + 0.05}] [expr {-$first + 0.13}] [expr {$band_out - 0.05}]
        rect $via [expr {$first - 0.13}] [expr {-$band_out + 0.05}] [expr {-$first + 0.13}] [expr {-$band_in - 0.05}]
    }
    # met5 over each band for its whole length, with via4 all along, so the line
    # current drops straight into the fingers and the two strips keep 1.6 um apart
    rect m5 -$edge_x [expr {$band_mid - 0.8}] [expr {-$first + 0.2}] [expr {$band_mid + 0.8}]
    rect via4 [expr {-$edge_x + 0.12}] [expr {$band_mid - 0.59}] [expr {-$first + 0.08}] [expr {$band_mid + 0.59}]
    rect m5 [expr {$first - 0.2}] [expr {-$band_mid - 0.8}] $edge_x [expr {-$band_mid + 0.8}]
    rect via4 [expr {$first - 0.08}] [expr {-$band_mid - 0.59}] [expr {$edge_x - 0.12}] [expr {-$band_mid + 0.59}]

    # n-tap ring in the middle of the n-well ring, on met1 along its top side.
    # The generator fills the whole ring with its well, so the wells are painted after it.
    set tap_x [expr {$hole_x + $::ring_inside / 2.0}]
    set tap_y [expr {$hole_y + $::ring_inside / 2.0}]
    fbox 0 0 0 0
    sky130::guard_ring [expr {2.0 * $tap_x}] [expr {2.0 * $tap_y}] [dict merge $sky130::ruleset \
        {plus_diff_type nsd plus_contact_type nsc sub_type nwell guard_sub_surround 0 viagt 100}]
    rect dnwell -$dnw_x -$dnw_y $dnw_x $dnw_y
    rect nwell -$edge_x -$edge_y $edge_x $edge_y
    fbox -$hole_x -$hole_y $hole_x $hole_y
    erase nwell
    paint pwell

    # gate resistor at -x and body resistor at +x, beside the FET or folded inward under it
    set strip [expr {-($guard_y - 0.085)}]
    if {$resistors eq "below"} {
        lassign [list $chain_y [expr {-$edge_x + 0.6}] [expr {$edge_x - 0.6}] -1] level gate_start body_start way
    } else {
        lassign [list 0.0 [expr {-$edge_x - $::chain_gap}] [expr {$edge_x + $::chain_gap}] 1] level gate_start body_start way
    }

    # gate resistor: from the gate bar out along y = 0, then down to its first end
    lassign $gate count piece
    set gate_end [chain_at $level $count $piece $gate_start [expr {-$way}]]
    set foot [expr {-$level + $piece / 2.0 + 1.75}]
    set foot_gate $foot
    rect m1 [expr {-$edge_x - 0.55}] -0.15 [expr {$bar + 0.3}] 0.15
    rect m1 [expr {-$edge_x - 0.55}] [expr {-$foot - 0.3}] [expr {-$edge_x - 0.25}] 0.15
    rect m1 [expr {$gate_start - $way * 0.125}] [expr {-$foot - 0.3}] [expr {-$edge_x - 0.25}] -$foot

    # body resistor: from the strip along the guard ring's lower side
    lassign $body count piece
    set body_end [chain_at $level $count $piece $body_start $way]
    set foot [expr {-$level + $piece / 2.0 + 1.75}]
    rect m1 [expr {$guard_x - 0.3}] [expr {$strip - 0.115}] [expr {$edge_x + 0.55}] [expr {$strip + 0.115}]
    rect m1 [expr {$edge_x + 0.25}] [expr {-$foot - 0.3}] [expr {$edge_x + 0.55}] [expr {$strip + 0.115}]
    rect m1 [expr {$edge_x + 0.25}] [expr {-$foot - 0.3}] [expr {$body_start + $way * 0.125}] -$foot

    # the body is named inside its own well, where scripts/junctions.py finds it
    tag $body_name m1 -0.5 [expr {$strip - 0.115}] 0.5 [expr {$strip + 0.115}]

    set top [expr {$resistors eq "below" ? $edge_y : $reach_y}]
    set bottom [expr {$resistors eq "below" ? $depth : $reach_y}]
    return [dict create \
        a       [at [expr {-$edge_x + 0.8}] $band_mid] \
        node    [at [expr {-$edge_x - 0.4}] [expr {-$foot_gate - 0.15}]] \
        edge    [ordered [list [fx -$edge_x] [fy -$edge_y] [fx $edge_x] [fy $edge_y]]] \
        b       [at [expr {$edge_x - 0.8}] -$band_mid] \
        control [at {*}$gate_end] \
        ground  [at {*}$body_end] \
        vdd     [at 0 $tap_y] \
        vdd_x   [expr {$tap_x - 0.11}] \
        above   [fy [expr {$top + $::space / 2.0}]] \
        below   [fy -$bottom]]
}

# ------------------------------------------------------------------------------
# Resistor bank and capacitor
# ------------------------------------------------------------------------------

# Units of res_high_po side by side at the frame's origin, their upper and lower
# pads strapped from met1 to met4. Returns the straps' boxes in absolute um.
proc bank {units length {width 5.73}} {
    set length [format %.2f $length]
    place [res_cell $width $length $units] 0 0
    set pitch [expr {$width + 0.48}]
    set half [expr {($units - 1) * $pitch / 2.0}]
    set pad [expr {$width / 2.0 - 0.165}]
    set edge [expr {$width / 2.0 - 0.02}]
    set inner [expr {$length / 2.0 + 0.05}]
    set outer [expr {$length / 2.0 + 1.95}]
    for {set k 0} {$k < $units} {incr k} {
        set x [expr {-$half + $k * $pitch}]
        foreach {y1 y2} [list $inner $outer -$outer -$inner] {
            foreach via {via1 via2 via3} {
                rect $via [expr {$x - $pad}] [expr {$y1 + 0.05}] [expr {$x + $pad}] [expr {$y2 - 0.05}]
            }
        }
    }
    foreach layer {m2 m3 m4} {
        rect $layer [expr {-$half - $edge}] $inner [expr {$half + $edge}] $outer
        rect $layer [expr {-$half - $edge}] -$outer [expr {$half + $edge}] -$inner
    }
    set a [fx [expr {-$half - $edge}]]
    set b [fx [expr {$half + $edge}]]
    set left [expr {min($a, $b)}]
    set right [expr {max($a, $b)}]
    return [dict create \
        top    [list $left [fy $inner] $right [fy $outer]] \
        bottom [list $left [fy -$outer] $right [fy -$inner]]]
}

# The generator puts the bottom plate's met4 strip at +x; a mirrored frame flips it.
# Returns the top plate's met4 and the bottom plate's met4 strip in absolute um.
proc mim {side} {
    place [mim_cell $side] 0 0
    set half [expr {($side + 1.86) / 2.0}]
    set top [list [fx [expr {-$half + 0.395}]] [fy [expr {-$side / 2.0 + 0.195}]] \
                  [fx [expr {-$half + $side + 0.005}]] [fy [expr {$side / 2.0 - 0.195}]]]
    set strip [list [fx [expr {$half - 0.5}]] [fy [expr {-$side / 2.0 - 0.14}]] \
                    [fx [expr {$half - 0.02}]] [fy [expr {$side / 2.0 + 0.14}]]]
    return [dict create top [ordered $top] strip [ordered $strip]]
}

proc ordered {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# ------------------------------------------------------------------------------
# Absolute drawing
# ------------------------------------------------------------------------------

proc arect {layer x1 y1 x2 y2} {
    frame 0 0
    rect $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

proc astack {lower upper x1 y1 x2 y2} {
    frame 0 0
    stack $lower $upper [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

proc apin {name layer x1 y1 x2 y2} {
    frame 0 0
    pin $name $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# The line's outer edge lines up with the FET's met5 strip, so that the line stays
# 1.6 um from the strip of the other side. Returns both ends' low and high y.
proc line_ends {ay by} {
    return [list [expr {$ay - 0.8}] [expr {$ay - 0.8 + $::line_width}] \
                 [expr {$by + 0.8 - $::line_width}] [expr {$by + 0.8}]]
}

# met1 pad at a folded resistor's far end, taken up to met2 or met3
proc tap_up {point upper} {
    lassign $point x y
    arect m1 [expr {$x - 0.16}] [expr {$y - 0.45}] [expr {$x + 0.16}] [expr {$y + 0.45}]
    arect via1 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
    arect m2 [expr {$x - 0.25}] [expr {$y - 0.45}] [expr {$x + 0.25}] [expr {$y + 0.45}]
    if {$upper eq "m3"} {
        arect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        arect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}

# vss rail of substrate taps and met1 to met5, att rail above it on met2.
# Above met1 the vss rail leaves the west margin free, where the driver's lines
# and vdd come up into the bit.
proc rails {west east vss_y att_y {gaps {}}} {
    set low [expr {$vss_y - $::rail_width / 2.0}]
    set high [expr {$vss_y + $::rail_width / 2.0}]
    arect m1 $west [expr {$low - 0.7}] $east $high
    set start [expr {$west + $::margin}]
    astack m1 m2 $start $low $east $high
    astack m4 m5 $start $low $east $high
    foreach x [concat [lsort -real $gaps] $east] {
        set end [expr {$x == $east ? $east : $x - 0.7}]
        astack m2 m4 $start $low $end $high
        set start [expr {$x + 0.7}]
    }
    ptap $west [expr {$low - 0.6}] $east [expr {$low - 0.43}]
    apin att m2 [expr {$west + 1.0}] [expr {$att_y - 0.25}] [expr {$east - 1.0}] [expr {$att_y + 0.25}]
    return [list $low $high]
}

# ------------------------------------------------------------------------------
# Pi bit: bypass Ms, series arm R1 and Mt above it, a shunt arm at each end
# ------------------------------------------------------------------------------

# The line runs on met5 through Ms. The series arm lies above it, with R1 at the
# in side and Mt at the out side. Each shunt arm hangs below its end of the line:
# R2 beside Cc, then the two stacked FETs, the lower one mirrored so that their
# middle node is one straight met5 strap. Controls and supplies run on met2 and met3.
# line from the bit's west edge to Ms and on to its east edge, with the in and
# out ports; returns the line's bands at each end
proc line_ports {s west east} {
    lassign [dict get $s a] ax ay
    lassign [dict get $s b] bx by
    lassign [line_ends $ay $by] in_low in_high out_low out_high
    arect m5 $west $in_low [expr {$ax + 0.8}] $in_high
    arect m5 [expr {$bx - 0.8}] $out_low $east $out_high
    apin in  m5 $west $in_low [expr {$west + 1.6}] $in_high
    apin out m5 [expr {$east - 1.6}] $out_low $east $out_high
    return [list $in_low $in_high $out_low $out_high]
}

# shunt stack middle node, and the lower FET's source to the vss rail
proc stack_tail {upper lower vss_y} {
    lassign [dict get $upper b] ux uy
    lassign [dict get $lower a] lx ly
    arect m5 [expr {$ux - 1.5}] [expr {$ly - 0.8}] [expr {$ux + 1.5}] [expr {$uy + 0.8}]
    lassign [dict get $lower b] lx ly
    arect m5 [expr {$lx - 1.5}] [expr {$vss_y - $::rail_width / 2.0}] [expr {$lx + 1.5}] [expr {$ly + 0.8}]
}

# Ms gate to the att_b port on met3
proc ms_gate {s west} {
    set point [dict get $s control]
    tap_up $point m3
    lassign $point x y
    arect m3 $west [expr {$y - 0.25}] [expr {$x + 0.16}] [expr {$y + 0.25}]
    apin att_b m3 $west [expr {$y - 0.25}] [expr {$west + 0.6}] [expr {$y + 0.25}]
}

proc pi_bit {name sizes} {
    upvar #0 $sizes size
    global space deep_space line_width rail_width unit_pitch
    set ::drawing $name
    load $name

    set ms [plan $size(series)]
    set mt [plan $size(track)]
    set sh [plan $size(shunt)]
    lassign $size(r1) r1_units r1_length
    lassign $size(r2) r2_units r2_length
    set cc $size(cc)

    # placement
    set deep_ms [expr {[dict get $ms edge_y] - $::ring_outside}]
    set deep_mt [expr {[dict get $mt edge_y] - $::ring_outside}]
    set deep_sh [expr {[dict get $sh edge_y] - $::ring_outside}]

    set track_y [expr {max($deep_ms + $deep_space + $deep_mt, [dict get $ms reach_y] + $space + [dict get $mt reach_y])}]
    set track_x [expr {[dict get $ms edge_x] - [dict get $mt edge_x]}]
    set r1_half [expr {($r1_units - 1) * $unit_pitch / 2.0 + 3.065}]
    set r1_x [expr {$track_x - [dict get $mt gate_span] - $space - $r1_half}]

    set r2_half [expr {($r2_units - 1) * $unit_pitch / 2.0 + 3.065}]
    set cc_half [expr {($cc + 1.86) / 2.0}]
    set arm_half [expr {max($r2_length / 2.0 + 2.285, $cc / 2.0 + 0.2)}]
    set arm_y [expr {-([dict get $ms reach_y] + $space + $arm_half)}]
    set cc_x [expr {$space / 2.0 + $cc_half}]
    set r2_x [expr {$cc_x + $cc_half + $space + $r2_half}]

    set upper_y [expr {-max(-$arm_y + $arm_half + $space + [dict get $sh reach_y], $deep_ms + $deep_space + $deep_sh)}]
    set lower_y [expr {$upper_y - max(2.0 * [dict get $sh reach_y] + $space, 2.0 * $deep_sh + $deep_space)}]
    set stack_x [expr {$space + [dict get $sh body_span]}]

    # devices
    frame 0 0
    set s [rf_fet $size(series) series_body]
    frame $track_x $track_y
    set t [rf_fet $size(track) track_body]
    frame $r1_x $track_y
    set r1 [bank $r1_units $r1_length]

    # in side arm (mirror 1) at -x, out side arm (mirror -1) at +x
    foreach side {in out} m {1 -1} {
        frame [expr {-$m * $r2_x}] $arm_y $m
        set r2($side) [bank $r2_units $r2_length]
        frame [expr {-$m * $cc_x}] $arm_y $m
        set c($side) [mim $cc]
        frame [expr {-$m * $stack_x}] $upper_y $m
        set upper($side) [rf_fet $size(shunt) shunt_${side}1_body]
        frame [expr {-$m * $stack_x}] $lower_y [expr {-$m}]
        set lower($side) [rf_fet $size(shunt) shunt_${side}2_body]
    }

    # outline, at least as wide as the driver below
    set west [expr {min($r1_x - $r1_half, -$stack_x - [dict get $sh gate_span], -$r2_x - $r2_half) - 3.0}]
    set west [expr {min($west, -$::bit_half)}]
    set east [expr {-$west}]
    set rail_top [expr {$lower_y - [dict get $sh reach_y] - $space}]
    set att_y [expr {$rail_top - 0.6}]
    set vss_y [expr {$att_y - 0.6 - $space}]

    # line
    lassign [line_ports $s $west $east] in_low in_high out_low out_high
    lassign [dict get $s a] ax ay
    lassign [dict get $s b] bx by

    # Mt's out end straight down to Ms's, clear of the in side's strips
    lassign [dict get $t b] tx ty
    arect m5 [expr {$bx + 0.15}] [expr {$by - 0.8}] [expr {$bx + 2.4}] [expr {$ty + 0.8}]

    # R1: lower strap to the line at its far end, upper strap to Mt
    lassign [dict get $r1 bottom] x1 y1 x2 y2
    astack m4 m5 $x1 $y1 [expr {$x1 + $::via4_run}] $y2
    arect m5 $x1 $in_high [expr {$x1 + $::via4_run}] $y2
    lassign [dict get $r1 top] x1 y1 x2 y2
    lassign [dict get $t a] tax tay
    astack m4 m5 [expr {$x2 - $::via4_run}] $y1 $x2 $y2
    arect m5 [expr {$x2 - $::via4_run}] [expr {min($y1, $tay - 0.8)}] $x2 [expr {max($y2, $tay + 0.8)}]
    arect m5 [expr {$x2 - $::via4_run}] [expr {$tay - 0.8}] [expr {$tax + 0.8}] [expr {$tay + 0.8}]

    # shunt arms
    foreach side {in out} m {1 -1} {
        set line_y [expr {$side eq "in" ? $in_low : $out_low}]
        lassign [dict get $r2($side) top] x1 y1 x2 y2
        lassign [dict get $c($side) top] cx1 cy1 cx2 cy2
        set run [expr {$::via4_run / 2.0}]

        # the drop to the line keeps 1.6 um from the met5 strip of Ms's other side
        set mid [expr {($x1 + $x2) / 2.0}]
        if {$side eq "in"} {
            set mid [expr {min($mid, $ax - 0.15 - $run)}]
        } else {
            set mid [expr {max($mid, $bx + 0.15 + $run)}]
        }

        # upper strap and Cc's top plate are one met4 piece, fed from the line
        arect m4 [expr {min($x1, $cx1, $mid - $run)}] $y1 [expr {max($x2, $cx2, $mid + $run)}] $y2
        arect m4 $cx1 $cy1 $cx2 $y2
        astack m4 m5 [expr {$mid - $run}] $y1 [expr {$mid + $run}] $y2
        arect m5 [expr {$mid - $run}] $y1 [expr {$mid + $run}] $line_y

        # lower strap, Cc's bottom plate and the upper FET's band a form the arm node
        lassign [dict get $r2($side) bottom] x1 y1 x2 y2
        lassign [dict get $c($side) strip] sx1 sy1 sx2 sy2
        set below [expr {$sy1 - 0.85}]
        arect m4 [expr {min($x1, $sx1)}] $below [expr {max($x2, $sx2)}] [expr {$sy1 - 0.25}]
        arect m4 $sx1 $below $sx2 [expr {$sy1 + 1.0}]
        arect m4 $x1 $below $x2 $y2
        lassign [dict get $upper($side) a] ux uy
        arect m4 [expr {min($x1, $ux - $run)}] $y1 [expr {max($x2, $ux + $run)}] $y2
        astack m4 m5 [expr {$ux - $run}] $y1 [expr {$ux + $run}] $y2
        arect m5 [expr {$ux - $run}] [expr {$uy - 0.8}] [expr {$ux + $run}] $y2

        stack_tail $upper($side) $lower($side) $vss_y
    }

    set switched [list $s $upper(in) $lower(in) $upper(out) $lower(out)]
    set gaps [lmap fet [lrange $switched 1 end] {node_line $fet}]
    lassign [rails $west $east $vss_y $att_y $gaps] rail_low rail_high

    # gate and body resistor ends
    set column_vdd [expr {$west + 0.5}]
    set column_vss [expr {$east - 0.5}]
    set column_att [expr {$west + 1.6}]

    ms_gate $s $west

    # bodies of Ms and Mt down the east column on met3
    foreach point [list [dict get $s ground] [dict get $t ground]] {
        tap_up $point m3
        lassign $point x y
        arect m3 $x [expr {$y - 0.25}] [expr {$column_vss + 0.25}] [expr {$y + 0.25}]
    }
    arect m3 [expr {$column_vss - 0.25}] $rail_low [expr {$column_vss + 0.25}] [expr {[lindex [dict get $t ground] 1] + 0.25}]
    apin vss m3 [expr {$column_vss - 0.25}] [expr {$rail_high + 1.0}] [expr {$column_vss + 0.25}] [expr {$rail_high + 2.0}]

    # Mt's gate to vdd
    set point [dict get $t control]
    tap_up $point m2
    lassign $point x y
    arect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {[dict get $t above] + 0.25}]

    # shunt bodies: the upper pair meets in the middle, the lower ones drop on met3
    foreach side {in out} {
        set point [dict get $upper($side) ground]
        tap_up $point m2
        lassign $point x y
        arect m2 0 [expr {$y - 0.25}] $x [expr {$y + 0.25}]
        set point [dict get $lower($side) ground]
        tap_up $point m3
        lassign $point x y
        arect m3 [expr {$x - 0.3}] $rail_low [expr {$x + 0.3}] $y
    }
    set y [lindex [dict get $upper(in) ground] 1]
    astack m2 m3 -0.3 [expr {$y - 0.3}] 0.3 [expr {$y + 0.3}]
    arect m3 -0.25 $rail_low 0.25 [expr {$y + 0.25}]

    # shunt gates: the upper ones along the sides on met3, the lower ones straight down
    foreach side {in out} m {1 -1} {
        set point [dict get $upper($side) control]
        tap_up $point m3
        lassign $point x y
        set column [expr {-$m * (-$column_att)}]
        arect m3 $column [expr {$y - 0.25}] $x [expr {$y + 0.25}]
        arect m3 [expr {$column - 0.25}] [expr {$att_y - 0.25}] [expr {$column + 0.25}] [expr {$y + 0.25}]
        astack m2 m3 [expr {$column - 0.25}] [expr {$att_y - 0.25}] [expr {$column + 0.25}] [expr {$att_y + 0.25}]
        set point [dict get $lower($side) control]
        tap_up $point m2
        lassign $point x y
        arect m2 [expr {$x - 0.25}] $att_y [expr {$x + 0.25}] $y
    }

    vdd_lines [list $s $t $upper(in) $upper(out) $lower(in) $lower(out)] $column_vdd
    set bottom [speedup $switched {att_b att att att att} $size(kick) $size(kick_r) $west $rail_low \
        $::vdd_low($name) $att_y [expr {[lindex [dict get $s control] 1] + 0.25}]]
    set ::edges($name) [list $west $east $bottom $rail_low]
    finish $name
}

# vdd: every n-tap ring up to a met2 line above its switch, then to a west column.
# Going above keeps clear of the resistor ends that rise to met2 beside the ring.
proc vdd_lines {fets column_vdd} {
    set top_vdd -1e9
    set low_vdd 1e9
    foreach fet $fets {
        lassign [dict get $fet vdd] x y
        set reach [dict get $fet vdd_x]
        set above [dict get $fet above]
        # the strip is only 0.23 tall, so met1 is widened to take via1
        astack m1 m2 [expr {$x - $reach}] [expr {$y - 0.25}] [expr {$x + $reach}] [expr {$y + 0.25}]
        arect m2 [expr {$x - 0.25}] $y [expr {$x + 0.25}] [expr {$above + 0.25}]
        arect m2 [expr {min($column_vdd, $x)}] [expr {$above - 0.25}] [expr {max($column_vdd, $x) + 0.25}] [expr {$above + 0.25}]
        set top_vdd [expr {max($top_vdd, $above)}]
        set low_vdd [expr {min($low_vdd, $above)}]
    }
    set ::vdd_low($::drawing) $low_vdd
    apin vdd m2 [expr {$column_vdd - 0.3}] [expr {$low_vdd - 0.25}] [expr {$column_vdd + 0.3}] [expr {$top_vdd + 0.25}]
}

proc finish {name} {
    select top cell
    set ::outline($name) [lmap value [box values] {magic::i2u $value}]
    puts "CELL $name [box width] x [box height]"
    save $name
    lappend ::drawn $name
}

# A cell that Magic has once written comes out of its next GDS without its
# resistor layers, so each GDS is written by a fresh Magic from the saved cells.
proc write_gds {{folder ../gds}} {
    set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set rc [file join $kit sky130A libs.tech magic sky130A.magicrc]
    foreach name $::drawn {
        exec magic -dnull -noconsole -rcfile $rc << "drc off\nload $name\ngds write $folder/$name.gds\nquit -noprompt\n" > $name.gds.log 2>@1
        puts "GDS $name"
    }
}

# ------------------------------------------------------------------------------
# T bit: bypass Ms, series arm of two always-on FETs, one shunt arm from mid
# ------------------------------------------------------------------------------

# The line runs on met5 through Ms. The series arm lies below it, Mt_in at -x and
# Mt_out mirrored at +x, so that both gate resistors are outside and mid is one
# straight met5 strap between their inner bands. The shunt arm hangs below mid,
# drawn as a pi bit's in side arm.
proc t_bit {name sizes} {
    upvar #0 $sizes size
    global space deep_space line_width rail_width
    set ::drawing $name
    load $name

    set ms [plan $size(series)]
    set mt [plan $size(track)]
    set sh [plan $size(shunt)]
    lassign $size(r2) r2_units r2_length r2_width
    set cc $size(cc)
    set r2_pitch [expr {$r2_width + 0.48}]

    # placement
    set deep_ms [expr {[dict get $ms edge_y] - $::ring_outside}]
    set deep_mt [expr {[dict get $mt edge_y] - $::ring_outside}]
    set deep_sh [expr {[dict get $sh edge_y] - $::ring_outside}]

    set track_y [expr {-max($deep_ms + $deep_space + $deep_mt, [dict get $ms reach_y] + $space + [dict get $mt reach_y])}]
    set track_x [expr {max([dict get $mt body_span] + $space / 2.0, [dict get $mt dnw_x] + $deep_space / 2.0)}]

    set r2_half [expr {($r2_units - 1) * $r2_pitch / 2.0 + $r2_width / 2.0 + 0.2}]
    set cc_half [expr {($cc + 1.86) / 2.0}]
    set arm_half [expr {max($r2_length / 2.0 + 2.285, $cc / 2.0 + 0.2)}]
    set mid_low [expr {$track_y - 0.8 - $line_width}]
    set arm_y [expr {min($mid_low, $track_y - [dict get $mt reach_y]) - $space - $arm_half}]
    set cc_x [expr {$space / 2.0 + $cc_half}]
    set r2_x [expr {$cc_x + $cc_half + $space + $r2_half}]

    set upper_y [expr {min($arm_y - $arm_half - $space - [dict get $sh reach_y], $track_y - $deep_mt - $deep_space - $deep_sh)}]
    set lower_y [expr {$upper_y - max(2.0 * [dict get $sh reach_y] + $space, 2.0 * $deep_sh + $deep_space)}]
    set stack_x [expr {$space + [dict get $sh body_span]}]
    set arm_x [expr {$stack_x + ([dict get $sh gate_span] - [dict get $sh body_span]) / 2.0}]

    # devices
    frame 0 0
    set s [rf_fet $size(series) series_body]
    frame -$track_x $track_y
    set ti [rf_fet $size(track) track_in_body]
    frame $track_x $track_y -1
    set to [rf_fet $size(track) track_out_body]
    frame [expr {$arm_x - $r2_x}] $arm_y
    set r2 [bank $r2_units $r2_length $r2_width]
    frame [expr {$arm_x - $cc_x}] $arm_y
    set c [mim $cc]
    frame [expr {$arm_x - $stack_x}] $upper_y
    set upper [rf_fet $size(shunt) shunt1_body]
    frame [expr {$arm_x - $stack_x}] $lower_y -1
    set lower [rf_fet $size(shunt) shunt2_body]

    # outline
    set reach [expr {max($track_x + [dict get $mt gate_span], [dict get $ms gate_span], [dict get $ms body_span], \
        -$arm_x + $r2_x + $r2_half, -$arm_x + $stack_x + max([dict get $sh gate_span], [dict get $sh body_span]), \
        $arm_x - $stack_x + [dict get $sh body_span])}]
    set west [expr {min(-$reach - 3.0, -$::bit_half)}]
    set east [expr {-$west}]
    set rail_top [expr {$lower_y - [dict get $sh reach_y] - $space}]
    set att_y [expr {$rail_top - 0.6}]
    set vss_y [expr {$att_y - 0.6 - $space}]

    # line through Ms
    lassign [line_ports $s $west $east] in_low in_high out_low out_high
    lassign [dict get $s a] ax ay
    lassign [dict get $s b] bx by

    # series arm: down from each end of the line, and mid between the inner bands.
    # A wide Mt pushes the shunt arm out past its inner band, so mid is widened
    # over the arm's feed.
    set run [expr {$::via4_run / 2.0}]
    lassign [dict get $r2 top] x1 y1 x2 y2
    set mid [expr {($x1 + $x2) / 2.0}]
    lassign [dict get $ti a] x y
    arect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 2.2}] $in_high
    lassign [dict get $to a] x y
    arect m5 [expr {$x - 2.2}] [expr {$y - 0.8}] [expr {$x + 0.8}] $out_high
    lassign [dict get $ti b] x1 y
    lassign [dict get $to b] x2 y
    arect m5 [expr {min($x1 - 0.8, $mid - $run)}] $mid_low [expr {max($x2 + 0.8, $mid + $run)}] [expr {$y + 0.8}]

    # shunt arm: upper strap and Cc's top plate fed from mid
    lassign [dict get $r2 top] x1 y1 x2 y2
    lassign [dict get $c top] cx1 cy1 cx2 cy2
    arect m4 [expr {min($x1, $cx1, $mid - $run)}] $y1 [expr {max($x2, $cx2, $mid + $run)}] $y2
    arect m4 $cx1 $cy1 $cx2 $y2
    astack m4 m5 [expr {$mid - $run}] $y1 [expr {$mid + $run}] $y2
    arect m5 [expr {$mid - $run}] $y1 [expr {$mid + $run}] $mid_low

    # lower strap, Cc's bottom plate and the upper FET's band a form the arm node
    lassign [dict get $r2 bottom] x1 y1 x2 y2
    lassign [dict get $c strip] sx1 sy1 sx2 sy2
    set below [expr {$sy1 - 0.85}]
    arect m4 [expr {min($x1, $sx1)}] $below [expr {max($x2, $sx2)}] [expr {$sy1 - 0.25}]
    arect m4 $sx1 $below $sx2 [expr {$sy1 + 1.0}]
    arect m4 $x1 $below $x2 $y2
    lassign [dict get $upper a] ux uy
    arect m4 [expr {min($x1, $ux - $run)}] $y1 [expr {max($x2, $ux + $run)}] $y2
    astack m4 m5 [expr {$ux - $run}] $y1 [expr {$ux + $run}] $y2
    arect m5 [expr {$ux - $run}] [expr {$uy - 0.8}] [expr {$ux + $run}] $y2

    stack_tail $upper $lower $vss_y

    set switched [list $s $upper $lower]
    set gaps [lmap fet [lrange $switched 1 end] {node_line $fet}]
    lassign [rails $west $east $vss_y $att_y $gaps] rail_low rail_high

    set column_vdd [expr {$west + 0.5}]
    set column_vss [expr {$east - 0.5}]
    set column_att [expr {$west + 1.6}]

    ms_gate $s $west

    # bodies of Ms and both Mt to the east column on met3; the Mt ends share a row
    foreach fet [list $s $ti $to] {
        tap_up [dict get $fet ground] m3
    }
    lassign [dict get $s ground] x y
    arect m3 $x [expr {$y - 0.25}] [expr {$column_vss + 0.25}] [expr {$y + 0.25}]
    lassign [dict get $ti ground] x y
    arect m3 $x [expr {$y - 0.25}] [expr {$column_vss + 0.25}] [expr {$y + 0.25}]
    arect m3 [expr {$column_vss - 0.25}] $rail_low [expr {$column_vss + 0.25}] [expr {[lindex [dict get $s ground] 1] + 0.25}]
    apin vss m3 [expr {$column_vss - 0.25}] [expr {$rail_high + 1.0}] [expr {$column_vss + 0.25}] [expr {$rail_high + 2.0}]

    # Mt gates to vdd
    foreach fet [list $ti $to] {
        set point [dict get $fet control]
        tap_up $point m2
        lassign $point x y
        set above [dict get $fet above]
        set centre [lindex [dict get $fet vdd] 0]
        arect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$above + 0.25}]
        arect m2 [expr {min($x, $centre) - 0.25}] [expr {$above - 0.25}] [expr {max($x, $centre) + 0.25}] [expr {$above + 0.25}]
    }

    # shunt bodies: the upper one drops on met3 beside the stack, the lower one below its end
    set point [dict get $upper ground]
    tap_up $point m2
    lassign $point x y
    arect m2 $x [expr {$y - 0.25}] $arm_x [expr {$y + 0.25}]
    astack m2 m3 [expr {$arm_x - 0.3}] [expr {$y - 0.3}] [expr {$arm_x + 0.3}] [expr {$y + 0.3}]
    arect m3 [expr {$arm_x - 0.25}] $rail_low [expr {$arm_x + 0.25}] [expr {$y + 0.25}]
    set point [dict get $lower ground]
    tap_up $point m3
    lassign $point x y
    arect m3 [expr {$x - 0.3}] $rail_low [expr {$x + 0.3}] $y

    # shunt gates: the upper one along the west side on met3, the lower one straight down
    set point [dict get $upper control]
    tap_up $point m3
    lassign $point x y
    arect m3 $column_att [expr {$y - 0.25}] $x [expr {$y + 0.25}]
    arect m3 [expr {$column_att - 0.25}] [expr {$att_y - 0.25}] [expr {$column_att + 0.25}] [expr {$y + 0.25}]
    astack m2 m3 [expr {$column_att - 0.25}] [expr {$att_y - 0.25}] [expr {$column_att + 0.25}] [expr {$att_y + 0.25}]
    set point [dict get $lower control]
    tap_up $point m2
    lassign $point x y
    arect m2 [expr {$x - 0.25}] $att_y [expr {$x + 0.25}] $y

    vdd_lines [list $s $ti $to $upper $lower] $column_vdd
    set bottom [speedup $switched {att_b att att} $size(kick) $size(kick_r) $west $rail_low \
        $::vdd_low($name) $att_y [expr {[lindex [dict get $s control] 1] + 0.25}]]
    set ::edges($name) [list $west $east $bottom $rail_low]
    finish $name
}

# ------------------------------------------------------------------------------
# Speed-up switches: an n and a p switch across each switched Rg
# ------------------------------------------------------------------------------

# The switches of a bit lie in a row under its rails, as transmission gates in
# columns: the nfets in one p-well in deep n-well, the pfets below them in an
# n-well of their own, which only the body resistor ties to vdd, 4.5 um under
# the deep n-well (nwell.7). The driver's outputs come up at the x of the
# driver's pins, the gate nodes come down from each FET through gaps in the
# vss rail's met3, and the bit's own att and att_b lines keep to the margin.

set kick(column)    6.30
set kick(pitch)     2.20
set kick(level)     0.90
set kick(gap)       4.55
set kick(chain_gap) 1.00
set kick(segment)   4.30

# West margin columns (x from the bit's west edge): att_b and att rise on met3,
# vdd on met2 and Ms's gate node comes down on met4
set margin_line(att_b)  0.30
set margin_line(att)    1.60
set margin_line(vdd)    0.50
set margin_line(gate)   2.40

# Where a switched FET's gate node comes down on met3: 0.15 um further out
# from the FET than its node, clear of the bands
proc node_line {fet} {
    lassign [dict get $fet node] x y
    lassign [dict get $fet edge] x1 y1 x2 y2
    set out [expr {$x < ($x1 + $x2) / 2.0 ? -0.15 : 0.15}]
    return [snap5 [expr {$x + $out}]]
}

# p-tap or n-tap ring about (x, y), its centre line w by h, with met1 on one side
proc tap_ring {type x y w h side} {
    frame $x $y
    fbox 0 0 0 0
    if {$type eq "p"} {
        set rules {plus_diff_type psd plus_contact_type psc sub_type pwell guard_sub_surround 0}
    } else {
        set rules {plus_diff_type nsd plus_contact_type nsc sub_type nwell guard_sub_surround 0}
    }
    sky130::guard_ring $w $h [dict merge $sky130::ruleset $rules [list via$side 100]]
    frame 0 0
}

# A one-finger switch at (x, y) with a via1 on each stripe; the gate contacts at
# both ends. Returns the west and east stripes' x.
proc kick_fet {type width x y} {
    frame $x $y
    place [mos_cell $type $width 1] 0 0
    frame 0 0
    set half [expr {$width / 2.0}]
    foreach row {1 -1} {
        arect m1 [expr {$x - 0.2}] [expr {$y + $row * ($half + 0.16)}] [expr {$x + 0.2}] [expr {$y + $row * ($half + 0.39)}]
    }
    foreach stripe [list [expr {$x - 0.24}] [expr {$x + 0.24}]] {
        arect m1 [expr {$stripe - 0.16}] [expr {$y - 0.2}] [expr {$stripe + 0.16}] [expr {$y + 0.2}]
        arect via1 [expr {$stripe - 0.13}] [expr {$y - 0.13}] [expr {$stripe + 0.13}] [expr {$y + 0.13}]
    }
    return [list [expr {$x - 0.24}] [expr {$x + 0.24}]]
}

# Chain of res_high_po at x, centred at y, folded east, its far end at the top
# or the bottom. Returns both terminals, its width and its reach from y.
proc kick_chain {length x y far_end} {
    set count [expr {int(ceil($length / $::kick(segment) - 1e-9))}]
    if {($count % 2 == 1) != ($far_end eq "top")} { incr count }
    set piece [format %.2f [expr {double($length) / $count}]]
    frame 0 $y
    set far [chain $count $piece $x 1]
    frame 0 0
    lassign $far fx fy
    return [list [list $x [expr {$y - $piece / 2.0 - 1.0}]] [list $fx [expr {$y + $fy}]] \
        [expr {($count - 1) * $::segment_pitch + 0.3}] [expr {$piece / 2.0 + 2.1}]]
}

# The row under a bit's rails. fets and drives give each column's FET and
# driver net, switches each column's nfet and pfet widths, chains the lengths
# of the gate and body resistors {n gate, p gate, n body, p body}; att and
# att_b rise in the margin to att_y and att_b_y. Returns the row's lowest y.
proc speedup {fets drives switches chains west rail_low vdd_low att_y att_b_y} {
    global kick margin_line
    set count [llength $fets]
    set top [expr {$rail_low - 0.7}]
    set hn 0.0
    set hp 0.0
    foreach pair $switches {
        lassign $pair n_width p_width
        set hn [expr {max($hn, $n_width / 2.0)}]
        set hp [expr {max($hp, $p_width / 2.0)}]
    }
    for {set k 0} {$k < $count} {incr k} {
        lappend columns [snap5 [expr {$west + $kick(column) + $k * $kick(pitch)}]]
    }
    set first [lindex $columns 0]
    set last [lindex $columns end]
    set mid [expr {($first + $last) / 2.0}]
    set gx [expr {($last - $first) / 2.0 + 0.9}]

    # levels of the gate lines under the rail: lines that come down among the
    # columns take the upper levels, so that no line passes a landing
    set order {}
    for {set k 0} {$k < $count} {incr k} {
        set fet [lindex $fets $k]
        set x [expr {$k == 0 ? $west + $margin_line(gate) : [node_line $fet]}]
        set inside [expr {$x > $first - 1.0 && $x < $last + 1.0}]
        lappend order [list $k [expr {$inside ? 0 : 1}] $x]
    }
    set level 0
    foreach entry [lsort -integer -index 1 $order] {
        lassign $entry k inside x
        set line_x($k) $x
        set height($k) [snap5 [expr {$top - 1.0 - $level * $kick(level)}]]
        incr level
    }
    for {set k 0} {$k < $count} {incr k} {
        for {set j 0} {$j < $count} {incr j} {
            if {$height($k) < $height($j) && abs($line_x($k) - [lindex $columns $j] - 0.24) < 0.8} {
                error "gate line $k passes the landing of column $j"
            }
        }
    }

    # nfets: the p-well, its ring and the deep n-well
    set n_top [expr {$top - 1.0 - ($count - 1) * $kick(level) - 1.2}]
    set yn [snap5 [expr {$n_top - 3.22 - $hn}]]
    set ring_top [expr {$yn + $hn + 1.38}]
    set ring_bottom [expr {$yn - $hn - 0.87}]
    set ring_y [expr {($ring_top + $ring_bottom) / 2.0}]
    set ring_h [expr {$ring_top - $ring_bottom}]
    tap_ring p $mid $ring_y [expr {2.0 * $gx}] $ring_h gb
    set hole_x [expr {$gx + $::tap_to_nwell}]
    set hole_low [expr {$ring_bottom - $::tap_to_nwell}]
    set hole_high [expr {$ring_top + $::tap_to_nwell}]
    set inside [expr {$::ring_inside}]
    tap_ring n $mid $ring_y [expr {2.0 * ($hole_x + $inside / 2.0)}] [expr {$hole_high - $hole_low + $inside}] gl
    set deep_low [expr {$hole_low - $inside}]
    arect dnwell [expr {$mid - $hole_x - $inside}] $deep_low [expr {$mid + $hole_x + $inside}] [expr {$hole_high + $inside}]
    set edge_x [expr {$hole_x + $inside + $::ring_outside}]
    arect nwell [expr {$mid - $edge_x}] [expr {$deep_low - $::ring_outside}] [expr {$mid + $edge_x}] [expr {$hole_high + $inside + $::ring_outside}]
    frame 0 0
    fbox [expr {$mid - $hole_x}] $hole_low [expr {$mid + $hole_x}] $hole_high
    erase nwell
    paint pwell
    set n_east [expr {$mid + $edge_x}]
    tag kick_n_body m1 [expr {$mid - 0.5}] [expr {$ring_bottom - 0.115}] [expr {$mid + 0.5}] [expr {$ring_bottom + 0.115}]

    # pfets: their own n-well and n-tap ring, 4.5 um under the deep n-well
    set p_top [expr {$deep_low - $kick(gap)}]
    set ring_top_p [expr {$p_top - 0.6}]
    set yp [snap5 [expr {$ring_top_p - 0.87 - $hp}]]
    set ring_bottom_p [expr {$yp - $hp - 1.38}]
    set ring_y [expr {($ring_top_p + $ring_bottom_p) / 2.0}]
    tap_ring n $mid $ring_y [expr {2.0 * $gx}] [expr {$ring_top_p - $ring_bottom_p}] gt
    set p_bottom [expr {$ring_bottom_p - 0.6}]
    arect nwell [expr {$mid - $gx - 0.6}] $p_bottom [expr {$mid + $gx + 0.6}] $p_top
    tag kick_p_body m1 [expr {$mid - 0.5}] [expr {$ring_top_p - 0.115}] [expr {$mid + 0.5}] [expr {$ring_top_p + 0.115}]

    # transmission gates: gate rows to a bus above the nfets and below the pfets
    set n_bus [list [expr {$yn + $hn + 0.55}] [expr {$yn + $hn + 0.78}]]
    set p_bus [list [expr {$yp - $hp - 0.78}] [expr {$yp - $hp - 0.55}]]
    set bus_east [expr {$mid + $edge_x + 0.6}]
    arect m1 [expr {$first - 0.3}] [lindex $n_bus 0] $bus_east [lindex $n_bus 1]
    arect m1 [expr {$first - 0.3}] [lindex $p_bus 0] $bus_east [lindex $p_bus 1]
    set jog(att_b) [expr {$deep_low - 1.4}]
    set jog(att) [expr {$deep_low - 2.6}]
    foreach x $columns pair $switches drive $drives fet $fets k [lsort -integer [array names height]] {
        lassign $pair n_width p_width
        set n_half [expr {$n_width / 2.0}]
        set p_half [expr {$p_width / 2.0}]
        lassign [kick_fet nfet $n_width $x $yn] west_stripe east_stripe
        kick_fet pfet $p_width $x $yp
        arect m1 [expr {$x - 0.15}] [expr {$yn + $n_half + 0.16}] [expr {$x + 0.15}] [lindex $n_bus 1]
        arect m1 [expr {$x - 0.15}] [lindex $p_bus 0] [expr {$x + 0.15}] [expr {$yp - $p_half - 0.16}]

        # driver side: west stripes, tapped in the gap from a met4 line
        set y $jog($drive)
        arect m2 [expr {$west_stripe - 0.15}] [expr {$yp - 0.2}] [expr {$west_stripe + 0.15}] [expr {$yn + 0.2}]
        arect m2 [expr {$x - 1.05}] [expr {$y - 0.15}] [expr {$west_stripe + 0.15}] [expr {$y + 0.15}]
        via2_at [expr {$x - 0.8}] $y
        via3_at [expr {$x - 0.8}] $y
        lappend taps($drive) [expr {$x - 0.8}]

        # gate node side: east stripes, up to the line's level
        set h $height($k)
        arect m2 [expr {$east_stripe - 0.15}] [expr {$yp - 0.2}] [expr {$east_stripe + 0.15}] $h
        via2_at $east_stripe $h
        via3_at $east_stripe $h
        set lx $line_x($k)
        arect m4 [expr {min($lx, $east_stripe) - 0.2}] [expr {$h - 0.2}] [expr {max($lx, $east_stripe) + 0.2}] [expr {$h + 0.2}]
        if {$k == 0} {
            # Ms: west on met4 from its node, down the margin
            lassign [dict get $fet node] nx ny
            via1_at $nx $ny
            via2_at $nx $ny
            via3_at $nx $ny
            arect m4 [expr {$lx - 0.2}] [expr {$ny - 0.2}] $nx [expr {$ny + 0.2}]
            arect m4 [expr {$lx - 0.2}] $h [expr {$lx + 0.2}] $ny
        } else {
            via3_at $lx $h
            lassign [dict get $fet node] nx ny
            via1_at $nx $ny
            via2_at $nx $ny
            arect m3 [expr {min($nx, $lx) - 0.2}] [expr {$ny - 0.2}] [expr {max($nx, $lx) + 0.2}] [expr {$ny + 0.2}]
            arect m3 [expr {$lx - 0.2}] $h [expr {$lx + 0.2}] $ny
        }
    }

    # driver lines: att_b and att from the driver's pins to the columns and west
    # to the margin, where they rise into the bit
    foreach net {att_b att} {
        set y $jog($net)
        set pin [expr {$west + $::driver_pin($net)}]
        set mx [expr {$west + $margin_line($net)}]
        set far [expr {max($pin, [tcl::mathfunc::max {*}$taps($net)])}]
        arect m4 [expr {$mx - 0.3}] [expr {$y - 0.2}] [expr {$far + 0.2}] [expr {$y + 0.2}]
        via3_at $pin $y
        via3_at $mx $y
        lappend risers $net $pin $y
        lappend margin $net $mx $y
    }

    # resistors east of the switches: gates west of the bodies, n band over p
    # band. The n gate's far end is at the top and the p gate's at the bottom,
    # so that their lines to kick and kick_b keep clear of the gap's lines.
    set x1 [expr {$n_east + 2.6}]
    lassign $chains n_gate p_gate n_body p_body
    lassign [kick_chain $n_gate $x1 $yn top] n_gate_a n_gate_b wide1
    lassign [kick_chain $p_gate $x1 $yp bottom] p_gate_a p_gate_b wide2 reach2
    set x2 [expr {$x1 + max($wide1, $wide2) + $kick(chain_gap)}]
    lassign [kick_chain $n_body $x2 [expr {$yn - 1.0}] top] n_body_a n_body_b
    lassign [kick_chain $p_body $x2 [expr {$yp - 1.0}] bottom] p_body_a p_body_b wide4 reach4
    set chain_low [expr {min($yp - $reach2, $yp - 1.0 - $reach4)}]

    # gate buses and bodies to the first terminals through met2 lanes; the
    # gates take the east lane, so that neither lane's horizontal crosses the other
    set lane1 [expr {$n_east + 1.8}]
    set lane2 [expr {$n_east + 0.9}]
    foreach bus [list $n_bus $p_bus] target [list $n_gate_a $p_gate_a] {
        set y [expr {([lindex $bus 0] + [lindex $bus 1]) / 2.0}]
        arect m1 $bus_east [lindex $bus 0] [expr {$lane1 + 0.165}] [lindex $bus 1]
        via1_at $lane1 $y
        lassign $target tx ty
        tap_up $target m2
        arect m2 [expr {$lane1 - 0.15}] [expr {min($y, $ty)}] [expr {$lane1 + 0.15}] [expr {max($y, $ty)}]
        arect m2 [expr {$lane1 - 0.15}] [expr {$ty - 0.15}] $tx [expr {$ty + 0.15}]
    }
    foreach y [list $ring_bottom $ring_top_p] target [list $n_body_a $p_body_a] {
        arect m1 $mid [expr {$y - 0.115}] [expr {$lane2 + 0.165}] [expr {$y + 0.115}]
        via1_at $lane2 $y
        lassign $target tx ty
        tap_up $target m2
        arect m2 [expr {$lane2 - 0.15}] [expr {min($y, $ty)}] [expr {$lane2 + 0.15}] [expr {max($y, $ty)}]
        arect m2 [expr {$lane2 - 0.15}] [expr {$ty - 0.15}] $tx [expr {$ty + 0.15}]
    }

    # gate resistors' far ends east on met4 to kick and kick_b
    foreach net {kick kick_b} end [list $n_gate_b $p_gate_b] {
        lassign $end ex ey
        tap_up $end m3
        via3_at $ex $ey
        set pin [expr {$west + $::driver_pin($net)}]
        arect m4 [expr {$ex - 0.3}] [expr {$ey - 0.2}] [expr {$pin + 0.2}] [expr {$ey + 0.2}]
        via3_at $pin $ey
        lappend risers $net $pin $ey
    }

    # n body's resistor to the vss rail, p body's to vdd along the bottom
    lassign $n_body_b ex ey
    tap_up $n_body_b m2
    arect m2 [expr {$ex - 0.25}] $ey [expr {$ex + 0.25}] [expr {$rail_low + 0.5}]
    set vdd_y [expr {min($chain_low, $p_bottom) - 0.6}]
    lassign $p_body_b ex ey
    tap_up $p_body_b m2
    arect m2 [expr {$ex - 0.25}] $vdd_y [expr {$ex + 0.25}] $ey
    set vx [expr {$west + $margin_line(vdd)}]
    arect m2 [expr {$vx - 0.3}] [expr {$vdd_y - 0.25}] [expr {$ex + 0.25}] [expr {$vdd_y + 0.25}]

    # the deep n-well's ring to vdd from the west
    set ring_x [expr {$mid - $hole_x - $inside / 2.0}]
    via1_at $ring_x $yn
    arect m2 [expr {$ring_x - 0.25}] $vdd_y [expr {$ring_x + 0.25}] $yn

    # driver lines up from the row's bottom edge
    set bottom [expr {$vdd_y - 0.6}]
    arect m2 [expr {$vx - 0.3}] $bottom [expr {$vx + 0.3}] $vdd_low
    foreach {net x y} $risers {
        arect m3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $y
        if {[string match kick* $net]} {
            apin $net m3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$bottom + 0.5}]
        }
    }
    foreach {net x y} $margin {
        set target [expr {$net eq "att" ? $att_y : $att_b_y}]
        arect m3 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $target
    }
    return $bottom
}

# ------------------------------------------------------------------------------
# Gate driver: gates in columns, joined through a channel of met4 tracks
# ------------------------------------------------------------------------------

# Columns from west to east:
#   fet  {p width fingers drain source} {n width fingers drain source} gate
#        a pfet over an nfet on one gate bar, either FET may be {}; the drain
#        is the set of stripes toward the channel
#   res  length segments a b      res_high_po 0.35 um wide, folded
#   cap  width length gate        nfet with source, drain and body on vss
set driver(columns) {
    {fet {2.0 1 in_b vdd}         {1.0 1 in_b vss}      in}
    {res 31.9 8 in_b hold}
    {cap 8.0 4.0 hold}
    {fet {2.0 1 delayed vdd}      {1.0 1 delayed vss}   hold}
    {fet {36.0 8 att_b nor_mid}   {6.0 2 att_b vss}     late}
    {fet {36.0 8 nor_mid vdd}     {6.0 2 att_b vss}     in}
    {fet {72.0 16 att vdd}        {24.0 8 att vss}      att_b}
    {res 13.8 4 att_b echo}
    {cap 8.0 4.0 echo}
    {fet {4.0 1 trail vdd}        {1.0 1 trail vss}     echo}
    {fet {2.0 1 trail_b vdd}      {1.0 1 trail_b vss}   trail}
    {fet {2.0 1 xor_p1 vdd}       {1.0 1 kick xor_n2}   att_b}
    {fet {2.0 1 kick xor_p1}      {1.0 1 xor_n1 vss}    trail}
    {fet {2.0 1 xor_p2 vdd}       {1.0 1 kick xor_n1}   att}
    {fet {2.0 1 kick xor_p2}      {1.0 1 xor_n2 vss}    trail_b}
    {fet {2.0 1 kick_b vdd}       {1.0 1 kick_b vss}    kick}
}

# Nets that rise through the top edge to the bit, and the nets whose tracks
# run out to the west edge, where the level above joins late to delayed
set driver(outputs)     {att_b att kick kick_b}
set driver(west_nets)   {in delayed late}

set driver(column_gap)  0.8
set driver(track_pitch) 0.8
set driver(west_room)   3.2

# vdd rises from the rail at the west edge, in the bit's vdd column
set riser(vdd)          {0.20 0.80}

proc mos_cell {type width fingers {length 0.15}} {
    set tail [expr {$length == 0.15 ? "" : "_l[string map {. p} $length]"}]
    set name [string map {. p} ${::drawing}_${type}_${width}_$fingers]$tail
    if {[new_cell $name]} {
        sky130::sky130_fd_pr__${type}_01v8_draw [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] \
            [list w [snap5 [expr {double($width) / $fingers}]] l $length nf $fingers guard 0]]
        done_cell $name
    }
    return $name
}

proc via1_at {x y} {
    arect m1 [expr {$x - 0.165}] [expr {$y - 0.13}] [expr {$x + 0.165}] [expr {$y + 0.13}]
    arect m2 [expr {$x - 0.165}] [expr {$y - 0.13}] [expr {$x + 0.165}] [expr {$y + 0.13}]
    arect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    arect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    arect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    arect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3_at {x y} {
    arect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    arect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    arect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# n-well tap along a strip, with met1 over it
proc ntap {x1 y1 x2 y2} {
    frame 0 0
    fbox $x1 $y1 $x2 $y2
    paint nsc
    fbox [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
    paint li
    fbox [expr {$x1 - 0.12}] [expr {$y1 - 0.12}] [expr {$x2 + 0.12}] [expr {$y2 + 0.12}]
    paint nsd
    fbox $x1 $y1 $x2 $y2
    sky130::mcon_draw
}

proc fet_half {fet} {
    lassign $fet width fingers
    return [expr {[snap5 [expr {double($width) / $fingers}]] / 2.0}]
}

proc fet_first {fet} {
    return [expr {-[lindex $fet 1] / 2.0 * $::finger_pitch}]
}

# One FET at (x, y), its gate rows run west to a bar at bar_x. Drains (odd
# stripes) meet on a met2 bar in the half toward the channel and sources (even
# stripes) in the other half; a FET of fingers under 1.8 um has one via per
# stripe at its middle instead. side is 1 for an nfet, whose channel lies above,
# and -1 for a pfet. Returns the drain and source boxes on met2.
proc driver_fet {type fet x y side bar_x} {
    lassign $fet width fingers
    set half [fet_half $fet]
    set first [fet_first $fet]
    frame $x $y
    place [mos_cell $type $width $fingers] 0 0
    frame 0 0

    set last [expr {$x - $first - 0.24 + 0.145}]
    foreach row {1 -1} {
        arect m1 $bar_x [expr {$y + $row * ($half + 0.16)}] $last [expr {$y + $row * ($half + 0.39)}]
    }

    set reach [expr {-$first + 0.17}]
    if {$half < 0.9} {
        foreach k {0 1} {
            set stripe [expr {$x + $first + $k * $::finger_pitch}]
            set box($k) [list [expr {$stripe - 0.13}] [expr {$y - 0.16}] [expr {$stripe + 0.13}] [expr {$y + 0.16}]]
            arect via1 {*}$box($k)
        }
        return [dict create drain $box(1) source $box(0)]
    }
    for {set k 0} {$k <= $fingers} {incr k} {
        set stripe [expr {$x + $first + $k * $::finger_pitch}]
        set toward [expr {($k % 2 == 1) ? $side : -$side}]
        arect via1 [expr {$stripe - 0.13}] [expr {$y + $toward * 0.3}] [expr {$stripe + 0.13}] [expr {$y + $toward * ($half - 0.2)}]
    }
    set drain [list [expr {$x - $reach}] [expr {$y + $side * 0.3}] [expr {$x + $reach}] [expr {$y + $side * ($half - 0.1)}]]
    set source [list [expr {$x - $reach}] [expr {$y - $side * 0.3}] [expr {$x + $reach}] [expr {$y - $side * ($half - 0.1)}]]
    arect m2 {*}$drain
    arect m2 {*}$source
    return [dict create drain $drain source $source]
}

# A source box taken on met2 to a rail at rail_y (the rail's lower edge)
proc to_rail {box rail_y} {
    lassign $box x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set half [expr {min(0.5, ($x2 - $x1) / 2.0)}]
    arect m2 $x1 $y1 $x2 [expr {$rail_y + 0.8}]
    arect m2 $x1 $y2 $x2 [expr {$rail_y + 0.2}]
    arect via1 [expr {$x - $half}] [expr {$rail_y + 0.25}] [expr {$x + $half}] [expr {$rail_y + 0.75}]
}

proc box_centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc resistor_segments {column} {
    lassign $column kind length count
    return [list $count [format %.2f [expr {double($length) / $count}]]]
}

proc channel_stack {lower x y} {
    if {$lower eq "m1"} {
        via1_at $x $y
    }
    if {$lower ne "m3"} {
        via2_at $x $y
    }
    via3_at $x $y
}

# Stripes of a one-finger cap FET sit at half its length plus 0.165 um
proc cap_stripe {length} {
    return [expr {$length / 2.0 + 0.165}]
}

# The nets of a fet column: which FET needs a lane for a source off its rail,
# and where each drain meets the channel
proc column_plan {column} {
    lassign $column kind pfet nfet gate
    set widest 0.0
    foreach fet [list $pfet $nfet] {
        if {$fet ne ""} { set widest [expr {min($widest, [fet_first $fet])}] }
    }
    set lane ""
    if {$pfet ne "" && [lindex $pfet 3] ne "vdd"} { set lane p }
    if {$nfet ne "" && [lindex $nfet 3] ne "vss"} { set lane n }
    set apart [expr {$pfet ne "" && $nfet ne "" && [lindex $pfet 2] ne [lindex $nfet 2]}]
    set single [expr {($pfet ne "" && [fet_half $pfet] < 0.9) || ($nfet ne "" && [fet_half $nfet] < 0.9)}]
    set jog [expr {$apart && $single}]
    return [dict create first $widest lane $lane apart $apart single $single jog $jog]
}

# West and east reach of a column from its centre
proc driver_reach {column} {
    lassign $column kind first second
    switch $kind {
        res {
            return [list 0.9 [expr {($second - 1) * $::segment_pitch + 0.9}]]
        }
        cap {
            set stripe [cap_stripe $second]
            return [list [expr {$stripe + 1.1}] [expr {$stripe + 0.4}]]
        }
        fet {
            set c [column_plan $column]
            set first [dict get $c first]
            set west [expr {-$first + 0.64 + ([dict get $c lane] ne "" ? 1.15 : 0.2)}]
            set east [expr {[dict get $c jog] ? max(-$first + 0.2, 1.45) : -$first + 0.2}]
            return [list $west $east]
        }
    }
}

# A source off its rail: via2 on the source, then met3 west to the column's
# lane and along it to the channel. A one-via source first drops on met2 past
# the gate row, away from the channel.
proc lane_source {box lane y half side} {
    lassign [box_centre $box] x yc
    if {[lindex $box 2] - [lindex $box 0] < 0.5} {
        set low [expr {$y - $side * ($half + 0.75)}]
        arect m2 [expr {$x - 0.15}] [expr {min([lindex $box 1] - 0.05, $low)}] [expr {$x + 0.15}] [expr {max([lindex $box 3] + 0.05, $low)}]
        arect m2 [expr {$lane - 0.25}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$low + 0.15}]
        via2_at $lane $low
        return $low
    }
    set x [expr {[lindex $box 0] + 0.3}]
    via2_at $x $yc
    arect m3 [expr {$lane - 0.2}] [expr {$yc - 0.2}] $x [expr {$yc + 0.2}]
    return $yc
}

# The driver is drawn with its west edge on x = 0 and its vss rail at y = 0 to 1.
# Every net meets the channel between the nfet and pfet rows at a gate bar (met1),
# a drain riser (met2) or a lane (met3), and each net with more than one such
# point gets a met4 track. The nets of west_nets take the lowest tracks and run
# out to the west edge; the others are packed from the west.
proc driver_cell {name} {
    global driver riser
    set ::drawing $name
    load $name
    set columns $driver(columns)

    # rows
    set reach 0.0
    set pfet_reach 0.0
    foreach column $columns {
        lassign $column kind first second
        switch $kind {
            res {
                lassign [resistor_segments $column] count piece
                set reach [expr {max($reach, $piece / 2.0 + 2.3)}]
            }
            cap {
                set reach [expr {max($reach, $first / 2.0 + 0.39)}]
            }
            fet {
                if {$second ne ""} { set reach [expr {max($reach, [fet_half $second] + 0.39)}] }
                if {$first ne ""} { set pfet_reach [expr {max($pfet_reach, [fet_half $first] + 0.39)}] }
            }
        }
    }
    set ny [snap5 [expr {1.6 + $reach}]]
    set channel [snap5 [expr {$ny + $reach + 0.6}]]

    # column centres
    set cursor $driver(west_room)
    set centres {}
    foreach column $columns {
        lassign [driver_reach $column] west east
        lappend centres [snap5 [expr {$cursor + $west}]]
        set cursor [expr {$cursor + $west + $east + $driver(column_gap)}]
    }
    set cell_width [snap5 [expr {$cursor - $driver(column_gap) + 0.6}]]

    # nfets, caps and resistors; pfets wait for the channel's height
    set points {}
    set later {}
    foreach column $columns x $centres {
        lassign $column kind first second third
        switch $kind {
            fet {
                set c [column_plan $column]
                set bar [expr {$x + [dict get $c first] - 0.64}]
                set lane [expr {$bar - 0.8}]
                lappend points [list $third [expr {$bar + 0.125}] m1 $x]
                set column_x [expr {[dict get $c single] ? $x + 0.24 : $x}]
                set n ""
                if {$second ne ""} {
                    lassign $second width fingers drain source
                    set n [driver_fet nfet [list $width $fingers] $x $ny 1 $bar]
                    if {$source eq "vss"} {
                        to_rail [dict get $n source] 0.0
                    } else {
                        set low [lane_source [dict get $n source] $lane $ny [fet_half $second] 1]
                        lappend points [list $source $lane m3 $x $low]
                    }
                    if {[dict get $c apart]} {
                        set dx [expr {[dict get $c single] ? $x + 0.24 : $x - 0.45}]
                        set box [dict get $n drain]
                        set from [expr {[dict get $c single] ? [lindex $box 1] - 0.05 : [lindex $box 3]}]
                        lappend points [list $drain $dx m2 $x $from n]
                    }
                }
                if {![dict get $c apart]} {
                    lappend points [list [lindex [expr {$first ne "" ? $first : $second}] 2] $column_x m2 $x]
                }
                if {$first ne "" && [lindex $first 3] ne "vdd"} {
                    lappend at([lindex $first 3]) $lane
                }
                if {[dict get $c apart]} {
                    lappend at([lindex $first 2]) [expr {[dict get $c jog] ? $x + 1.14 : $x + 0.45}]
                }
                lappend later [list $x $first $second $bar $lane $column_x $n $c]
            }
            cap {
                lassign $column kind width length gate
                set stripe [cap_stripe $length]
                set half [expr {$width / 2.0}]
                set bar [expr {$x - $stripe - 0.85}]
                frame $x $ny
                place [mos_cell nfet $width 1 $length] 0 0
                frame 0 0
                foreach row {1 -1} {
                    arect m1 $bar [expr {$ny + $row * ($half + 0.16)}] [expr {$x - $stripe + 0.6}] [expr {$ny + $row * ($half + 0.39)}]
                }
                arect m1 $bar [expr {$ny - $half - 0.39}] [expr {$bar + 0.25}] [expr {$ny + $half + 0.39}]
                foreach edge [list -$stripe $stripe] {
                    set sx [expr {$x + $edge}]
                    arect m1 [expr {$sx - 0.16}] [expr {$ny - $half + 0.2}] [expr {$sx + 0.16}] [expr {$ny + $half - 0.2}]
                    arect via1 [expr {$sx - 0.13}] [expr {$ny - $half + 0.25}] [expr {$sx + 0.13}] [expr {$ny + $half - 0.25}]
                    to_rail [list [expr {$sx - 0.16}] [expr {$ny - $half + 0.2}] [expr {$sx + 0.16}] [expr {$ny + $half - 0.2}]] 0.0
                }
                lappend points [list $gate [expr {$bar + 0.125}] m1 $x]
                lappend later [list $x "" "" $bar "" "" "" ""]
            }
            res {
                lassign $column kind length count a b
                lassign [resistor_segments $column] count piece
                frame 0 $ny
                set far [lindex [chain $count $piece $x 1] 0]
                frame 0 0
                set low [expr {$ny - $piece / 2.0 - 1.0}]
                foreach net [list $a $b] end [list $x $far] {
                    tap_up [list $end $low] m2
                    lappend points [list $net $end m2 $x $low r]
                }
            }
        }
    }

    # tracks: the west nets first, from the west edge; the rest by their west end
    foreach point $points {
        lassign $point net x
        lappend at($net) $x
    }
    set order {}
    set ends {}
    foreach net $driver(west_nets) {
        set index [llength $ends]
        lappend ends [tcl::mathfunc::max {*}$at($net)]
        set track($net) [snap5 [expr {$channel + 0.4 + $index * $driver(track_pitch)}]]
        set start [expr {[lsearch $driver(west_nets) $net] == 1 ? 1.6 : 0.3}]
        set west_end($net) $start
        arect m4 $start [expr {$track($net) - 0.2}] [expr {[lindex $ends end] + 0.3}] [expr {$track($net) + 0.2}]
    }
    foreach net [array names at] {
        if {[llength $at($net)] > 1 && [lsearch $driver(west_nets) $net] < 0} {
            lappend order [list $net [tcl::mathfunc::min {*}$at($net)] [tcl::mathfunc::max {*}$at($net)]]
        }
    }
    set reserved [llength $ends]
    set ends [lrepeat $reserved 1e9]
    foreach entry [lsort -real -index 1 $order] {
        lassign $entry net low high
        set index $reserved
        while {$index < [llength $ends] && [lindex $ends $index] > $low - 1.0} { incr index }
        if {$index == [llength $ends]} { lappend ends $high } else { lset ends $index $high }
        set track($net) [snap5 [expr {$channel + 0.4 + $index * $driver(track_pitch)}]]
        arect m4 [expr {$low - 0.3}] [expr {$track($net) - 0.2}] [expr {$high + 0.3}] [expr {$track($net) + 0.2}]
    }
    set channel_top [expr {$channel + 0.4 + [llength $ends] * $driver(track_pitch)}]
    set py [snap5 [expr {$channel_top + $pfet_reach}]]
    set vdd_y [snap5 [expr {$py + $pfet_reach + 0.3}]]
    set top [expr {$vdd_y + 1.4}]

    # pfets, gate bars and drain columns
    set rising {}
    foreach entry $later {
        lassign $entry x pfet nfet bar lane column_x n c
        if {$c eq ""} {
            # a cap's gate bar reaches into the channel
            arect m1 $bar $ny [expr {$bar + 0.25}] $channel_top
            continue
        }
        set low [expr {$nfet ne "" ? $ny - [fet_half $nfet] - 0.39 : $channel}]
        set high $channel_top
        set p ""
        if {$pfet ne ""} {
            lassign $pfet width fingers drain source
            set p [driver_fet pfet [list $width $fingers] $x $py -1 $bar]
            set high [expr {$py + [fet_half $pfet] + 0.39}]
            if {$source eq "vdd"} {
                to_rail [dict get $p source] $vdd_y
            } else {
                set from [lane_source [dict get $p source] $lane $py [fet_half $pfet] -1]
                lappend points [list $source $lane m3 $x $from]
            }
        }
        arect m1 $bar $low [expr {$bar + 0.25}] $high
        if {[dict get $c apart]} {
            lassign $pfet width fingers drain
            set box [dict get $p drain]
            if {[dict get $c jog]} {
                set dx [expr {$x + 1.14}]
                set y [expr {$py - [fet_half $pfet] - 0.6}]
                arect m2 [expr {$x + 0.1}] $y [expr {[lindex $box 2]}] [lindex $box 1]
                arect m2 [expr {$x + 0.1}] [expr {$y - 0.15}] [expr {$dx + 0.15}] [expr {$y + 0.15}]
                lappend points [list $drain $dx m2 $x $y p]
            } else {
                lappend points [list $drain [expr {$x + 0.45}] m2 $x [lindex $box 1] p]
            }
        } else {
            set net [lindex [expr {$pfet ne "" ? $pfet : $nfet}] 2]
            set y1 [expr {$n ne "" ? [lindex [dict get $n drain] 1] : $channel}]
            set y2 [expr {$p ne "" ? [lindex [dict get $p drain] 1] : $channel_top}]
            arect m2 [expr {$column_x - 0.15}] $y1 [expr {$column_x + 0.15}] $y2
            if {[dict get $c lane] ne "p"} { lappend rising $net $column_x }
        }
        if {[dict get $c apart] && [dict get $c lane] ne "p" && $nfet ne ""} {
            set dx [expr {[dict get $c single] ? $x + 0.24 : $x - 0.45}]
            lappend rising [lindex $nfet 2] $dx
        }
    }

    # risers of the apart drains and lanes to their tracks, and the stacks
    foreach point $points {
        lassign $point net x lower column from kind
        if {![info exists track($net)]} { continue }
        set y $track($net)
        if {$kind eq "n" || $kind eq "p" || $kind eq "r"} {
            arect m2 [expr {$x - 0.15}] [expr {min($from, $y)}] [expr {$x + 0.15}] [expr {max($from, $y)}]
        } elseif {$lower eq "m3"} {
            arect m3 [expr {$x - 0.2}] [expr {min($from, $y)}] [expr {$x + 0.2}] [expr {max($from, $y)}]
        }
        channel_stack $lower $x $y
    }

    # outputs rise on met3 from a drain through the top edge
    foreach net $driver(outputs) {
        set x [dict get $rising $net]
        if {[info exists track($net)]} {
            set from $track($net)
        } else {
            set from [expr {$channel + 0.4}]
            via2_at $x $from
        }
        arect m3 [expr {$x - 0.2}] $from [expr {$x + 0.2}] $top
        set ::driver_pin($net) $x
    }

    # rails and the n-well of the pfet row
    arect m1 0 0 $cell_width 1.0
    ptap 0.6 0.33 [expr {$cell_width - 0.6}] 0.67
    arect m1 0 $vdd_y $cell_width [expr {$vdd_y + 1.0}]
    ntap 0.6 [expr {$vdd_y + 0.33}] [expr {$cell_width - 0.6}] [expr {$vdd_y + 0.67}]
    arect nwell 0.2 $channel_top [expr {$cell_width - 0.2}] [expr {$vdd_y + 1.2}]

    # vdd riser from the rail
    lassign $riser(vdd) x1 x2
    astack m1 m2 $x1 [expr {$vdd_y + 0.2}] $x2 [expr {$vdd_y + 0.8}]
    arect m2 $x1 [expr {$vdd_y + 0.2}] $x2 $top

    foreach net $driver(outputs) {
        set x $::driver_pin($net)
        apin $net m3 [expr {$x - 0.2}] [expr {$top - 0.5}] [expr {$x + 0.2}] $top
    }
    foreach net $driver(west_nets) {
        set x $west_end($net)
        apin $net m4 $x [expr {$track($net) - 0.2}] [expr {$x + 0.6}] [expr {$track($net) + 0.2}]
        set ::driver_track($net) [list $x $track($net)]
    }
    apin vdd m2 $x1 [expr {$top - 0.5}] $x2 $top
    apin vss m1 0 0 1.0 1.0
    set driver(width) $cell_width
    set driver(top) $top
    set driver(vdd_y) $vdd_y
    finish $name
}

# ------------------------------------------------------------------------------
# atten_core: bits along the met5 line, each with its driver below it
# ------------------------------------------------------------------------------

# bit, instance, control, in the order RFC to COM
set chain {
    bit_t0p5  xb0p5  d0
    bit_pi4   xb4    d3
    bit_t1    xb1    d1
    bit_pi8   xb8    d4
    bit_t2    xb2    d2
}
set bit_gap     2.0
set driver_gap  1.5
set strap_width 6.0

proc use {cell id x y} {
    frame 0 0
    box values [snap5 $x]um [snap5 $y]um [snap5 $x]um [snap5 $y]um
    getcell $cell child 0 0
    identify $id
}

proc core {name} {
    global chain bit_gap driver_gap strap_width driver riser
    set ::drawing $name
    load $name

    # bits side by side, Ms centres on y = 0, and the drivers in one row below
    set cursor 0.0
    set bottom 0.0
    foreach {bit id control} $chain {
        lassign $::edges($bit) west east low
        set offset($bit) [expr {$cursor - $west}]
        set cursor [expr {$offset($bit) + $east + $bit_gap}]
        set bottom [expr {min($bottom, $low)}]
    }
    set row [snap5 [expr {$bottom - $driver_gap - $driver(top)}]]
    set first [lindex $chain 0]
    set last [lindex $chain end-2]
    set core_west [expr {$offset($first) + [lindex $::edges($first) 0]}]
    set core_east [expr {$offset($last) + [lindex $::edges($last) 1]}]

    # line ends, as in every bit
    lassign [line_ends 1.6 -1.6] in_low in_high out_low out_high

    set previous ""
    foreach {bit id control} $chain {
        lassign $::edges($bit) west east low rail_low
        set x $offset($bit)
        set west [expr {$x + $west}]
        set east [expr {$x + $east}]
        use $bit $id $x 0
        use driver xdrv[string range $control 1 end] $west $row

        # driver lines up to the bit's lower edge
        set top [expr {$row + $driver(top) - 0.5}]
        foreach net $driver(outputs) {
            set pin [expr {$west + $::driver_pin($net)}]
            arect m3 [expr {$pin - 0.2}] $top [expr {$pin + 0.2}] $low
        }
        lassign $riser(vdd) x1 x2
        arect m2 [expr {$west + $x1}] $top [expr {$west + $x2}] $low

        # the delay's output to the NOR's delayed input
        lassign $::driver_track(delayed) dx dy
        lassign $::driver_track(late) lx ly
        arect m4 [expr {$west + $dx}] [expr {$row + $dy - 0.2}] [expr {$west + $dx + 0.6}] [expr {$row + $ly + 0.2}]

        # vss rail down to the bus
        arect m5 [expr {$east - 1.0 - $strap_width}] [expr {$row - 1.0}] [expr {$east - 1.0}] [expr {$rail_low + 1.0}]

        # line joined across the gap from the bit before
        if {$previous ne ""} {
            arect m5 [expr {$previous - 0.8}] $out_low [expr {$west + 0.8}] $in_high
        }
        set previous $east

        lassign $::driver_track(in) ix iy
        apin $control m4 [expr {$west + $ix}] [expr {$row + $iy - 0.2}] [expr {$west + $ix + 0.6}] [expr {$row + $iy + 0.2}]
    }

    # supplies: vss bus under the driver row on met1 to met5, vdd on the drivers' met1 rail
    astack m1 m5 $core_west [expr {$row - 2.0}] $core_east [expr {$row - 0.3}]
    arect m1 $core_west [expr {$row - 2.0}] $core_east [expr {$row + 0.5}]
    set vdd_y [expr {$row + $driver(vdd_y)}]
    arect m1 $core_west $vdd_y $core_east [expr {$vdd_y + 1.0}]

    apin rfc m5 $core_west $in_low [expr {$core_west + 1.6}] $in_high
    apin com m5 [expr {$core_east - 1.6}] $out_low $core_east $out_high
    apin vdd m1 $core_west $vdd_y [expr {$core_west + 2.0}] [expr {$vdd_y + 1.0}]
    apin vss m5 $core_west [expr {$row - 2.0}] [expr {$core_west + 2.0}] [expr {$row - 0.3}]
    finish $name
}

# mag/tr_switch.tcl sources the procedures above and draws cells of its own
if {[info exists procedures_only]} { return }

# ------------------------------------------------------------------------------
# Bits
# ------------------------------------------------------------------------------

drc off
snap internal
file mkdir $out/mag $out/gds
cd $out/mag

# Magic would load an old cell of the same name and draw over it
foreach old [glob -nocomplain *.mag] { file delete $old }

driver_cell driver
set bit_half [expr {$driver(width) / 2.0 + 0.1}]
pi_bit bit_pi8 pi8
pi_bit bit_pi4 pi4
t_bit bit_t2 t2
t_bit bit_t1 t1
t_bit bit_t0p5 t0p5
core atten_core
write_gds

quit -noprompt
