# ------------------------------------------------------------------------------
# tr_switch.tcl   Magic layout of the T/R switch
# ------------------------------------------------------------------------------

set procedures_only 1
source [file join [file dirname [info script]] atten_core.tcl]

# ------------------------------------------------------------------------------
# SPDT sizes, as in the schematic
# ------------------------------------------------------------------------------

# FETs: width, fingers, gate resistor length, body resistor length (um)
set spdt(series)    {400.0  80   5.2   41.0}
set spdt(shunt)     {120.0  24  19.2   41.0}

# Control buses below the resistors, then the driver's room above the vss rail,
# which the drawn driver sets (um). Each side's series and shunt buses run in
# from its FETs to the middle.
set bus_gap         1.0
set bus_pitch       1.2
set bus_end         1.0

# ------------------------------------------------------------------------------
# SPDT: one row of FETs under the line, resistors and controls below
# ------------------------------------------------------------------------------

# From COM outward on each side: series1, series2, shunt1 and shunt2, every one
# on y = 0 and mirrored in turn, so that the line alternates between the upper
# and the lower band strips. COM, TX and RX lie on the upper strips, the series
# and shunt mid nodes on the lower ones, and shunt2's far band drops to the vss
# rail on met5.

# met5 from one band pad to the next on the upper (1) or lower (-1) strips
proc joint {p q level} {
    lassign $p x1 y
    lassign $q x2
    if {$level > 0} {
        arect m5 $x1 [expr {$y - 0.8}] $x2 [expr {$y - 0.8 + $::line_width}]
    } else {
        arect m5 $x1 [expr {$y + 0.8 - $::line_width}] $x2 [expr {$y + 0.8}]
    }
}

