.. ----------------------------------------------------------------------------
.. design_notes.rst   Design failures met while building Minstep
.. ----------------------------------------------------------------------------

1 Design notes
==============

Each entry below is a failure met while the circuits and benches were built, with its cause and the fix taken. Figures come from the runs named in each entry.

1.1 Body resistors that were too small cost 0.2 dB a bit
---------------------------------------------------------

The first 8 dB bit, sized with 2 kohm body and gate resistors, lost 0.55 dB in the reference state where its switch resistance accounts for 0.25 dB (lone bit between 50 ohm ports at tt, ngspice .sp on the kit models). The body node of each FET couples to drain and source through the junctions, and a small Rb to vss loads it, so every FET adds a shunt conductance of about 0.4 mS. Rb was raised to at least 40.8 kohm (ten times and more the junction reactance at 3.3 GHz), which brought the loss down to 0.35 dB. Rg is set by the settling budget instead, at ten times the off-state gate reactance.

1.2 Steps move with switch resistance across corners
-----------------------------------------------------

A chain tuned at tt alone, with each Mp stack at 10 to 15 % of its R2, gave an RMS amplitude error of 0.02 dB at tt, 0.42 dB at ss_hot and 0.34 dB at ff_cold (nodal model of the chain built from ngspice Y-parameters of one FET at each corner). Every step shrinks as Ron rises, because the bypass FET leaves the path when its bit attenuates and the shunt FETs add to R2. Each bit now carries always-on FETs (Mc) in series with R1, of the same device, so the attenuating loss rises with Ron as the reference loss does. The sizes of every bit and both inductors were fitted together at tt, ss_hot and ff_cold. This trades reference loss for tracking: the loss at tt rose from 2.4 dB to 3.4 dB (sparams bench, tt), within the limit of 8 dB, and the RMS amplitude error of the schematic is 0.05 dB at tt and at most 0.21 dB over the five corners (sparams bench, every corner).

1.3 The well diode model gives a false operating point
-------------------------------------------------------

With the kit's pw2dn diode on every body, ngspice settled on an operating point that broke Kirchhoff's current law by 27 uA, with the bodies of off FETs forward biased at 0.54 V, which cost 1.7 dB of isolation in the SPDT (isolation bench at tt). The model's series resistance is written per square metre while the instance area is given in square microns, so each diode carries a few picoohm in series. Every simulation now starts with gmin stepping (ngspice option noopiter, set for all benches in the sign-off configuration), which reaches the true point at every corner. The transient benches also set the diodes' series resistance to the value the model intends, because the picoohm resistance stalls the time step.

1.4 A shared well per SPDT stack loses isolation
-------------------------------------------------

With one p-well under both FETs of each SPDT stack, the isolation of the off arm was 31.9 dB at tt, against 37.9 dB with a well for each FET (isolation bench). The shared body couples COM to the off port through the drain and source junctions. Every RF FET has a well of its own.

1.5 Sizing runs without the sign-off's ngspice settings misjudged return loss
-----------------------------------------------------------------------------

The first chain sized in a nodal model gave 13.9 dB of return loss at tt, where the sparams bench gave 10.4 dB (sparams bench, tt). The nodal model had been checked against plain ngspice runs of each bit, and those carried twice the poly capacitance of every res_high_po. The kit's xschem symbol writes m=1 on each resistor instance, and plain ngspice then replaces the m=0.5 of the model's two poly capacitors. The sign-off runs set ngbehavior=hsa, under which the model's own value holds. Every scratch run now uses the same ngspice settings as the sign-off, and the nodal model carries the model's capacitance. With that, the model and the bench agree within 0.05 dB of RMS amplitude error and 0.1 dB of return loss at tt. The sizes kept in the schematics were fitted on FET tables taken before that change. Rerun on the sign-off's settings, design/fit.py moves no size by more than 15 %, and its sizes do worse at ss_hot on the sparams bench (0.24 against 0.21 dB RMS amplitude error, 10.8 against 11.1 dB return loss), because the fit holds every resistor at its nominal corner. The sizes of section 1.8 replace them.

