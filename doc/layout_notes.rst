.. ----------------------------------------------------------------------------
.. layout_notes.rst   Drawn bits, well junctions and wiring resistance
.. ----------------------------------------------------------------------------

1 Layout notes
==============

The bits are drawn by mag/atten_core.tcl, a Magic script that places the kit's generated devices and paints the wells, straps and routes between them (``make layout`` writes build/mag and build/gds, and build/lvs holds each drawn cell's LVS netlist). Every RF FET sits in its own p-well, which is ringed by n-well over deep n-well and tied to vdd through an n-tap ring. Its gate resistor lies folded in series at one side and its body resistor at the other. The line runs on met5, each FET's bands are stacked from met2 to met4, and every met4 to met5 join holds three via4 cuts. Each n-tap ring rises to a met2 line above its switch, and those lines meet in a vdd column at the west edge.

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

All five bits and the gate driver are clean in both rule decks and match their LVS netlists. Each was checked alone with a scratch configuration of kind analog (``signoff run CONFIG --only drc,lvs``). The next table gives their areas.

==========  ==========
Cell        Area (um2)
==========  ==========
bit_pi8     4673.9
bit_pi4     6564.5
bit_t2      5104.3
bit_t1      6878.0
bit_t0p5    7928.0
driver      117.0
==========  ==========

Every switch carries met5 over each band for the band's whole length, with via4 all along, and the bands stand 1.2 um apart. The line's outer edge lines up with the met5 strip of its own side, so that the line stays 1.6 um from the strip of the other side. The next table gives the wiring capacitance of the line ports from signoff's extraction.

==========  ============================  ==========
Bit         in, out to other nets (fF)    in to out
==========  ============================  ==========
bit_pi8     30.8, 29.2                    21.8 fF
bit_pi4     38.5, 38.6                    28.5 fF
bit_t2      68.3, 67.2                    37.5 fF
==========  ============================  ==========

About 0.15 fF per um of Ms width (15.4 fF for W = 100 um) lies between the generator's own li and met1 stripes, so in to out cannot fall below that with these cells.

In bit_t0p5 the 400 um Mt pushes the shunt arm's feed out past the inner bands, so the mid strap is widened over the feed.

1.6 Gate driver
---------------

The driver holds two inverters (pfet_01v8 W = 18 um in 4 fingers, nfet_01v8 W = 6 um in 2 fingers, L = 0.15 um). The first makes att_b from in and the second makes att from att_b. The nfets sit on the substrate above a vss rail of substrate taps, and the pfets share one n-well with an n-tap vdd rail above them. The generator contacts each gate finger at one end only, alternating, so a met1 bar at the west side of each inverter joins both rows of gate pads.

The driver is 9.0 x 13.0 um and is placed below its bit, with its west edge on the bit's west edge. Its lines rise through the bit's free west margin in the columns given below (x from the bit's west edge).

==========  =======  ==============  ===========================================
Line        Layer    x (um)          Joins
==========  =======  ==============  ===========================================
att_b       met3     0.00 to 0.60    the att_b port at the Ms gate
vdd         met2     0.20 to 0.80    the lower end of the bit's vdd column
att         met3     1.35 to 1.85    the att column and rail at the bit's bottom
==========  =======  ==============  ===========================================

1.7 atten_core
--------------

The top cell places the bits from RFC to COM in the order bit_t0p5, bit_pi4, bit_t1, bit_pi8, bit_t2, with every Ms centred on y = 0 and 2.0 um between bits. A bit's line leaves at its out side 5.6 um lower than it enters at its in side, so a met5 piece 9.6 um tall joins each pair across the gap. The five drivers form one row 1.5 um below the lowest bit. The drivers' met1 vdd rails are joined into one vdd rail along the row, and a vss bus of met1 to met5 runs under it. Each bit's vss rail drops to that bus on a 6 um met5 strap at its east end. The instances take the schematic's names (xb0p5, xb4, xb1, xb8, xb2 and xdrv0 to xdrv4), so the flat netlist names each net by its schematic path.

The following table gives the top cell's ports.

==========  =======  =========================================
Port        Layer    Place
==========  =======  =========================================
rfc         met5     west end of the line (bit_t0p5 in)
com         met5     east end of the line (bit_t2 out)
d0 to d4    met2     input of each driver
vdd         met1     west end of the drivers' vdd rail
vss         met5     west end of the vss bus
==========  =======  =========================================

atten_core is clean in both rule decks and matches build/lvs/atten_core.spice (``signoff run signoff/atten_core.toml --only drc,lvs,pex``). The next table gives its figures and the wiring capacitance of the line nodes from ``signoff extract``, each the sum of every extracted capacitor on the node.

=====================================  ===========================
Figure                                 Value
=====================================  ===========================
area (atten_core.area_um2)             46623 um2 (428.1 x 108.9 um)
wiring (atten_core.wiring_fF)          3772.2 fF
rfc                                    166.9 fF
n1 (bit_t0p5 to bit_pi4)               233.5 fF
n2 (bit_pi4 to bit_t1)                 185.4 fF
n3 (bit_t1 to bit_pi8)                 168.5 fF
n4 (bit_pi8 to bit_t2)                 157.4 fF
com                                    104.8 fF
=====================================  ===========================

Most of each line node's wiring lies to the mid node of the neighbouring T bit (85.3 fF from n1 to bit_t0p5's mid) and to the next line node, and 17 to 29 fF of it lies to vss. The schematic's wire loads (cw1 to cw4, 7 to 8 fF to vss) are therefore far under what is drawn.

