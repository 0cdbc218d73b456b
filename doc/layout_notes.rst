.. ----------------------------------------------------------------------------
.. layout_notes.rst   Drawn bits, well junctions and wiring resistance
.. ----------------------------------------------------------------------------

1 Layout notes
==============

The bits are drawn by mag/atten_core.tcl, a Magic script that places the kit's generated devices and paints the wells, straps and routes between them (``make layout`` writes build/mag and build/gds, and build/lvs holds each drawn cell's LVS netlist). Every RF FET sits in its own p-well, which is ringed by n-well over deep n-well and tied to vdd through an n-tap ring. Its gate resistor lies folded in series at one side and its body resistor at the other. The line runs on met5, each FET's bands are stacked from met2 to met4, and every met4 to met5 join holds three via4 cuts. Each n-tap ring rises to a met2 line above its switch, and those lines meet in a vdd column at the west edge. Under each bit's rails a row holds the speed-up switches across its gate resistors, and its gate driver lies below that row.

1.1 Well junctions
------------------

Magic's sky130A technology extracts no p-well to deep n-well junction. It only puts 120 aF/um2 (defaultoverlap pwell dnwell) from each isolated p-well to the deep n-well net, over the whole hole in the n-well ring. The LVS netlist of a drawn cell therefore holds no pw2dn diode (build/lvs strips them and the wire loads from the xschem netlist), and scripts/junctions.py makes the netlist for simulation from Magic's. It finds each hole of the n-well ring in the deep n-well, names its body net from the label that the layout puts on the body strip inside it, and adds a pw2dn diode from that body to vdd with the hole's area and perimeter. The 120 aF/um2 of the hole is taken out of the body's capacitor to vdd, so the well is counted once. The script fails when a hole holds no body label, and when that capacitor is smaller than the well's share, which is what a deep n-well left floating gives.

The following table gives the switch FET of the study (mag/switch_study.tcl, nfet_01v8 W = 120 um, 24 fingers) as extracted.

=================================  ======================  ===========================
Quantity                           Value                   Source
=================================  ======================  ===========================
p-well hole                        13.51 x 7.42 um         drawn
pw2dn area and perimeter           100.24 um2, 41.86 um    scripts/junctions.py
Magic's body to vdd capacitance    14.09 fF                signoff extract
of which the well overlap          12.03 fF                120 aF/um2 x 100.24 um2
left after the diode is added      2.06 fF                 scripts/junctions.py
=================================  ======================  ===========================

The well overlap was confirmed by widening the hole by 2 um each way, which raised the body's capacitance by 5.52 fF against 5.50 fF from 120 aF/um2.

1.2 What sign-off accepts
-------------------------

signoff judges a cell of kind analog on Magic's extraction or on the project's own netlist given as ``extracted``, and either must match the cell's schematic. The diode cannot be in both. The next table lists the cases tried on the study FET.

==============================  ==================================  ==============================================================================
Schematic                       Simulated netlist                   Outcome
==============================  ==================================  ==============================================================================
without diode                   Magic's                             drc, lvs and pex pass, and the junction is missing
with diode                      Magic's                             lvs fails: 0 in the layout, 1 in the schematic
without diode                   ``extracted``, with the diode       pex fails: not an extraction of this cell, 1 in the layout, 0 in the schematic
with diode                      ``extracted``, with the diode       pex passes, lvs fails as above
without diode                   ``extracted``, own D model          pex fails: DJ0 is no kit device, resistor or capacitor
==============================  ==================================  ==============================================================================

A configuration of kind models takes ``netlist = "..."`` on a ``[[cell]]`` and includes that file as it is, with no comparison, and kind analog refuses the key. netgen with the kit's setup (sky130A_setup.tcl) neither knows nor ignores the pw2dn subcircuit: it makes a placeholder cell and reports 3 devices against 4 and 6 nets against 7.

1.3 bit_pi8 as drawn
--------------------

bit_pi8 is clean in KLayout's and Magic's rules and matches its schematic less the diodes and the two wire loads (27 devices, 6 ports). The following table gives its figures from signoff.

=========================================  ===========================
Figure                                     Value
=========================================  ===========================
area                                       4673.9 um2 (64.3 x 72.7 um)
wiring capacitance (bit_pi8.wiring_fF)     421.4 fF
of it, in to out                           21.8 fF
of it, in and out to every other net       30.8 fF, 29.2 fF
of it, vdd to vss                          97.1 fF
=========================================  ===========================