1.6 The P1dB sweep cannot reach compression
-------------------------------------------

The stepped-power transient first ran to +19 dBm, and no corner compressed by 1 dB (at most 0.71 dB at ff_hot and ff_cold), so the script printed no figure. At +20 dBm the bodies of the series FETs swing beyond vdd, and ngspice stops on a time step too small with trapezoidal and Gear integration alike. At ss_hot the run stops inside the +18 dBm level, on the source of a driver FET (xdut.xcore.xdrv3.xm2), while ss_cold runs through +18 dBm. The sweep now ends at +17 dBm, the highest level that every corner simulates in both directions. Where no 1 dB point lies in it, the script prints +17 dBm as a lower bound (p1db_bound = 1, with a note line saying so), together with the compression reached there. On the refitted design every corner gives the bound, with at most 0.64 dB of compression from RX to RFC and 0.42 dB from RFC to TX, both at ss_hot (p1db bench at every corner, commit c88c5d3 with the bench of commit 9057688). On the extracted core every corner gives the bound too, with at most 0.56 dB of compression, at ss_hot (signoff run of signoff/minstep.toml, commit c180ef5).

1.7 The resistor banks of the T bits could not be drawn small
--------------------------------------------------------------

Each series arm of the 2, 1 and 0.5 dB bits was a bank of 40 to 43 res_high_po strips of 5.73 by 0.525 um in series with an always-on FET. Drawn, such a bank is about 254 um wide, and each of its four nodes needs a collector as long, about 20 fF a node and metal resistance that a capacitance-only extraction never shows. The bank was there only to make about 2.5 ohm. The series arm of a T bit is now the always-on FET alone, sized for the whole R1, which draws as one compact device and tracks the bypass FET across corners by construction.

1.8 The fit held the passives at their nominal corner
------------------------------------------------------