1.8 Junctions of the core
-------------------------

scripts/junctions.py reads body labels through the hierarchy. Magic writes each instance's name as GDS property 61, and a label under an instance is named by its path joined with underscores, as the flat netlist names it (xb1_shunt1_body). With ``--schematic`` it takes the diodes from within the instances of the named cell in the same way. On atten_core every one of the 27 isolated bodies gets its pw2dn and passes the script's checks::

    python3 scripts/junctions.py build/extracted/atten_core.spice build/gds/atten_core.gds atten_core \
        -o build/junctions/atten_core.fingers.spice --schematic build/xschem/atten_core.spice

``make netlist`` runs it, then merges the fingers of each FET (scripts/fingers.py) into build/junctions/atten_core.spice, the netlist that signoff/minstep.toml simulates.

The drawn holes are up to 31% smaller in area than the schematic's diodes (the 20 um shunt FETs, 29.0 um2 against 42.1 um2). The wide FETs of bit_t0p5 and bit_t1 have longer perimeters than the schematic gives (442.2 um2 and 134.0 um against 428.5 um2 and 82.8 um for a 600 um shunt FET).

1.9 Planted fault
-----------------

tests/faults/missing_ground_via.patch leaves out the via4 row between the source band and the met5 strip of bit_t1's lower shunt FET. The source then floats, the rule decks stay clean, and LVS fails with one nfet source/drain missing from vss.

1.10 Traps
----------

A device cell shared between bits is not written whole into the GDS of the second bit, and its resistors then extract as res_generic_po. Each bit therefore owns its device cells (the cell name starts with the bit's name).

A via1 bar on a diffusion stripe must start 0.3 um from the FET's middle. Other ends fall between the generator's contacts, where its met1 is too narrow, and give via.5a errors.

res_high_po lengths are kept on a 0.01 um grid, because the pads of a length between grid steps leave the strap vias off their met1.

Centre distances set to the 6.3 um deep n-well spacing can lose 5 nm to the snap, so the T bit adds 0.02 um.

Magic writes a cell that it has written once in the same session without its resistor layers (rpm), and the resistors then extract as res_generic_po. Every GDS is therefore written at the end of the script by a fresh Magic from the saved cells.

Frame origins are put on the 5 nm grid. An origin between grid points lets the two edges of a 1.6 um met5 gap round apart, which gave met5.2 errors in bit_t0p5.

The reach of a folded resistor is counted to the edge of its rpm (half its length plus 2.3 um). A reach of 2.1 um left the rpm of a shunt FET's gate resistor 0.84 um below R2's in bit_t1, which Magic joins with a 0.13 um sliver (rpm.1a).

The driver's pfet row sits 5.0 um above its nfet row, so that the pfet's own n-well keeps 0.34 um from the nfet diffusion and the facing gate pads keep their poly and mcon spacing. A met1 piece joins the two facing pads.

1.11 T/R switch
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

1.12 Traps of the T/R switch
----------------------------

A FET of the driver with fingers under 1.8 um has one via1 per stripe at its middle, which must measure 0.26 by 0.32 um (via.5a).

The driver's met2 source bars first ended 0.2 um above the SPDT's wide met2 rail (m2.3ab asks 0.28 um). The driver now sits 0.2 um into the rail, so its bars meet the rail's met2 and its own via1 cuts stay clear of the rail's (via.2).

A configuration of kind models that is run over several corners needs a schematic on every ``[[cell]]``, also one given by ``netlist``, and fails with "tr_switch has no schematic" where a run at one corner goes through. Each cell of signoff/minstep_drawn.toml therefore names its xschem netlist too.