The drawn wells are smaller than the schematic's diodes assume, as the next table shows, so the schematic should take the drawn sizes at the next fit.

==================  ===================  ===================
Body                Drawn area, perim    Schematic
==================  ===================  ===================
series_body         153.5 um2, 56.2 um   180.9 um2, 58.9 um
track_body          37.6 um2, 25.2 um    51.8 um2, 29.5 um
shunt bodies        34.1 um2, 23.8 um    47.7 um2, 28.1 um
==================  ===================  ===================

1.4 Wiring resistance
---------------------

``make branch-run`` extracts every drawn bit with resistance (runs/branch_extract.toml, ``parasitics = "rc"``), and scripts/branch_resistance.py solves each net's wires between its RF terminals (drain and source of each FET, both ends of each bank unit and MIM, and the port), with the terminals of one device shorted together. It fits a star to those resistances and puts each arm in series with its terminal in the bit's simulation netlist. The figures include the contacts to diffusion (185 ohm per licon in the technology file), local interconnect and the diffusion under the contacts, as well as metal and vias. Which part of the contact resistance the kit's FET models already hold was not settled, so the figures are an upper bound on what the schematic lacks. The next table sums them along each branch.

==========  ==============  ==============  ==============
Bit         Ms, port to     Series arm      Each shunt arm,
            port (ohm)      (ohm)           line to vss (ohm)
==========  ==============  ==============  ==============
bit_t0p5    2.95            4.03            13.7
bit_pi4     3.38            8.25            47.7
bit_t1      4.13            4.32            47.5
bit_pi8     4.24            13.3            23.4
bit_t2      2.85            5.27            47.4
==========  ==============  ==============  ==============

The reference path through the five Ms thus carries 17.6 ohm, almost all of it licon and local interconnect at the 5 um fingers, and the shunt arms of the 20 um shunt FETs about 47 ohm. The rows that this moves are recorded in doc/design_notes.rst.

1.5 Bits at the current sizes
-----------------------------

All five bits and the gate driver are clean in both rule decks and match their LVS netlists. Each was checked alone with a scratch configuration of kind analog (``signoff run CONFIG --only drc,lvs``). The next table gives their areas, each bit with its row of speed-up switches (section 1.7).

==========  ==========  =====================
Cell        Area (um2)  Size (um)
==========  ==========  =====================
bit_pi8     7934.4      80.75 x 97.96
bit_pi4     8677.0      86.08 x 100.51
bit_t2      7604.3      80.75 x 93.88
bit_t1      8904.1      90.00 x 98.66
bit_t0p5    10651.1     109.20 x 97.32
driver      2052.7      80.31 x 25.56
==========  ==========  =====================

bit_pi8 and bit_t2 are widened to the driver's width, so that each driver lies under its own bit, and their line runs 8.4 um and 4.6 um longer at each end. Every switch carries met5 over each band for the band's whole length, with via4 all along, and the bands stand 1.2 um apart. The line's outer edge lines up with the met5 strip of its own side, so that the line stays 1.6 um from the strip of the other side. The next table gives the wiring capacitance of the line ports from signoff's extraction of each bit alone, with the figures before the switches were drawn.

==========  ============================  ==========  ============================
Bit         in, out to other nets (fF)    in to out   before (fF)
==========  ============================  ==========  ============================
bit_pi8     35.5, 33.0                    21.7 fF     30.8, 29.2 and 21.8
bit_pi4     40.6, 40.0                    28.4 fF     38.5, 38.6 and 28.5
bit_t2      69.1, 67.7                    37.5 fF     68.3, 67.2 and 37.5
==========  ============================  ==========  ============================

About 0.15 fF per um of Ms width (15.4 fF for W = 100 um) lies between the generator's own li and met1 stripes, so in to out cannot fall below that with these cells.

In bit_t0p5 the 400 um Mt pushes the shunt arm's feed out past the inner bands, so the mid strap is widened over the feed.

1.6 Gate driver
---------------

