# ------------------------------------------------------------------------------
# switch_study.tcl   One shunt switch FET of the SPDT, drawn alone
# ------------------------------------------------------------------------------

set out      [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/study"}]
set top      switch_study

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

set fet_width        120.0
set fet_fingers      24
set gate_res_length  19.2
set body_res_length  41.0

# p-tap guard to n-well, n-well ring inside and outside the deep n-well edge
set tap_to_nwell     0.34
set ring_inside      1.10
set ring_outside     0.40

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# ------------------------------------------------------------------------------
# Devices, each in a cell of its own at its origin
# ------------------------------------------------------------------------------

drc off
snap internal
cd $out/mag

# Magic would load an old cell of the same name and draw over it
foreach old [glob -nocomplain *.mag] { file delete $old }

load switch_fet_core
set fet [sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
    [list w [expr {$fet_width / $fet_fingers}] l 0.15 nf $fet_fingers guard 1 viagr 100]]]
save switch_fet_core

load gate_res
sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
    [list w 0.35 l $gate_res_length guard 0]]
save gate_res

load body_res
sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
    [list w 0.35 l $body_res_length guard 1 viagt 100]]
save body_res

# ------------------------------------------------------------------------------
# Switch cell: FET, straps, isolated p-well
# ------------------------------------------------------------------------------

load switch_fet
place switch_fet_core 0 0

# The generator's guard ring and finger pitch, as drawn for L = 0.15
set pitch   0.48
set half_w  [expr {$fet_width / $fet_fingers / 2.0}]
set first   [expr {-($fet_fingers / 2.0) * $pitch}]
set guard_x [expr {($fet_fingers / 2.0) * $pitch + 0.655}]
set guard_y [expr {$half_w + 0.87}]

# gate rows joined over the left side of the guard ring
set row [expr {$half_w + 0.275}]
rect m1 [expr {-$guard_x - 0.025}] [expr {$row - 0.115}] [expr {-$first + 0.14}] [expr {$row + 0.115}]
rect m1 [expr {-$guard_x - 0.025}] [expr {-$row - 0.115}] [expr {-$first + 0.14}] [expr {-$row + 0.115}]
rect m1 [expr {-$guard_x - 0.025}] [expr {-$row - 0.115}] [expr {-$guard_x + 0.275}] [expr {$row + 0.115}]

# even diffusion stripes to the upper m2 band, odd ones to the lower
set band_in  0.20
set band_out [expr {$half_w - 0.10}]
for {set k 0} {$k <= $fet_fingers} {incr k} {
    set x [expr {$first + $k * $pitch}]
    if {$k % 2 == 0} {
        rect via1 [expr {$x - 0.13}] [expr {$band_in + 0.1}] [expr {$x + 0.13}] [expr {$band_out - 0.1}]
    } else {
        rect via1 [expr {$x - 0.13}] [expr {-$band_out + 0.1}] [expr {$x + 0.13}] [expr {-$band_in - 0.1}]
    }
}

# p-well hole in the n-well ring, over deep n-well
set hole_x [expr {$guard_x + $tap_to_nwell}]
set hole_y [expr {$guard_y + $tap_to_nwell}]
set dnw_x  [expr {$hole_x + $ring_inside}]
set dnw_y  [expr {$hole_y + $ring_inside}]
set edge_x [expr {$dnw_x + $ring_outside}]
set edge_y [expr {$dnw_y + $ring_outside}]

# n-tap ring in the middle of the n-well ring, on metal at its top side.
# The generator fills the whole ring with its well, so the wells are painted after it.
set tap_x [expr {2.0 * ($hole_x + $ring_inside / 2.0)}]
set tap_y [expr {2.0 * ($hole_y + $ring_inside / 2.0)}]
box values 0 0 0 0
sky130::guard_ring $tap_x $tap_y [dict merge $sky130::ruleset \
    {plus_diff_type nsd plus_contact_type nsc sub_type nwell guard_sub_surround 0 viagt 100}]

rect dnwell -$dnw_x -$dnw_y $dnw_x $dnw_y
rect nwell -$edge_x -$edge_y $edge_x $edge_y
box values -${hole_x}um -${hole_y}um ${hole_x}um ${hole_y}um
erase nwell
paint pwell

# bands out to the sides, and the gate and body out at the middle
rect m2 [expr {-$edge_x}] $band_in [expr {-$first + 0.2}] $band_out
rect m2 [expr {$first - 0.2}] -$band_out $edge_x -$band_in
rect m1 -$edge_x -0.15 [expr {-$guard_x + 0.275}] 0.15
rect m1 [expr {$guard_x - 0.2}] -0.15 $edge_x 0.15

puts "WELL hole [expr {2 * $hole_x}] x [expr {2 * $hole_y}] deep [expr {2 * $dnw_x}] x [expr {2 * $dnw_y}]"
save switch_fet

# ------------------------------------------------------------------------------
# Top cell: switch, gate and body resistors, ports
# ------------------------------------------------------------------------------

load $top
place switch_fet 0 0

set gate_x [expr {-$edge_x - 3.0}]
set body_x [expr {$edge_x + 3.0}]
set gate_y [expr {$gate_res_length / 2.0 + 1.0}]
set body_y [expr {$body_res_length / 2.0 + 1.0}]
place gate_res $gate_x $gate_y
place body_res $body_x $body_y

# gate resistor's lower end to the switch, upper end is the gate port
rect m1 [expr {$gate_x - 0.125}] -0.15 -$edge_x 0.15
set end [expr {$gate_y + $gate_res_length / 2.0}]
pin g m1 [expr {$gate_x - 0.125}] [expr {$end - 0.055}] [expr {$gate_x + 0.125}] [expr {$end + 2.05}]

# body resistor from the p-tap to its guard ring, which is vss
rect m1 $edge_x -0.15 [expr {$body_x + 0.125}] 0.15
set end [expr {$body_y + $body_res_length / 2.0}]
rect m1 [expr {$body_x - 0.125}] [expr {$end + 2.0}] [expr {$body_x + 0.125}] [expr {$end + 2.6}]
pin vss m1 [expr {$body_x - 0.715}] [expr {$end + 2.53}] [expr {$body_x + 0.715}] [expr {$end + 2.76}]

pin d m2 [expr {-$edge_x}] $band_in [expr {-$edge_x + 0.5}] $band_out
pin s m2 [expr {$edge_x - 0.5}] -$band_out $edge_x -$band_in
# The body is named in its own well, where scripts/junctions.py looks for it
box values [expr {$guard_x - 0.2}]um -0.15um [expr {$guard_x + 0.2}]um 0.15um
label body c m1

pin vdd m1 [expr {-$tap_x / 2.0}] [expr {$tap_y / 2.0 - 0.115}] [expr {$tap_x / 2.0}] [expr {$tap_y / 2.0 + 0.115}]

select top cell
save $top
gds write ../gds/$top.gds
quit -noprompt