proc spdt_cell {name} {
    global spdt deep_space line_width rail_width bus_gap bus_pitch bus_end driver_room
    set ::drawing $name
    load $name

    set se [plan $spdt(series)]
    set sh [plan $spdt(shunt)]
    set edge_se [dict get $se edge_x]
    set edge_sh [dict get $sh edge_x]

    # centres from COM outward
    set x(series1) [expr {[dict get $se dnw_x] + $deep_space / 2.0}]
    set x(series2) [expr {$x(series1) + 2.0 * [dict get $se dnw_x] + $deep_space}]
    set x(shunt1)  [expr {$x(series2) + [dict get $se dnw_x] + $deep_space + [dict get $sh dnw_x]}]
    set x(shunt2)  [expr {$x(shunt1) + 2.0 * [dict get $sh dnw_x] + $deep_space}]
    set outer [expr {$x(shunt2) + $edge_sh + 2.2}]
    set west -$outer
    set east $outer

    # devices, TX side at -x
    set bottom 0.0
    foreach side {tx rx} m {1 -1} {
        foreach part {series1 series2 shunt1 shunt2} flip {-1 1 -1 1} {
            set sizes [expr {[string match series* $part] ? $spdt(series) : $spdt(shunt)}]
            frame [expr {-$m * $x($part)}] 0 [expr {$m * $flip}]
            set fet($side,$part) [rf_fet $sizes ${side}_${part}_body below]
            set bottom [expr {min($bottom, [dict get $fet($side,$part) below])}]
        }
    }
    set above [dict get $fet(tx,series1) above]

    set track(series) [expr {$bottom - $bus_gap}]
    set track(shunt) [expr {$track(series) - $bus_pitch}]
    set room_top [expr {$track(shunt) - $bus_gap}]
    set vss_y [expr {$room_top - $driver_room - $rail_width / 2.0}]
    set rail_low [expr {$vss_y - $rail_width / 2.0}]
    set rail_high [expr {$vss_y + $rail_width / 2.0}]
    set top [expr {$above + 1.25}]

    # line: COM between the series1 pair, TX and RX between series2 and shunt1
    joint [dict get $fet(tx,series1) a] [dict get $fet(rx,series1) a] 1
    foreach side {tx rx} m {1 -1} {
        joint [dict get $fet($side,series1) b] [dict get $fet($side,series2) b] -1
        joint [dict get $fet($side,shunt1) a] [dict get $fet($side,series2) a] 1
        set end [expr {-$m * ($x(shunt1) - $edge_sh)}]
        joint [dict get $fet($side,shunt1) b] [dict get $fet($side,shunt2) b] -1
        set port($side) [list $end [expr {$end + $m * 1.6}]]

        # shunt2's far band to the rail, clear of its other band's strip
        lassign [dict get $fet($side,shunt2) a] ax ay
        arect m5 [expr {$ax - $m * 2.0}] $rail_low [expr {$ax - $m * 0.2}] [expr {$ay + 0.8}]
    }
    set half [expr {$line_width / 2.0}]
    arect m5 -$half 0.8 $half $top

    # vss rail of substrate taps and met1 to met5
    arect m1 $west [expr {$rail_low - 0.7}] $east $rail_high
    astack m1 m5 $west $rail_low $east $rail_high
    ptap $west [expr {$rail_low - 0.6}] $east [expr {$rail_low - 0.43}]

    # gates down to their bus on met3, bodies down to the rail
    foreach side {tx rx} m {1 -1} {
        foreach kind {series shunt} control [list ${side}_on ${side}_shunt_on] {
            set y $track($kind)
            set far 0.0
            foreach part [list ${kind}1 ${kind}2] {
                set point [dict get $fet($side,$part) control]
                tap_up $point m3
                lassign $point px py
                arect m3 [expr {$px - 0.3}] [expr {$y - 0.3}] [expr {$px + 0.3}] $py
                via2_at $px $y
                set far [expr {max($far, abs($px))}]
            }
            arect m2 [expr {-$m * ($far + 0.25)}] [expr {$y - 0.25}] [expr {-$m * $bus_end}] [expr {$y + 0.25}]
            lappend pins $control m2 [expr {-$m * ($bus_end + 0.6)}] [expr {$y - 0.25}] [expr {-$m * $bus_end}] [expr {$y + 0.25}]
        }
    }
    foreach key [array names fet] {
        set point [dict get $fet($key) ground]
        tap_up $point m3
        lassign $point px py
        arect m3 [expr {$px - 0.3}] $rail_low [expr {$px + 0.3}] $py
    }

    # vdd: every n-tap ring up to one met2 line above the row
    foreach key [array names fet] {
        lassign [dict get $fet($key) vdd] px py
        set reach [dict get $fet($key) vdd_x]
        astack m1 m2 [expr {$px - $reach}] [expr {$py - 0.25}] [expr {$px + $reach}] [expr {$py + 0.25}]
        arect m2 [expr {$px - 0.25}] $py [expr {$px + 0.25}] $above
    }
    arect m2 $west [expr {$above - 0.25}] $east [expr {$above + 0.25}]

    set line_low [expr {[lindex [dict get $fet(tx,series2) a] 1] - 0.8}]
    set line_high [expr {$line_low + $line_width}]
    foreach {pin layer x1 y1 x2 y2} $pins {
        apin $pin $layer $x1 $y1 $x2 $y2
    }
    set ::ports($name) [list \
        com m5 -$half [expr {$top - 1.6}] $half $top \
        tx  m5 [lindex $port(tx) 0] $line_low [lindex $port(tx) 1] $line_high \
        rx  m5 [lindex $port(rx) 0] $line_low [lindex $port(rx) 1] $line_high \
        vdd m2 $west [expr {$above - 0.25}] [expr {$west + 2.0}] [expr {$above + 0.25}] \
        vss m5 $west $rail_low [expr {$west + 2.0}] $rail_high]
    foreach {pin layer x1 y1 x2 y2} $::ports($name) {
        apin $pin $layer $x1 $y1 $x2 $y2
    }
    set ::room($name) [list $rail_high $track(series) $track(shunt) $above]
    finish $name
}

# ------------------------------------------------------------------------------
# tr_driver: gates in columns, joined through a channel of met4 tracks
# ------------------------------------------------------------------------------

# Columns from west to east, as in the schematic:
#   inv  pfet nfet in out         a CMOS inverter, each FET as {width fingers}
#   nand pfet nfet a b out        two columns, a on the upper nfet of the stack
#   res  length segments a b      res_high_po 0.35 um wide, folded
set tr_driver(columns) {
    {res  20.0  4 en             tx_shunt_ramp}
    {inv  {18.0 4} {6.0 2}  tx_shunt_ramp  tx_shunt_on}
    {res  50.0 10 tx_on          tx_replica}
    {inv  {1.0 1} {40.0 8}  tx_replica     tx_off}
    {res  20.0  4 tx_on_b        tx_ramp}
    {inv  {18.0 4} {6.0 2}  tx_ramp        tx_on}
    {nand {2.0 1} {2.0 1}   en rx_off      tx_on_b}
    {inv  {2.0 1} {1.0 1}   tx_en          en_b}
    {inv  {2.0 1} {1.0 1}   en_b           en}
    {nand {2.0 1} {2.0 1}   en_b tx_off    rx_on_b}
    {inv  {18.0 4} {6.0 2}  rx_ramp        rx_on}
    {res  20.0  4 rx_on_b        rx_ramp}
    {inv  {1.0 1} {40.0 8}  rx_replica     rx_off}
    {res  50.0 10 rx_on          rx_replica}
    {inv  {18.0 4} {6.0 2}  rx_shunt_ramp  rx_shunt_on}
    {res  20.0  4 en_b           rx_shunt_ramp}
}