The driver (xschem/driver.sch) holds 26 FETs and two res_high_po resistors in one row of gate columns, drawn in the same way as the T/R switch's driver (section 1.12). Each column stands a pfet over an nfet on one met1 gate bar. The nfets sit on the substrate above a vss rail of substrate taps, and the pfets share one n-well under an n-tap vdd rail. Every net that joins two or more columns runs on a met4 track in the channel between the two rows. Drains meet the channel on met2, and a source off its rail (in the series stacks of the NOR and of the kick XOR) goes west on met3 to a lane of its own beside its gate bar. R1 (31.9 um in 8 segments) and R2 (13.8 um in 4) stand folded in the nfet row, as do the two gate capacitors (nfet_01v8 of W 8 and L 4 um, one finger each), whose source, drain and body go to the vss rail. The driver measures 80.31 by 25.56 um, where the former two inverters took 9.0 by 13.0 um.

The following table gives the driver's pins, with x from its west edge.

=========================  =======  ==============================================
Pin                        Layer    Place
=========================  =======  ==============================================
att_b, att, kick, kick_b   met3     top edge, x = 31.82, 39.87, 71.90 and 79.51
vdd                        met2     top edge, x = 0.20 to 0.80
in, delayed, late          met4     west ends of the three lowest tracks
vss                        met1     rail along the lower edge
=========================  =======  ==============================================

The delay's output (delayed) and the NOR's delayed input (late) are ports of their own, which only the level above joins (section 1.8). Their tracks run out to the west edge, late and in from x = 0.3 um and delayed from x = 1.6 um, so a strap at x = 1.6 um joins delayed to late clear of in.

1.7 Speed-up switches
---------------------

Each switched gate resistor, Ms's and every shunt FET's, has an n and a p switch across it. The switches of a bit stand in a row of their own under the bit's rails, as transmission gates in columns 2.2 um apart from x = 6.3 um of the bit's west edge, Ms's first. The nfets share one p-well in deep n-well, ringed by n-well tied to vdd as the RF FETs are. The pfets share one n-well with an n-tap ring, 4.55 um under the deep n-well (nwell.7 asks 4.5 um), which only R24 ties to vdd. A column's west stripes take the driver's side of Rg (att_b for Ms, att for the shunts) and its east stripes the gate node. R21 to R24 are folded from segments of at most 4.3 um east of the switches, the gate resistors west of the body resistors and the n pair over the p pair.

Each gate node is taken where the gate resistor's first terminal turns into the FET's gate bar. A shunt FET's node drops on met3 through a 1.4 um gap in the met3 of the vss rail, and Ms's node runs west on met4 and down the bit's west margin. Under the rail each node turns east or west on met4 at a level of its own, 0.9 um apart, to its column. att and att_b come up from the driver's pins on met3, run west on met4 in the gap between the two wells, where they tap the columns, and rise in the margin to the att rail and to Ms's gate resistor as before. kick and kick_b come up to R21 and R22 in the same way. The row adds 22.5 to 24.9 um under each bit's rails.

Ms's node line is the longest net of the row and gives each series gate 7.2 to 8.9 fF to vss. With the switches first drawn under the east half of each bit (x = 43.3 um) the line gave 9.8 to 12.2 fF and the return loss was 11.10 dB at ss_hot, and leaving those capacitors out of the extracted netlist gave 11.52 dB. Moving the switches west gave 11.24 dB (sparams bench at ss_hot, all three with l_com at 2.48 nH).

The next table compares each bit's drawn switch wells with the schematic's diodes, from scripts/junctions.py on the extracted core.

==========  =====================  =====================  ===================================
Bit         p-well (um2, um)       n-well (um2, um)       schematic p-well, n-well (um2, um)
==========  =====================  =====================  ===================================
bit_t0p5    31.8, 23.0             56.8, 30.2             27, 36 and 36, 42
bit_pi4     37.8, 29.3             51.6, 32.3             45, 60 and 60, 70
bit_t1      23.0, 20.5             30.9, 23.1             27, 36 and 36, 42
bit_pi8     37.8, 29.3             49.0, 31.9             45, 60 and 60, 70
bit_t2      23.5, 20.6             34.7, 24.2             27, 36 and 36, 42
==========  =====================  =====================  ===================================

The schematic counts a well of its own for each switch, where the drawing shares one well of each type in a bit, so the drawn perimeters are 28 to 54 % shorter.

1.8 atten_core
--------------