res_high_po moves by +16.5 % at ss_hot and -15.6 % at ff_cold against tt (a 5.73 by 2 um unit), and cap_mim_m3_1 by +13.6 % and -12.7 %, while nfet_01v8 on-resistance moves by +37 % and -31 % (ngspice on the kit's corner models, design/fet_table.py). The first fit held every resistor and capacitor at tt, so it promised 0.10 dB of RMS amplitude error at ss_hot where the sparams bench gave 0.21 dB. The tables now carry the passives' scale at each corner, and the fit runs over the five sign-off corners and the two crossings that pull transistors and passives furthest apart (ss at 95 C with res and cap low, ff at -40 C with res and cap high). It also carries the floorplan's wire loads and the new T-bit arms. The refit gives 0.039 dB at tt and at most 0.095 dB over the five corners, with at least 12.5 dB of return loss (sparams bench at every corner, commit c88c5d3).

1.9 Two phase-correction capacitors were smaller than the kit can draw
----------------------------------------------------------------------

The fit gave Cc sides of 1.90 um (bit_t1) and 1.97 um (bit_t0p5), and the kit's Magic MIM generator draws no side under 2.00 um, so LVS would have seen 10.8 % and 3.1 % more capacitance than the schematic. The fit's lower bound is now the 2.00 um square (9.2 fF). In the refit bit_t2 sits on that bound, and bit_t1 and bit_t0p5 moved to 79 and 69 fF as their shunt arms changed.

1.10 The gain jumps on the major carry
--------------------------------------

The settling bench steps the RX state 0, 16, 15, 16, 0. On the change from 16 to 15 the gain rises up to 1.74 dB above the higher of its starting and final values for about 2 ns, and on 15 to 16 up to 1.32 dB (settling bench at every corner, commit c88c5d3 with the bench of commit 4030b95). A FET turns on when its gate passes Vth, after about 0.3 of its gate time constant, and turns off only after about 1.4, so on 16 to 15 the bypass of the 8 dB bit closes before those of the four small bits open, and the path briefly holds almost no attenuation. Settling to 0.1 dB still takes at most 9.75 ns, within the 20 ns of the stretch row, and no row of the specification limits the excursion. On the extracted core the excursion reaches 2.30 dB (ff_cold) and settling 14.65 ns (ss_hot), in the signoff run of signoff/minstep.toml on commit c180ef5. It is stated here for users who step the gain while RF is on. A driver that turns the bypass FETs on more slowly would remove it at the cost of settling time.

1.11 The well junction has no counterpart in the extraction
-----------------------------------------------------------

Every RF FET sits in a p-well of its own in deep n-well, and the schematics carry that junction as a pw2dn diode on each body. Magic's sky130A technology extracts no such junction, only 120 aF/um2 of plate capacitance, so LVS fails while the schematic holds the diodes, and an extraction without them carries about 0.37 pF of junction capacitance on the line where the schematic has 0.83 pF. The diodes and the estimated wire loads now carry xschem's lvs_ignore, so the LVS netlists in build/lvs hold neither. scripts/junctions.py puts a pw2dn on every isolated body of Magic's netlist, sized from the area and perimeter of the drawn well, and takes the plate capacitance of that well out of the body's capacitor so that nothing counts twice. signoff/minstep.toml simulates that netlist. signoff's configuration of kind analog can only simulate Magic's own netlist or one that matches the schematic, so the core row of signoff/atten_core.toml runs without the junctions, and the same bench runs in signoff/minstep.toml on the netlist with them (row core_rms_amplitude_error_junctions). The open item atten_core-junctions says so.

1.12 The drawn Ms couples drain to source
-----------------------------------------

The floorplan estimate gave each line node 7 to 8 fF of met5 and each bit terminal 6 to 16 fF of combs, all to ground. The extraction of the whole core puts 157 to 233 fF on each line node, but only 17 to 29 fF of it to vss. Most of the rest lies across FETs that are on (85 fF from n1 to the mid node of bit_t0p5), where it does no harm, and 21.8 to 41.7 fF lies between the drain and source of each Ms, most of it between the li and met1 stripes of the kit's FET generator (about 0.15 fF per um of width). That adds to each bypass FET's off capacitance, which the floorplan did not count, and the RMS phase error rose to 2.43 deg at tt and 2.87 deg at ff_hot (sparams bench on the extracted core, commit c31a0c7 before the retune). The state of the 8 dB bit alone led by 2.5 deg at ff_hot. The coupling of each Ms now sits in the nodal model (MS_COUPLING in design/sizes.py) and in each bit's schematic, and a fit of the Cc alone gave their direction. On the extracted core, Cc of bit_pi4 went from 19 to 42 fF and Cc of bit_pi8 from 54 to 110 fF, the value that balances the 8 dB bit's phase between ff at 95 C (a lead) and the cold corners with passives high (a lag), and the shunt inductors moved to 3.60 and 2.48 nH.

1.13 The extracted core simulates slowly
----------------------------------------

Magic writes each finger of a FET as an instance of its own, so the extracted core holds 881 nfet_01v8 instances where the schematic has 47. The sparams bench took 87 s at tt on it against 7 s on the schematic, and one ngspice run reached 3.2 GB. scripts/fingers.py merges the fingers of each FET, which share their four nets, into one instance with the summed width, area and perimeter and nf set to their count, as the schematic writes a FET. The merged netlist runs in 12 s. At tt the two forms differ by 0.07 dB of reference-state loss (3.56 against 3.49 dB), 0.004 dB of RMS amplitude error, 0.05 deg of RMS phase error and 0.2 dB of return loss (sparams bench).

1.14 Contacts and local interconnect add up to 1 dB
---------------------------------------------------

``make branch-run`` puts the wiring resistance of every drawn branch, from Magic's resistance extraction, into the bits' schematic netlists and runs the sparams bench without and with it. The reference path through the five Ms then carries 17.6 ohm and each shunt arm of a 20 um shunt stack about 47 ohm, almost all of it licon and local interconnect at the 5 um fingers (doc/layout_notes.rst). The table below gives the run on the design of sections 1.12 and 1.13, with each schematic carrying its drawn Ms coupling.

==========  ==================  ==================  ==============  ===============  ============
Corner      RMS amp. (dB)       RMS phase (deg)     Loss (dB)       Return loss      Least step
                                                                    (dB)             (dB)
==========  ==================  ==================  ==============  ===============  ============
tt          0.056 to 0.138      1.12 to 0.50        3.75 to 4.78    16.0 to 13.5     0.47 to 0.09
ss_hot      0.135 to 0.180      1.43 to 0.96        4.67 to 5.67    12.1 to 11.3     0.39 to 0.20
==========  ==================  ==================  ==============  ===============  ============

Every row still holds with this upper bound. The figures count contact resistance that the kit's FET models may partly hold already, so the capacitance-only extraction that the rows use and this run bracket the design. The smallest systematic step falls to 0.09 dB at tt, which leaves the monotonic row less room for mismatch than the 0.45 dB of the capacitance-only extraction.

1.15 The core's block run did not see the path's DC return
----------------------------------------------------------

The model's first block runs fed the core through the 50 ohm ports alone. At ff_hot its cascade then differed from the whole path by up to 0.36 degrees at 3.5 GHz, and its RMS phase error over the band read 1.49 degrees against the path's 1.67. In state 24 at ff_hot, the core run with the RFC inductor added differed by 2e-3 in S from the cascade of the core run and that inductor, and a 1 H inductor at RFC (open at RF, a short at DC) moved the core's S-parameters by 7e-4, while the operating point moved by under 1 uV at every node. The switch FETs sit at 0 V drain to source, where the transistor model's small-signal response depends on picovolts of leakage. The block runs of the core and of the T/R switch now return each port to ground through 1 H where the path has a shunt inductor, and the difference at ff_hot fell to 0.14 degrees and 0.004 dB. What remains is of the same kind and lies far inside the 0.2 dB row.

2 Crossings
===========

The shortest bench of each block was run once at the crossings of process, supply, temperature and passives with ``make crossings`` (configuration runs/crossings.toml), first on the schematic before the core was drawn (commit c88c5d3), and again on the extracted core with its well junctions and the SPDT as schematic, as signoff/minstep.toml simulates it (commit c180ef5). ss at 1.62 V and -40 C is the sign-off corner ss_cold already. The table below gives the second run, over 3.3 to 3.8 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - RMS amp. (dB)
     - RMS phase (deg)
     - Loss (dB)
     - Return loss (dB)
     - Isolation (dB)
     - Function (dB)
     - Static power (uW)
   * - ff, 1.62 V, 95 C, passives low
     - 0.084
     - 1.96
     - 4.38
     - 14.5
     - 35.4
     - 0.073
     - 4.18
   * - ss, 1.62 V, 95 C, passives low
     - 0.165
     - 2.55
     - 4.75
     - 13.6
     - 35.1
     - 0.097
     - 0.065
   * - ff, 1.98 V, -40 C, passives high
     - 0.164
     - 2.12
     - 2.72
     - 14.8
     - 41.2
     - 0.087
     - 0.007
   * - tt, 1.8 V, 27 C, passives high
     - 0.122
     - 1.06
     - 3.50
     - 13.7
     - 38.0
     - 0.080
     - 0.021
   * - tt, 1.8 V, 27 C, passives low
     - 0.088
     - 1.94
     - 3.64
     - 16.2
     - 38.0
     - 0.057
     - 0.019

Every row of the specification holds at every crossing, in both runs, so no crossing was added to the sign-off corners. The RMS phase error is the row closest to its limit, at 2.55 deg with ss at 95 C and the passives low, where the MIM capacitors are 13 % small and every Cc under-corrects. On the schematic the worst crossing figures were 0.132 dB of RMS amplitude error, 1.90 deg of RMS phase error and 12.8 dB of return loss. Static power is specified at tt, 1.8 V and 27 C alone. At ff and 95 C the drivers' leakage gives 4.2 uW at 1.62 V and 10.4 uW at 1.98 V (power bench at ff_hot, commit c88c5d3), recorded here for users of those corners. The smallest systematic step is 0.30 dB, at ff with 1.62 V and 95 C, so the step stays positive with margin before mismatch.