# Nets that rise to the SPDT's buses, and the input
set tr_driver(outputs)      {tx_on tx_shunt_on rx_on rx_shunt_on}
set tr_driver(input)        tx_en

set tr_driver(column_gap)   0.8
set tr_driver(track_pitch)  0.8

# West and east reach of a column from its centre
proc column_reach {column} {
    lassign $column kind first second
    switch $kind {
        res {
            return [list 0.9 [expr {($second - 1) * $::segment_pitch + 0.9}]]
        }
        inv {
            set first [expr {min([fet_first $first], [fet_first $second])}]
            return [list [expr {-$first + 0.64}] [expr {-$first + 0.2}]]
        }
        nand {
            set first [expr {min([fet_first $first], [fet_first $second])}]
            return [list [expr {-$first + 0.64}] [expr {-3.0 * $first + 1.4}]]
        }
    }
}

# The driver is drawn centred on x = 0 with its vss rail at y = 0 to 1. Every
# net meets the channel between the nfet and pfet rows at a gate bar (met1), a
# drain column or a resistor's riser (met2), and each net with more than one
# such point gets a met4 track, packed from the left edge.
proc tr_driver_cell {name} {
    global tr_driver
    set ::drawing $name
    load $name

    # rows of the nfets and resistors
    set reach 0.0
    set pfet_reach 0.0
    foreach column $tr_driver(columns) {
        lassign $column kind first second
        if {$kind eq "res"} {
            lassign [resistor_segments $column] count piece
            set reach [expr {max($reach, $piece / 2.0 + 2.3)}]
        } else {
            set reach [expr {max($reach, [fet_half $second] + 0.39)}]
            set pfet_reach [expr {max($pfet_reach, [fet_half $first] + 0.39)}]
        }
    }
    set ny [snap5 [expr {1.6 + $reach}]]
    set channel [snap5 [expr {$ny + $reach + 0.6}]]

    # column centres
    set cursor 0.0
    set centres {}
    foreach column $tr_driver(columns) {
        lassign [column_reach $column] west east
        lappend centres [expr {$cursor + $west}]
        set cursor [expr {$cursor + $west + $east + $tr_driver(column_gap)}]
    }
    set width [expr {$cursor - $tr_driver(column_gap)}]
    set centres [lmap x $centres {snap5 [expr {$x - $width / 2.0}]}]
    set west [snap5 [expr {-$width / 2.0 - 0.6}]]
    set east [snap5 [expr {$width / 2.0 + 0.6}]]

    # nfets and resistors; pairs hold what the pfet row needs of each column
    set points {}
    set pairs {}
    set risers {}
    foreach column $tr_driver(columns) x $centres {
        lassign $column kind first second
        switch $kind {
            inv {
                lassign $column kind pfet nfet in out
                set bar [expr {$x + min([fet_first $pfet], [fet_first $nfet]) - 0.64}]
                set n [driver_fet nfet $nfet $x $ny 1 $bar]
                to_rail [dict get $n source] 0.0
                set column_x [expr {[lindex $pfet 1] == 1 || [lindex $nfet 1] == 1 ? $x + 0.24 : $x}]
                lappend pairs [list $x $pfet $nfet $bar $column_x $n]
                lappend points [list $in [expr {$bar + 0.125}] m1] [list $out $column_x m2]
                set drain_x($out) $column_x
            }
            nand {
                lassign $column kind pfet nfet a b out
                set bar [expr {$x + min([fet_first $pfet], [fet_first $nfet]) - 0.64}]
                set x2 [snap5 [expr {$x - 2.0 * [fet_first $nfet] + 1.2}]]
                set bar2 [expr {$bar + $x2 - $x}]
                set upper [driver_fet nfet $nfet $x $ny 1 $bar]
                set lower [driver_fet nfet $nfet $x2 $ny 1 $bar2]
                to_rail [dict get $lower source] 0.0
                lappend pairs [list $x $pfet $nfet $bar [expr {$x + 0.24}] $upper] [list $x2 $pfet $nfet $bar2 "" $lower]
                lappend points [list $a [expr {$bar + 0.125}] m1] [list $b [expr {$bar2 + 0.125}] m1] \
                    [list $out [expr {$x + 0.24}] m2]
                set drain_x($out) [expr {$x + 0.24}]

                # stack node: the upper nfet's source to the lower one's drain on met3
                lassign [box_centre [dict get $upper source]] sx sy
                lassign [box_centre [dict get $lower drain]] dx dy
                via2_at $sx $sy
                via2_at $dx $dy
                arect m3 [expr {$sx - 0.3}] [expr {$sy - 0.3}] [expr {$sx + 0.3}] [expr {$dy + 0.3}]
                arect m3 [expr {$sx - 0.3}] [expr {$dy - 0.3}] [expr {$dx + 0.3}] [expr {$dy + 0.3}]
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
                    lappend points [list $net $end m2]
                    lappend risers [list $end $low $net]
                }
            }
        }
    }

    # tracks: nets by their west end, each on the lowest free track
    foreach point $points {
        lassign $point net x
        lappend at($net) $x
    }
    set input $tr_driver(input)
    lappend at($input) [expr {[lindex $at($input) 0] - 2.0}]
    set order {}
    foreach net [array names at] {
        if {[llength $at($net)] > 1} {
            lappend order [list $net [tcl::mathfunc::min {*}$at($net)] [tcl::mathfunc::max {*}$at($net)]]
        }
    }
    set ends {}
    foreach entry [lsort -real -index 1 $order] {
        lassign $entry net low high
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] > $low - 1.0} { incr index }
        if {$index == [llength $ends]} { lappend ends $high } else { lset ends $index $high }
        set track($net) [snap5 [expr {$channel + 0.4 + $index * $tr_driver(track_pitch)}]]
        arect m4 [expr {$low - 0.3}] [expr {$track($net) - 0.2}] [expr {$high + 0.3}] [expr {$track($net) + 0.2}]
    }
    set channel_top [expr {$channel + 0.4 + [llength $ends] * $tr_driver(track_pitch)}]
    set py [snap5 [expr {$channel_top + $pfet_reach}]]
    set vdd_y [snap5 [expr {$py + $pfet_reach + 0.3}]]
    set top [expr {$vdd_y + 1.4}]

    # pfets, gate bars and drain columns
    foreach pair $pairs {
        lassign $pair x pfet nfet bar column_x n
        set p [driver_fet pfet $pfet $x $py -1 $bar]
        to_rail [dict get $p source] $vdd_y
        arect m1 $bar [expr {$ny - [fet_half $nfet] - 0.39}] [expr {$bar + 0.25}] [expr {$py + [fet_half $pfet] + 0.39}]
        if {$column_x ne ""} {
            lassign [dict get $n drain] x1 y1
            lassign [dict get $p drain] x1 y2
            arect m2 [expr {$column_x - 0.15}] $y1 [expr {$column_x + 0.15}] $y2
            set upper_drain [dict get $p drain]
        } else {
            # a nand's second pfet drains into the first one's
            lassign [dict get $p drain] x1 y1 x2 y2
            lassign $upper_drain u1 v1 u2 v2
            arect m2 $u1 $y1 $x2 $y2
        }
    }
    foreach riser $risers {
        lassign $riser x low net
        arect m2 [expr {$x - 0.25}] $low [expr {$x + 0.25}] [expr {[info exists track($net)] ? $track($net) : $channel}]
    }

    # stacks where the nets meet their tracks
    foreach point $points {
        lassign $point net x lower
        if {[info exists track($net)]} {
            channel_stack $lower $x $track($net)
        }
    }

    # outputs rise on met3 from their drain columns through the top edge
    foreach net $tr_driver(outputs) {
        set x $drain_x($net)
        if {[info exists track($net)]} {
            set from $track($net)
        } else {
            set from [expr {$channel + 0.4}]
            via2_at $x $from
        }
        arect m3 [expr {$x - 0.2}] $from [expr {$x + 0.2}] $top
        set ::driver_out($net) $x
    }

    # vdd lands from above where no source bar or output rises, near x = 0
    set taken {}
    foreach pair $pairs {
        lassign $pair x pfet
        set reach [expr {-[fet_first $pfet] + 0.17}]
        lappend taken [list [expr {$x - $reach}] [expr {$x + $reach}]]
    }
    foreach net $tr_driver(outputs) {
        set x $::driver_out($net)
        lappend taken [list [expr {$x - 0.2}] [expr {$x + 0.2}]]
    }
    set landing ""
    for {set k 0} {$k <= 48 && $landing eq ""} {incr k} {
        foreach step [list [expr {$k * 0.05}] [expr {-$k * 0.05}]] {
            set free 1
            foreach span $taken {
                lassign $span x1 x2
                if {$step + 0.5 > $x1 && $step - 0.5 < $x2} { set free 0 }
            }
            if {$free && $landing eq ""} { set landing [snap5 $step] }
        }
    }
    if {$landing eq ""} { error "no room for vdd to land on the driver near x = 0" }

    # rails and the n-well of the pfet row
    arect m1 $west 0 $east 1.0
    ptap [expr {$west + 0.6}] 0.33 [expr {$east - 0.6}] 0.67
    arect m1 $west $vdd_y $east [expr {$vdd_y + 1.0}]
    ntap [expr {$west + 0.6}] [expr {$vdd_y + 0.33}] [expr {$east - 0.6}] [expr {$vdd_y + 0.67}]
    arect nwell [expr {$west + 0.2}] $channel_top [expr {$east - 0.2}] [expr {$vdd_y + 1.2}]

    set x [lindex $at($input) end]
    set ::driver_input [list [expr {$x - 0.3}] [expr {$track($input) - 0.2}] [expr {$x + 0.3}] [expr {$track($input) + 0.2}]]
    set ::driver_box [list $west $east $top $vdd_y $landing]
    apin vss m1 $west 0 [expr {$west + 1.0}] 1.0
    apin vdd m1 $west $vdd_y [expr {$west + 1.0}] [expr {$vdd_y + 1.0}]
    apin $input m4 {*}$::driver_input
    foreach net $tr_driver(outputs) {
        set x $::driver_out($net)
        apin $net m3 [expr {$x - 0.2}] [expr {$top - 0.5}] [expr {$x + 0.2}] $top
    }
    finish $name
}