The top cell places the bits from RFC to COM in the order bit_t0p5, bit_pi4, bit_t1, bit_pi8, bit_t2, with every Ms centred on y = 0 and 2.0 um between bits. A bit's line leaves at its out side 5.6 um lower than it enters at its in side, so a met5 piece 9.6 um tall joins each pair across the gap. The five drivers form one row 1.5 um below the lowest switch row, each with its west edge on its bit's west edge. att_b, att, kick and kick_b rise on met3 from each driver's top edge to its bit's lower edge, and vdd rises on met2 in the bit's west margin. A met4 strap, 0.6 um wide at x = 1.6 um, joins each driver's delayed and late tracks. The drivers' met1 vdd rails are joined into one vdd rail along the row, and a vss bus of met1 to met5 runs under it. Each bit's vss rail drops to that bus on a 6 um met5 strap at its east end, over its switch row. The instances take the schematic's names (xb0p5, xb4, xb1, xb8, xb2 and xdrv0 to xdrv4), so the flat netlist names each net by its schematic path.

The following table gives the top cell's ports.

==========  =======  =========================================
Port        Layer    Place
==========  =======  =========================================
rfc         met5     west end of the line (bit_t0p5 in)
com         met5     east end of the line (bit_t2 out)
d0 to d4    met4     west end of each driver's in track
vdd         met1     west end of the drivers' vdd rail
vss         met5     west end of the vss bus
==========  =======  =========================================

atten_core is clean in both rule decks and matches build/lvs/atten_core.spice, and ``signoff run signoff/atten_core.toml`` ends in SIGNOFF PASS with the core row at 0.194 dB of RMS amplitude error against 0.4 dB (worst at ss_cold, 0.144 dB at the best corner). The next table gives its figures and the wiring capacitance of the line nodes from ``signoff extract``, each the sum of every extracted capacitor on the node, with those of the drawing before the speed-up switches.

=====================================  ============================  ============================
Figure                                 Value                         Before
=====================================  ============================  ============================
area (atten_core.area_um2)             65359 um2 (453.8 x 143.9)     46623 um2 (428.1 x 108.9)
wiring (atten_core.wiring_fF)          5417.1 fF                     3772.2 fF
rfc                                    167.3 fF                      166.9 fF
n1 (bit_t0p5 to bit_pi4)               235.6 fF                      233.5 fF
n2 (bit_pi4 to bit_t1)                 187.0 fF                      185.4 fF
n3 (bit_t1 to bit_pi8)                 173.0 fF                      168.5 fF
n4 (bit_pi8 to bit_t2)                 162.2 fF                      157.4 fF
com                                    105.2 fF                      104.8 fF
=====================================  ============================  ============================

The path with the extracted core and its junctions (signoff/minstep.toml, l_com at 2.25 nH) gives the figures of the next table, from the sparams and settling benches.

=============================================  ============  ============
Figure                                         tt            ss_hot
=============================================  ============  ============
RMS amplitude error, 32 states                 0.101 dB      0.118 dB
RMS phase error, 32 states                     1.11 deg      0.86 deg
reference-state insertion loss                 3.61 dB       4.70 dB
return loss, every state                       14.09 dB      11.31 dB
largest rise over the ten changes              0.051 dB      0.0015 dB
settling to within 0.1 dB                      10.28 ns      13.43 ns
=============================================  ============  ============

Most of each line node's wiring lies to the mid node of the neighbouring T bit (85.3 fF from n1 to bit_t0p5's mid) and to the next line node, and 8 to 29 fF of it lies to vss. The schematic's wire loads (cw1 to cw4, 7 to 8 fF to vss) are therefore far under what is drawn. Of the area, 22.5 to 24.9 um of height under the bits is the switch rows, and the driver row grew from 13.0 to 25.6 um.

1.9 Junctions of the core
-------------------------

scripts/junctions.py reads body labels through the hierarchy. Magic writes each instance's name as GDS property 61, and a label under an instance is named by its path joined with underscores, as the flat netlist names it (xb1_shunt1_body). With ``--schematic`` it takes the diodes from within the instances of the named cell in the same way.

Magic extracts no junction of the switches' floating n-wells either. It puts 120 aF/um2 from each such well to vss (defaultareacap nwell), and the script treats it as it treats the p-wells. An n-well that touches no deep n-well and holds the label of a pfet body other than vdd gets a ps2dn diode from vss to that body, with the well's area and perimeter, and the well's 120 aF/um2 is taken out of the body's capacitor to vss. The drivers' n-wells hold no such label and get none. A floating well whose label is missing would go unseen, but the schematic's diodes must name exactly the bodies found, so the run then fails. On atten_core each of the 32 isolated p-wells gets its pw2dn and each of the 5 switch n-wells its ps2dn, and all pass the script's checks::

    python3 scripts/junctions.py build/extracted/atten_core.spice build/gds/atten_core.gds atten_core \
        -o build/junctions/atten_core.fingers.spice --schematic build/xschem/atten_core.spice

``make build/junctions/atten_core.spice`` runs it, then merges the fingers of each FET (scripts/fingers.py) into build/junctions/atten_core.spice, the netlist that signoff/minstep.toml simulates.

The drawn holes are up to 31% smaller in area than the schematic's diodes (the 20 um shunt FETs, 29.0 um2 against 42.1 um2). The wide FETs of bit_t0p5 and bit_t1 have longer perimeters than the schematic gives (442.2 um2 and 134.0 um against 428.5 um2 and 82.8 um for a 600 um shunt FET).

1.10 Planted faults
-------------------

tests/faults/missing_ground_via.patch leaves out the via4 row between the source band and the met5 strap of bit_t1's lower shunt FET. The source then floats, the rule decks stay clean, and LVS fails with one nfet source/drain missing from vss.

tests/faults/delay_left_out.patch joins the 8 dB bit's late input to its own pin d4 in place of its delay's output, in spice/atten_core.spice and in the core's strap. The rule decks and LVS stay clean, and the bit goes to bypass without the delay. On a copy of the project with the patch applied, the settling bench gave a rise of 1.05 dB at ss_hot and 0.86 dB at tt, both on 16 to 15, against 0.5 dB, where the design gives 0.0015 and 0.051 dB. signoff/minstep.toml now aims the fault at the glitch row of the carry bench, which runs 16 to 15 alone, and rebuilds only the core's junction netlist for it.

1.11 Traps
----------