# ------------------------------------------------------------------------------
# tr_switch: the SPDT with its driver in the room below the control buses
# ------------------------------------------------------------------------------

# The driver's vss rail sits on the SPDT's rail, and vdd comes down on met4
# between the two series1 FETs from the line above the row. The driver's
# outputs rise on met3 to the buses.
proc tr_switch_cell {name} {
    global tr_driver
    set ::drawing $name
    load $name
    lassign $::room(spdt) rail_high series shunt above
    lassign $::driver_box west east top vdd_y landing

    # the driver's sources meet the SPDT's rail on met2, and the two rails overlap on met1
    set y0 [expr {$rail_high - 0.2}]
    use spdt xsw 0 0
    use tr_driver xdrv 0 $y0

    foreach net $tr_driver(outputs) {
        set x $::driver_out($net)
        set y [expr {[string match *shunt* $net] ? $shunt : $series}]
        arect m3 [expr {$x - 0.2}] [expr {$y0 + $top - 0.5}] [expr {$x + 0.2}] [expr {$y + 0.3}]
        via2_at $x $y
    }

    # vdd from the line above the row to the driver's rail
    set rail_vdd [expr {$y0 + $vdd_y}]
    set x1 [expr {$landing - 0.3}]
    set x2 [expr {$landing + 0.3}]
    astack m1 m4 $x1 [expr {$rail_vdd + 0.2}] $x2 [expr {$rail_vdd + 0.8}]
    arect m4 $x1 [expr {$rail_vdd + 0.2}] $x2 [expr {$above + 0.25}]
    astack m2 m4 $x1 [expr {$above - 0.25}] $x2 [expr {$above + 0.25}]

    foreach {pin layer x1 y1 x2 y2} $::ports(spdt) {
        apin $pin $layer $x1 $y1 $x2 $y2
    }
    lassign $::driver_input x1 y1 x2 y2
    apin $tr_driver(input) m4 $x1 [expr {$y1 + $y0}] $x2 [expr {$y2 + $y0}]
    finish $name
}

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

drc off
snap internal
file mkdir $out/mag/tr_switch $out/gds
cd $out/mag/tr_switch

# Magic would load an old cell of the same name and draw over it
foreach old [glob -nocomplain *.mag] { file delete $old }

tr_driver_cell tr_driver
set driver_room [expr {[lindex $driver_box 2] + 0.5}]
spdt_cell spdt
tr_switch_cell tr_switch
write_gds ../../gds

quit -noprompt