A device cell shared between bits is not written whole into the GDS of the second bit, and its resistors then extract as res_generic_po. Each bit therefore owns its device cells (the cell name starts with the bit's name).

A via1 bar on a diffusion stripe must start 0.3 um from the FET's middle. Other ends fall between the generator's contacts, where its met1 is too narrow, and give via.5a errors.

res_high_po lengths are kept on a 0.01 um grid, because the pads of a length between grid steps leave the strap vias off their met1.

Centre distances set to the 6.3 um deep n-well spacing can lose 5 nm to the snap, so the T bit adds 0.02 um.

Magic writes a cell that it has written once in the same session without its resistor layers (rpm), and the resistors then extract as res_generic_po. Every GDS is therefore written at the end of the script by a fresh Magic from the saved cells.

Frame origins are put on the 5 nm grid. An origin between grid points lets the two edges of a 1.6 um met5 gap round apart, which gave met5.2 errors in bit_t0p5.

The reach of a folded resistor is counted to the edge of its rpm (half its length plus 2.3 um). A reach of 2.1 um left the rpm of a shunt FET's gate resistor 0.84 um below R2's in bit_t1, which Magic joins with a 0.13 um sliver (rpm.1a).

The met1 of a tap ring's contacted side stops short of the ring's corner. A strap from the ring's east corner to the switches' body resistors left a gap under 0.14 um (met1.2) and never touched the ring, so LVS found the wells without their resistors. The straps now start at the middle of the ring's side.

The lane of the switches' gate net and that of their body net cross if the gate's lane lies west, and the first layout joined the p gate to R24. Gates take the east lane and bodies the west one.

The unused gate contact of a one-finger switch is under met1's least area (0.083 um2), so its met1 is widened to 0.4 um.

Two gate lines' landing pads 0.8 um apart in y came within 0.23 um of each other where their columns stood close (met3.2, met4.2). The levels are 0.9 um apart.

The line from R22 to kick_b first ran at the resistor's top, inside the gap of the att lines, 0.23 um from att's pad. Each gate resistor's far end is now set by its segment count, R21's at the top and R22's at the bottom.

Magic writes the source area and perimeter of the driver's gate capacitors, whose source, drain and body are all vss, as as=224.6 and ps=1.52976k, and scripts/fingers.py did not read the scale letter. It reads scale letters now.

1.12 T/R switch
---------------

tr_switch (the SPDT and its break-before-make driver) is drawn by mag/tr_switch.tcl, which sources mag/atten_core.tcl for its procedures, stops before that file's own cells, and writes spdt, tr_driver and tr_switch to build/gds (``make layout``). The eight FETs of the SPDT lie in one row under the line, each in its own p-well in deep n-well as in the core. Their gate and body resistors are folded under them, on the side away from the line, where they start from the same gate bar and body strip as in the core. From COM outward each side holds series1, series2, shunt1 and shunt2, mirrored in turn, so the met5 line runs along the upper band strips (COM, TX and RX) and the series and shunt mid nodes lie on the lower ones. Each shunt2 takes its far band down to the vss rail on met5.

Below the resistors each side has a series and a shunt control bus on met2, which the gate resistors reach on met3, and every body resistor drops on met3 to the rail of substrate taps and met1 to met5 at the bottom. The n-tap rings meet one met2 vdd line above the row. The driver stands in the room between the buses and the rail, centred under COM, with its vss rail on the SPDT's. Its gates form columns of a pfet over an nfet, its resistors stand in the nfet row, and every net with more than one pin runs on a met4 track in the channel between the two rows. The four outputs rise on met3 to their buses, and vdd comes down on met4 between the two series1 FETs.

The following table gives the ports of the top cell.

==========  =======  ========================================================
Port        Layer    Place
==========  =======  ========================================================
com         met5     top of the stub above the line, between the series1 FETs
tx, rx      met5     line between series2 and shunt1 of each side
tx_en       met4     input track of the driver
vdd         met2     west end of the vdd line above the row
vss         met5     west end of the rail
==========  =======  ========================================================

tr_switch is clean in KLayout's and Magic's rules and matches build/lvs/tr_switch.spice (54 devices, 6 ports), and ``signoff run signoff/spdt.toml`` ends in SIGNOFF PASS. spdt and tr_driver alone are clean and match their LVS netlists as well (scratch configurations, ``signoff run CONFIG --only drc,lvs``). The next table gives the figures of that run and of ``signoff extract``, each node's wiring being the sum of its extracted capacitors.

=====================================  ==============================
Figure                                 Value
=====================================  ==============================
area (tr_switch.area_um2)              15877 um2 (282.9 x 56.1 um)
of it, the driver                      1807 um2 (77.9 x 23.2 um)
wiring (tr_switch.wiring_fF)           1683.6 fF
com                                    215.1 fF
tx, rx                                 141.8 fF each
across each series FET                 85.2 fF
across each shunt1 FET                 25.8 fF
com to vss and vdd                     6.0 fF, 6.4 fF
=====================================  ==============================

The spdt cell alone has the same outline, with the driver's room left empty. The picture doc/tr_switch_layout.png is made by ``make layout-png``.

Nearly all of the port capacitance lies across the FETs, between the generator's stripes and the bands, as in the core's Ms (section 1.5). Leaving shunt1 out from under the line moved the return loss by 0.02 dB only.

scripts/junctions.py finds the 8 isolated bodies of tr_switch through the instance xsw. A series FET's well measures 299.7 um2 and 95.6 um against the schematic's 306.8 um2 and 71.3 um, and a shunt FET's 100.2 um2 and 41.9 um against 121.6 um2 and 45.3 um. build/junctions/tr_switch.spice holds Magic's netlist with those diodes and the fingers merged, and signoff/minstep_drawn.toml simulates it with the core's.

1.13 Traps of the T/R switch
----------------------------

A FET of the driver with fingers under 1.8 um has one via1 per stripe at its middle, which must measure 0.26 by 0.32 um (via.5a).

The driver's met2 source bars first ended 0.2 um above the SPDT's wide met2 rail (m2.3ab asks 0.28 um). The driver now sits 0.2 um into the rail, so its bars meet the rail's met2 and its own via1 cuts stay clear of the rail's (via.2).

A configuration of kind models that is run over several corners needs a schematic on every ``[[cell]]``, also one given by ``netlist``, and fails with "tr_switch has no schematic" where a run at one corner goes through. Each cell of signoff/minstep_drawn.toml therefore names its xschem netlist too.
