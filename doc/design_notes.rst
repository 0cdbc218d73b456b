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

1.16 The drawn T/R switch took 1.04 dB of return loss
------------------------------------------------------

With the core and the T/R switch both drawn and extracted with their well junctions, the worst return loss falls from 11.82 dB to 10.78 dB at ss_hot (sparams bench of signoff/minstep_drawn.toml against that of signoff/minstep.toml with the switch as schematic). The worst case moves from RFC in state 16 to the TX and RX ports in state 9 at 3.8 GHz, where the return loss falls from 12.25 dB to 10.78 dB. The plan allows the drawn switch 1 dB. Each drawn 400 um series FET carries 85.2 fF between drain and source, and each shunt1 FET 25.8 fF from its port to the shunt mid node, most of it between the generator's stripes and the bands, while the schematic holds only its 15 fF wire loads at COM, TX and RX. Running the line clear of shunt1 gave back 0.02 dB. Every row of the path still held, at 10.78 dB against 10 dB, but the drawn switch had taken more than the 1 dB it is allowed. The COM inductor was therefore retuned on the drawn switch. The sparams bench of both configurations, with l_com swept from 2.25 to 2.70 nH at ss_hot on the core as drawn at commit 7aeba42, gave the best return loss at the low end, and 2.25 nH gave 11.81 dB with the switch drawn and 11.89 dB with it as schematic (worst of the five corners in each), so the drawn switch now takes 0.08 dB. The same value lowered the RMS phase error of the schematic path from 1.67 to 1.52 deg (ff_hot) and left the RMS amplitude error at 0.13 dB.

1.17 Both arms of the T/R switch conducted during a tx_en edge
--------------------------------------------------------------

With the plain two-inverter driver, both series stacks of the SPDT conducted for about 4 ns after each tx_en edge, and a tone at TX reached RX at -13.3 dB of its available power while the edge passed, against 38.8 dB of steady isolation (tr bench at tt, with that driver). One arm's gates fell through Rg while the other's rose, and each FET conducts until its gate has fallen through most of the gate time constant. tr_driver now drives the switch break-before-make. The on-going series drive rises only once the off-going drive has fallen and a replica of the off-going gate has dropped below the FET threshold. The replica is a res_high_po of 8.4 times Rg into a dummy FET of a tenth of the series width, whose own drain flips at 0.59 to 0.63 V, about 0.1 V under the threshold. It is fed from the driver's output ahead of Rg, never from the gate node that swings with RF, and it follows the gate's RC over process, temperature and passives, where a MIM capacitor would not. The shunt stacks now have controls of their own, which change at the edge itself, so the off-going shunt conducts and the on-going shunt is off before the on-going series arm starts. When the on-going gate passes 0.5 V the off-going one stands at 0.12 to 0.31 V, at every corner and crossing.

With sharp driver edges the step of gate current into the switch FETs, about vdd over Rg, reached RX at -22.2 dB at ff_cold with no RF through the switch (tr bench at ff_cold, before the ramp resistors), close to the -20 dB of the leak row. A 21 kohm res_high_po ahead of each output stage now ramps its edge over about 1 ns, which brought that peak to -27.8 dB for 0.8 ns more switching time at ss_hot. The table below gives the tr bench at the sign-off corners (signoff/minstep.toml) and at the crossings (runs/crossings.toml), with the extracted core and the T/R switch as schematic.

===============  ==========  ===============  ==============
Corner           Leak (dB)   Isolation (dB)   Switching (ns)
===============  ==========  ===============  ==============
tt               -31.7       38.8             10.8
ss_hot           -32.6       36.4             13.9
ss_cold          -33.2       38.7             13.1
ff_hot           -28.9       37.6             10.2
ff_cold          -27.8       42.0             8.7
ff_hot_1v62      -31.0       36.9             11.4
ss_hot_rc_low    -30.9       36.5             11.0
ff_cold_rc_high  -31.4       41.9             11.3
tt_rc_high       -32.2       38.8             12.1
tt_rc_low        -30.1       38.8             9.4
===============  ==========  ===============  ==============

In every run the two series arms never conducted together, and no series arm conducted before the shunts had changed. Switching takes at most 13.9 ns against 20 ns, so the SPDT gates need no switch across Rg to speed them up.

1.18 Fast gate edges rang the line
----------------------------------

The speed-up switches across Rg were first sized for about a fifteenth of Rg at tt (the n switch at W/178 and the p switch at W/71 of the FET it serves). At ff_cold they turned the gates in a few hundred picoseconds, and the edges coupled through the switch FETs' gate capacitance into the line. For one RF cycle, 0.2 ns after the pin edge, the RX envelope rose 0.82 dB above the higher of the two end gains on the change from 16 to 15 and 0.60 dB on 0 to 31 (settling decks of the ten changes at ff_cold, on a netlist of those sizes). Halving both widths (W/356 and W/142, at least 0.42 um) brought the worst rise to 0.13 dB, and the estimated wiring of the switches' gate nets, which slows their turn-on, brought it to 0.035 dB. The attenuating bits still reach their loss within 2.2 ns at ss_hot. The output stage of att was widened four times at the same step. Through the switches it charges all the shunt gates of a bit at once, 2.4 pF in the 0.5 dB bit, and the former inverter let att sag to 1.16 V at ss_hot.

1.19 The schematic core's transients stalled on the well diodes
---------------------------------------------------------------

The transient benches include build/diode_series.inc, which sets the series resistance of each pw2dn diode by its instance name. It is written for the extracted core that signoff/minstep.toml simulates, whose names are flat (xdut.xcore.xb0p5_xd1). On the schematic core of runs/schematic.toml every one of its lines fails, the diodes keep their picoohm series resistance, and the p1db bench reached 48 ns of its 756 ns in 5 minutes at ss_hot. signoff also voids such a run on the error lines. The transient figures of section 3 were taken with hand-made copies of the benches. runs/schematic.toml now runs copies that ``make schematic-benches`` writes into build/schematic/benches, whose include build/schematic/diode_series.inc is written by scripts/diode_series.py from runs/schematic.toml itself, so each configuration's include names the diodes of the netlist it simulates. The settling bench takes its harness from there with --harness. At tt on commit c1473b7 the function bench of runs/schematic.toml gave an RMS step error of 0.0553 dB in 42 s of CPU, and its settling bench gave 7.95 ns and a rise of 0.018 dB over the ten changes in 96 s of CPU, against 7.94 ns and 0.015 dB in the table of section 3. The ps2dn diodes of the switches' n-wells are never forward biased, and leaving their series resistance unset did not change the run time (16 to 15 at ss_hot, 19.5 s either way).

1.20 The simulated noise figure reads under the available loss
---------------------------------------------------------------

In RX mode the path is passive and at one temperature, so its noise figure referred to that temperature must equal its available loss. The noise bench (RX to RFC at 3.55 GHz, noiseless 50 ohm at every port) gave a noise figure at the circuit's own temperature of 3.20 dB against an available loss of 3.48 dB in the reference state, and 18.63 dB against 18.94 dB in state 31 (noise bench at tt, on the core as drawn before its speed-up switches), 0.29 and 0.32 dB short. Every resistor, inductor and FET of the path appears in ngspice's list of noise sources, so none is silent. One conducting nfet_01v8 of 100 um between a 50 ohm port and ground (tt, gate at 1.8 V, drain and source at 0 V) showed the cause. It gives 7.4e-20 V2/Hz at the port where 4kT/Ron with its measured 7.6 ohm gives 9.5e-20 V2/Hz, so the kit's model makes about 22 % less channel noise than a resistor of the same value. The model uses BSIM4's holistic thermal noise (tnoimod = 1, with rnoia = 0.94), which at zero drain voltage falls short of the long-channel value. The FETs carry about half of the path's loss in the reference state and more in state 31, which accounts for the shortfall. The datasheet therefore quotes the noise figure that the available loss gives at the corner's temperature, with the .noise figure beside it, and the printed row noise_against_loss stays unmet in signoff/pending.

1.21 A shorter rest before the edge moved the settling decks' rise
-------------------------------------------------------------------

The first cut of the settling decks moved the state edge from 8 ns to 4 ns and the step from 5 to 10 ps. At ss_hot the rise of 0 to 31 then moved by 0.074 dB and the dip of 31 to 0 by 0.33 dB, against 0.01 dB allowed. The driver edges couple into the line for about one RF cycle, and the one-cycle envelope reads that burst according to the RF phase at the edge. 4 ns is 14.2 cycles of 3.55 GHz where 8 ns is 28.4, so the phase had moved by 0.2 cycle. The same run at 5 ps with the edge 14 whole cycles earlier agreed with the old one within 0.0005 dB, which showed the cause. The edge now lies 14.4 cycles into the run, at the same phase as before, and the step is 12 ps.

1.22 The P1dB levels are read before the gates' DC has settled
--------------------------------------------------------------

The P1dB sweep now has nine levels of 32 cycles (9.1 ns) where it had 28 of 46. After each step of power the gain relaxes as the gates' DC settles through Rg, with a time constant of about 10 cycles at ss_hot, so the 7-cycle window of a 32-cycle level reads the gain up to 0.012 dB high. That moves P1dB by 0.02 to 0.03 dB at ss_hot, within the 0.2 dB allowed, and the reference level at -10 dBm is read the same way before and after. Levels of 46 cycles would cost 40 % more.

1.23 Pulses of le between two clock edges went uncounted
--------------------------------------------------------

The first cut of the control port told the clock side that le had fallen by a register that toggled on each falling edge of le, compared at every edge of clk with its copy from the edge before. Two falls between two clock edges toggled it back, so they looked like none. After a serial word, a parallel state and a return to serial mode, the first pulse on le with no clock loaded the old word again, and after a word and two pulses with no clock the count ran on from 16 to 17 and the next whole word was refused. The self-checking bench failed 10 checks in 3 of its 21 cases. The count is now held clear from two registers that follow le's level, rise_q turned from fall_q as le rises and fall_q following rise_q as le falls, so their difference is 1 while le is 1 and no number of pulses can cancel. The clear comes a clock-to-output delay after le rises, after the word register has taken the count. In reset rise_q takes le's level, so edges while le is held at 1 from a reset are not counted either, and a case of the bench covers that. The bench now passes 22 cases, and the address fault fails 93 of its checks.

1.24 The port under d_cosim showed no state
-------------------------------------------

The control port's first run under d_cosim gave every output unknown. Icarus needs a time scale for d_cosim to pass events, and the RTL leaves it to its user, so the function bench compiles a one-line file with the time scale ahead of rtl/control.sv. d_cosim passes no input value at time zero either, so a reset held low from the start never reached the port's registers as an edge, and the outputs stayed unknown until the first le. The bench's rst_n starts high for 0.5 ns and falls. ngspice also drops trtol from 7 to 1 once a deck holds XSPICE devices, which cost the function bench 40 % more CPU (185 s against 132 s at ff_cold). The bridges switch only at the port's few edges, so the deck sets xtrtol back to 7, the value of every other bench. On the bench's first cut of 217 ns that moved no state's attenuation by more than 0.0006 dB and the insertion loss by 0.002 dB at ff_cold, and the RMS step error by 0.0002 dB at ff_cold and 0.0001 dB at tt.

1.25 The clock tree builder padded le's branch with 132 buffers
---------------------------------------------------------------

With its defaults the flow's clock tree builder balanced le's branch to the word register against its gated branch to the state latch, and inserted 132 delay buffers into a block of about 120 cells. Placement then failed to legalise 54 cells. No path needs that balance, since the latch borrows time and the word register's hold is met by the clock-to-output delay of the other registers, so the tree is built with -no_insertion_delay. A delay buffer derate of 0 did not stop the balancing.

1.26 The stock flow did not time the count's clear
--------------------------------------------------

OpenSTA stops paths at asynchronous set and clear pins by default, so the race between the count's clear after le rises and the word register that samples the count on that edge was left untimed. The post-CTS repair and the final report set sta_preset_clear_arcs_enabled, and the path is met by 3.53 ns at the slow corner and 1.09 ns at the fast one (OpenSTA on the routed database of the run of section 5.3).

1.27 The reference state read low after the power-up state
-----------------------------------------------------------

In the first cut of the function bench with the port, the serial word set the reference state 0 from the power-up state 31, and the window was read 15 ns after the change, as every other. The change from 31 to 0 is the slowest of all (section 6 of the datasheet), and at 15 ns its gain was still 0.038 dB low at ss_cold, so every state's attenuation at ss_cold read 0.038 dB low against the former bench, which began in state 0 at its operating point. The RMS step error moved by 0.0057 dB only, because the shift is common to every step. The reference state now lasts 40 ns, and function.py reads a state that lasts longer than 20 ns over its last 14 cycles up to 1 ns before the next change. That brought every state's attenuation and the insertion loss within 0.0075 dB of the former bench at every corner (section 5.4).

2 Crossings
===========

The shortest bench of each block runs at the crossings of process, supply, temperature and passives with ``make crossings`` (configuration runs/crossings.toml), on the same netlists as signoff/minstep.toml: the extracted core with its well junctions and the T/R switch as schematic. ss at 1.62 V and -40 C is the sign-off corner ss_cold already. The crossings were first run on the schematic before the core was drawn (commit c88c5d3) and on the first extracted core (commit c180ef5). The table below gives the run on the circuits as they stand, with the speed-up switches, the glitch-safe drivers and the break-before-make T/R driver (commit 208e25b, every bench of the target at its 5 ps step), over 3.3 to 3.8 GHz.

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
     - T/R leak (dB)
     - T/R switching (ns)
   * - ff, 1.62 V, 95 C, passives low
     - 0.078
     - 2.16
     - 4.48
     - 13.6
     - 35.4
     - 0.055
     - 17.9
     - -31.3
     - 11.4
   * - ss, 1.62 V, 95 C, passives low
     - 0.158
     - 2.74
     - 4.81
     - 13.0
     - 35.1
     - 0.073
     - 0.293
     - -31.2
     - 11.0
   * - ff, 1.98 V, -40 C, passives high
     - 0.166
     - 1.98
     - 2.79
     - 14.1
     - 41.2
     - 0.089
     - 0.026
     - -31.4
     - 11.4
   * - tt, 1.8 V, 27 C, passives high
     - 0.135
     - 0.91
     - 3.55
     - 13.0
     - 38.0
     - 0.089
     - 0.086
     - -32.4
     - 12.1
   * - tt, 1.8 V, 27 C, passives low
     - 0.089
     - 2.17
     - 3.70
     - 15.2
     - 38.0
     - 0.062
     - 0.086
     - -30.1
     - 9.5

Every row holds at every crossing, so no crossing is added to the sign-off corners. The RMS phase error is still the row closest to its limit, at 2.74 deg with ss at 95 C and the passives low (2.55 deg on the first extracted core), where the MIM capacitors are 13 % small and every Cc under-corrects. The speed-up switches' leakage sets static power at the fast crossing, 17.9 uW at ff with 1.62 V and 95 C against 4.18 uW before them. Static power is specified at tt, 1.8 V and 27 C alone, and these figures are recorded for users of those corners. The smallest systematic step is 0.28 dB, at ff with 1.62 V and 95 C, so the step stays positive with margin before mismatch. The T/R leak stays at or under -30.1 dB and the T/R switching time at or under 12.1 ns at every crossing. The run took 33.5 CPU minutes in all (25 runs, one after another).

3 Glitch-safe state changes
===========================

Each bit's driver raises att with its pin at once and lowers it only after a delay D, so att is the pin OR the pin delayed, and a bit reaches bypass only after the bits that attenuate on the same change have arrived. D comes from 32.7 kohm of res_high_po into the gate of an nfet_01v8 of 8 by 4 um, and an inverter threshold. A second delay of 14.7 kohm into the same kind of gate gives a late copy of att, and kick (att XOR that copy) is high for 1.7 to 4.0 ns after every edge of att. kick closes an n and a p switch across each switched Rg, 19 pairs in all, so the gates cross most of their swing in 1 to 2 ns and then keep Rg alone. The switches of one bit share a gate net and a body net of each type, returned to kick, kick_b, vss and vdd through res_high_po of about three times their reactance at 3.3 GHz, and each net carries 5.0 to 6.8 fF of estimated wiring across the bit. The n switches sit in p-wells in deep n-well and the p switches in n-wells tied to vdd only through their resistor, so gate and body follow the RF of the gate node and the switch stays off at the RF peaks. The schematic counts a well for each switch, while the drawing gives each bit one well of each type, whose junctions the sign-off simulates as drawn (layout notes). The bits gain 38 switch FETs and 20 resistors, and each driver 22 FETs and 2 resistors.

The table below gives the ten changes of the settling bench (0 to 31 and back, and both directions of 1-2, 3-4, 7-8 and 15-16, at 3.55 GHz from RFC to RX) on the schematic core, at the sign-off corners and at the two crossings of the passives that bound D (runs/schematic.toml, with the decks of section 1.19). The rise is the largest excursion of the gain above the higher of its two end gains, and settling is to within 0.1 dB. The longest settling is that of 31 to 0 at every corner. The attenuating transition is the time after which the gain of 0 to 31 stays within 0.25 dB of its final value, and the bypass transition is the rest of the settling of 31 to 0 after D.

===============  =========  =============  ======  ================  ===========
Corner           Rise (dB)  Settling (ns)  D (ns)  Attenuating (ns)  Bypass (ns)
===============  =========  =============  ======  ================  ===========
tt               0.015      7.94           5.21    3.24              2.73
ss_hot           0.026      11.61          6.84    2.18              4.77
ss_cold          0.012      12.31          6.54    4.40              5.77
ff_hot           0.009      7.65           4.94    2.69              2.71
ff_cold          0.020      5.97           3.95    2.85              2.02
ss_hot_rc_low    0.035      10.31          5.52    2.10              4.79
ff_cold_rc_high  0.012      7.65           4.99    3.71              2.66
===============  =========  =============  ======  ================  ===========

Every change holds the rise under 0.5 dB and settles within 20 ns. With the former driver the same bench gave a rise of 1.74 dB at ss_hot and 1.51 dB at ff_cold, both on 16 to 15, and settling of up to 13.7 ns at ss_hot. The gain of 0 to 31 falls to within 0.25 dB above its final value in 1.31 to 2.18 ns at every corner. While kick lasts it then stays up to 0.4 dB below that value, because the closed switches tie the gates to the driver at RF, so the attenuating transition reads up to 4.40 ns at ss_cold, where kick is longest. That excursion lies on the safe side of the hazard. D runs from 3.95 ns at ff_cold to 6.84 ns at ss_hot, shorter than the 5 to 7 ns of the plan at ff, because the poly resistor and the inverter both speed up with the FETs. The switches speed up with them, so at ff_cold D is still three times the 1.31 ns in which the gain of 0 to 31 comes within 0.25 dB above its final value.

The static rows were run on the same configuration before and after the change, as the table below gives.

=============================  =========  ========  =============  ============
Row                            tt before  tt after  ss_hot before  ss_hot after
=============================  =========  ========  =============  ============
RMS phase error (deg)          0.746      0.714     1.040          1.025
RMS amplitude error (dB)       0.0409     0.0409    0.1106         0.1101
Reference-state loss (dB)      3.748      3.748     4.673          4.683
Return loss (dB)               15.83      15.86     12.13          12.10
Isolation (dB)                 37.97      37.97     35.07          35.07
Function, RMS step error (dB)  0.0334     0.0398    0.0814         0.0963
Input P1dB (dBm)               above 17   16.43     above 17       15.19
=============================  =========  ========  =============  ============

Static power at tt rises from 0.025 to 0.086 uW, against the 2 uW of its row. The function bench measures each state 15 to 20 ns after its change. The bypass FETs' gates then still climb their last 0.1 V through Rg, since kick has ended (the 8 dB bit's Ms at 1.53 V of 1.62 V, 12 ns after its edge at ss_hot), and the steps move by up to 0.03 dB. Input P1dB falls because of the switches across the bypass FETs' Rg, and at +5 dBm the gain has fallen only 0.04 dB (ss_hot). Before the change the sweep ran to its top at +17 dBm with 0.53 dB of compression at tt and 0.64 dB at ss_hot. An on bypass gate swings with the line around vdd, about 2 V at the top of the sweep, and its switches see that swing against att_b. Without those switches the sweep at ss_hot ends at +17 dBm with 0.78 dB of compression, where the full set gives +15.38 dBm, and gate nets of their own, in place of the shared ones, left P1dB at +15.36 dBm (p1db bench at ss_hot on the same sizes without the wiring of the switch nets, with the T/R switch as it stood before its break-before-make driver). ff_hot gives +16.56 dBm. Static power at ff, 1.98 V and 95 C rises from 13.1 to 44.3 uW (power bench at ff_hot), most of it the leakage of the wider output stages in state 0.

Each settling change now costs 17 to 21 s of CPU on the schematic core against 6 to 9 s before, so the ten changes take about 3.3 CPU minutes a corner.

4 CPU of the benches
====================

CI runs on the submitting machine, which may have only two cores, and a run longer than 120 minutes does not land. The whole of CI is therefore held within 90 CPU minutes, and each bench is cut to what its row needs. Every CPU figure below is the user and system time of one ``signoff sim`` of one bench at one corner (``/usr/bin/time``), on this machine's eight cores while other runs shared them, so each includes some contention. The same bench ran 30 % slower or faster from one hour to the next on a machine of equal load, and figures closer than that are not told apart.

4.1 Settings
------------

Each changed bench keeps its rows, its frequencies and its analysis windows. The table below gives what changed.

================  ===========================================  ============================================================
Bench             Before                                       Now
================  ===========================================  ============================================================
p1db              28 levels of 1 dB from -10 dBm, 46 cycles     9 levels (-10, +4, +8, +11, then 1 dB from +13 to +17 dBm),
                  each, 756 ns at a 5 ps step                   32 cycles each, 184 ns at a 10 ps step
settling          ten changes, edge at 8 ns, 48 ns at 5 ps,     nine changes (16 to 15 moved to carry), edge at 14.4 cycles
                  five decks at once                            (4.06 ns), 39.7 ns at 12 ps, decks at once as in 4.4
carry             none                                          16 to 15 alone, as settling
function          180 ns at 5 ps                                180 ns at 10 ps
iip3              100 ns at 5 ps                                100 ns at 10 ps
tr                150 ns at 5 ps                                150 ns at 7 ps
================  ===========================================  ============================================================

The faults moved to shorter rows or builds. delay_left_out is aimed at the carry bench's glitch row in place of the settling set's, and it and missing_cc rebuild only the core's junction netlist and the diode include (``make build/junctions/atten_core.spice build/diode_series.inc``) in place of ``make layout netlist`` and ``make netlist``, which also redrew and extracted the T/R switch that signoff/minstep.toml simulates as its schematic. gate_swap stays on function_typical. That row runs at tt alone, and a fault reruns its row only at the row's own corners, so the swap costs one function run. The swap fails insertion_loss and return_loss at every corner too, at about 180 s of CPU for the five sparams runs, and it passes isolation at tt (25.5 dB) and both tr rows.

4.2 Figures before and after
----------------------------

Each changed bench was run at its binding corner and at tt at its old and its new settings. The tables below give the figures side by side. A gain, step or error figure must agree within 0.01 dB and 0.1 deg, P1dB and IIP3 within 0.2 dB, and a settling time within 0.2 ns.

P1dB, both directions, commit 208e25b's deck against the new one:

===========================  ===========  ===========  ===========  ===========
Figure                       ss_hot old   ss_hot new   tt old       tt new
===========================  ===========  ===========  ===========  ===========
P1dB, RFC to TX (dBm)        15.591       15.621       16.855       16.862
P1dB, RX to RFC (dBm)        15.557       15.589       16.631       16.636
Gain, RFC to TX (dB)         -4.5585      -4.5630      -3.5975      -3.5970
Gain, RX to RFC (dB)         -4.5548      -4.5613      -3.5953      -3.5949
Compression at +17 dBm (dB)  1.5013       1.4922       1.1099       1.1085
===========================  ===========  ===========  ===========  ===========

A 5 ps step with the new levels gave 15.579 and 16.639 dBm, so the levels account for 0.02 dB of P1dB (section 1.22) and the step for 0.01 dB. The 10 ps step moved no gain by more than 0.007 dB at ss_cold, ff_hot and ff_cold either, and ff_cold still ends its sweep at +17 dBm as a lower bound.

Settling and carry, the worst over the changes of each bench (every change agrees within 0.018 ns of settling, 0.0016 dB of rise and 0.004 dB of dip at ss_hot and tt, and within 0.0037 dB of rise at ff_cold, where the driver edges are fastest):

=========================  ===========  ===========  ===========  ===========
Figure                     ss_hot old   ss_hot new   tt old       tt new
=========================  ===========  ===========  ===========  ===========
Settling, 31 to 0 (ns)     13.433       13.433       10.282       10.291
Settling, 16 to 15 (ns)    12.703       12.703       9.736        9.736
Largest rise (dB)          0.0015       0.0006       0.0514       0.0524
Dip of 16 to 15 (dB)       7.495        7.492        7.649        7.646
Time 1 dB under, 16 to 15  9.01 ns      9.01 ns      6.92 ns      6.92 ns
=========================  ===========  ===========  ===========  ===========

The delay fault gives the carry glitch row 0.865, 1.056, 1.333 and 0.964 dB at tt, ss_hot, ff_hot and ff_cold and passes at ss_cold (0.0005 dB), the same four corners and within 0.003 dB of the former settings on the same patched copy.

Function (binding corner ff_cold), IIP3 (ss_hot) and tr (tr_leak binds at ff_cold, tr_settle at ss_hot):

==================================  ===========  ===========  ===========  ===========
Figure                              binding old  binding new  tt old       tt new
==================================  ===========  ===========  ===========  ===========
Function, RMS step error (dB)       0.1011       0.1016       0.0591       0.0593
IIP3, lower side (dBm)              29.391       29.553       31.524       31.537
IIP3, upper side (dBm)              29.274       29.404       31.298       31.297
T/R leak (dB)                       -27.760      -27.761      -31.715      -31.713
T/R switching time (ns)             13.960       13.960       10.844       10.844
T/R isolation in the run (dB)       36.472       36.465       38.856       38.848
==================================  ===========  ===========  ===========  ===========

No state's attenuation and neither insertion loss of the function bench moved by more than 0.0045 dB at ff_cold and 0.0006 dB at tt. The T/R leak binds at ff_cold and the isolation and switching time at ss_hot, where the leak moved from -32.808 to -32.802 dB. A 10 ps step moved tr's leak by 0.017 dB at ss_hot, more than allowed, so tr keeps 7 ps, which moves it by 0.006 dB. A 20 ps step saved no CPU in the function bench (95 s at ff_cold against 102 s at 10 ps), since the truncation error control holds the step short around the driver edges, and it moved the insertion loss by 0.014 dB. IIP3's step lifts its numerical floor to 52 dB under the products at ss_hot, against 85 dB at 5 ps and the script's bar of 10 dB.

4.3 CPU of each bench
---------------------

The table below gives the CPU in seconds of every bench of signoff/minstep.toml at each corner, with the benches as CI ran them (commit c1473b7). The mismatch bench runs its 20 samples at tt, and the power bench runs at tt alone. ff_cold takes about three times as long as the other corners for the AC benches, whose operating points take longer to converge there.

==============  ======  ======  =======  ======  =======  =======  ==================
Bench           tt      ss_hot  ss_cold  ff_hot  ff_cold  Total    Before (five corners)
==============  ======  ======  =======  ======  =======  =======  ==================
p1db            140     154     135      126     123      677      about 4200
settling        180     178     181      182     200      921      about 2500 (ten changes)
carry           20      19      20       21      23       102      in settling
function        102     105     105      92      102      506      about 970
tr              106     107     97       97      109      515      about 850
mismatch        481                                       481      same bench
iip3            53      54      52       54      52       265      about 570
model           45      37      37       33      85       236      same bench
sparams         22      20      20       19      67       148      same bench
core            9       9       9        9       28       65       same bench
noise           4       4       4        4       7        24       same bench
power           17                                        17       same bench
isolation       1.4     1.5     1.4      1.5     1.5      7        same bench
==============  ======  ======  =======  ======  =======  =======  ==================

The function bench now drives the path through the control port, and section 5.4 gives its CPU. Every bench but settling and carry is one ngspice thread, and in these runs its wall time lay within 0.7 to 1.13 times its CPU. settling and carry were timed pinned to one core, one deck at a time, so their wall time equals their CPU. The rows come to 3964 s, 66 CPU minutes. The faults add about 8: gate_swap 91 s (one function run at tt), missing_cc about 260 s (a 24 s build and the model bench at five corners) and delay_left_out 125 s (a 24 s build and the carry bench at five corners), against about 50 CPU minutes for the delay fault alone before. The former figures are from runs of commit 208e25b's benches on the same loaded machine (p1db 830 s and function 193 s a corner, the ten settling changes 468 to 504 s, tr 148 to 174 s and iip3 114 s), scaled to five corners.

4.4 Decks side by side
----------------------

The settling and carry benches run their decks side by side, as many at once as the cores given (``os.sched_getaffinity``, which honours taskset) divided by the corners running, and at least one. The corners running are counted as the bench's run folders beside its own. signoff makes a corner's folder only when it takes that corner up and keeps it after the corner ends, so the count includes corners already done, which only lowers the share, and misses corners not yet started. The first corner of a bench to start can therefore run more decks than its share, up to all the cores beside signoff's other work. signoff/pending keeps this open as a limit of the tool. With two cores given and one corner, two decks ran at once (settling at ss_hot, 209 s of CPU in 106 s), and with one core, one.

4.5 The whole of CI
-------------------

CI ran once on a clean clone of commit c1473b7 with an empty HOME and a copy of the shared documents beside it, pinned to two cores (``taskset -c 0,1 bash .ci/run`` under ``/usr/bin/time``), while single benches of section 4.3 ran on the other six cores for its first minutes. It passed with SIGNOFF PASS on all four configurations and every fault caught, in 2593 s of wall time and 80.4 CPU minutes (4721.6 s user and 99.6 s system), against 272 CPU minutes and 2439 s on eight cores for commit 208e25b. The table below gives the wall time of its parts as CI printed them. Two cores ran throughout, so a part's CPU is at most twice its wall time.

==========================================  ========
Part                                        Wall (s)
==========================================  ========
product tests (279)                         38
signoff/atten_core.toml, DRC, LVS and PEX   58
signoff/atten_core.toml, core row           186
signoff/atten_core.toml, fault              21
signoff/minstep.toml, rows                  1905
signoff/minstep.toml, three faults          283
signoff/minstep_drawn.toml, rows            111
signoff/spdt.toml, DRC, LVS, PEX and row    42
==========================================  ========

A second run in the same way, on a fresh clone of commit a243b81 with nothing else running on the machine, passed with the same figures and faults in 2857 s of wall time and 88.0 CPU minutes (5167.0 s user and 111.5 s system). Its rows of signoff/minstep.toml took 2085 s and its faults 323 s. The only change to what CI runs between the two commits is that the P1dB script reads its level table from the deck that was run, which costs no simulation, so the 10 % between them is the machine's own variation. The margin under 90 minutes is therefore smaller than the first run shows.

The rest of the wall time is the pip install, the netlists, the drawing and extraction of both cells, and signoff's own work between checks.

With the control port in, CI ran in the same way on clean clones of commit f82a533, the port's first cut, and commit a9a12d0, whose function bench reads the reference state over a longer window (section 1.27). Both passed with SIGNOFF PASS on all four configurations and all five faults of signoff/minstep.toml caught, in 3109 s and 96.2 CPU minutes (5649.7 s user and 124.4 s system) and in 3155 s and 97.4 CPU minutes (5724.0 s user and 122.6 s system), past the 90 minutes that CI may spend with the port. The cuts of section 4.6 followed, and CI on commit b6a8b3d passed in the same way in 2761 s of wall time and 85.8 CPU minutes (5034.3 s user and 114.5 s system). The table below gives the wall time of its parts as CI printed them.

==========================================  ========
Part                                        Wall (s)
==========================================  ========
product tests (310)                         50
signoff/atten_core.toml, DRC, LVS and PEX   62
signoff/atten_core.toml, core row           182
signoff/atten_core.toml, fault              20
signoff/minstep.toml, rows                  2021
signoff/minstep.toml, four faults           315
signoff/minstep_drawn.toml, rows            118
signoff/spdt.toml, DRC, LVS, PEX and row    46
==========================================  ========

The two cuts kept come to about 3 CPU minutes by the benches measured alone, so most of the 11.6 minutes between the runs of commits a9a12d0 and b6a8b3d is the machine's own variation, the same 10 % seen between the two runs before the port. The margin under 90 minutes is therefore not assured, and a slow hour can pass it. The same CI unpinned on all eight cores (commit 6e05e35, documents and open items only after b6a8b3d) passed in 1539 s and spent 127.7 CPU minutes (7499.8 s user and 163.0 s system), because eight busy cores slow each other. The phase shifter's 45 minutes more would bring CI to about 130 CPU minutes. The largest benches are settling (921 s), p1db (677 s), function (about 600 s), tr (515 s) and mismatch (481 s), and the flow bench takes 166 s (section 5.4).

4.6 Further cuts tried
----------------------

With the control port in, CI on commits f82a533 and a9a12d0 passed 90 CPU minutes, so larger steps were tried once more in four benches, each at its binding corner and at tt against the CI run of commit a9a12d0, and timed at tt alone on a quiet core against section 4.3. The truncation error control already holds most steps short in these benches, so a larger step saved little, and each bench keeps its former step.

==========  ==============  ===========================================================  =====================
Bench       Step            Figures against the former step                              CPU at tt (s)
==========  ==============  ===========================================================  =====================
iip3        10 to 15 ps     IIP3 -0.375 dB at tt, over the 0.2 dB allowed                not timed
p1db        10 to 12.5 ps   gains within 0.003 dB, P1dB +0.009 dB at ss_hot              140 against 140
settling    12 to 15 ps     rises within 0.003 dB, settling within 0.009 ns              174 against 180
tr          7 to 8 ps       leak and isolation within 0.006 dB, switching unchanged      104 against 106
==========  ==============  ===========================================================  =====================

Two cuts were kept. The function bench shifts its serial word on a 2 GHz bench clock, which shortens the run from 238 to 212.5 ns (section 5.4), and the flow's LVS extraction leaves out parasitics, which took 40 s of the flow bench's CPU.

5 Control port
==============

5.1 Registers
-------------

The port is rtl/control.sv. The following table lists its storage.

============  ====  =====================  ==========================================================
Register      Bits  Clock                  Holds
============  ====  =====================  ==========================================================
shift_q       16    clk rising             the last 16 bits at si, reset to 0
count_q       5     clk rising             edges since le fell, held at 17 beyond 16, held clear while le is 1
rise_q        1     le rising              ~fall_q, or le's level while rst_n is 0
fall_q        1     le falling             rise_q, reset to 0
word_q        11    le rising              the last serial state taken, reset to the power-up state
serial_q      1     le rising              1 while the state latch shows word_q, 0 for the parallel pins
state_q       11    latch                  the outputs, open while serial_q or (le and not ps)
============  ====  =====================  ==========================================================

In reset serial_q is 0 only for ps at 0 with le at 1, so that the latch is open on the pins as rst_n rises, and the state latch's data is forced to the power-up state while rst_n is 0, so the latch is open on that state in every case.

5.2 Flow
--------

``make flow`` runs the kit's stock OpenROAD flow scripts on the port into build/flow, with the settings in flow/config.mk. The Liberty corners are ss at 1.60 V and 100 C, slower than ss_hot, and ff at 1.95 V and -40 C, the nearest the kit has to ff_cold at 1.98 V. The flow repairs both (CORNERS = slow fast) with a hold margin of 0.1 ns, which also covers the 0.03 V by which the fast view falls short of ff_cold. The die is 80 by 80 um with a core of 60 by 60 um. The tree is built without insertion delay (section 1.25), the stock repair after the tree is replaced by a hook that reads the constraints again with propagated clocks before it repairs (SKIP_CTS_REPAIR_TIMING), and every tool runs on one thread, the DRC deck from a copy set to one thread.

The flow's own ``make lvs`` fails as installed. In its place Magic extracts the final GDS and netgen compares it with the routed netlist, written with its supplies from the final database, on the kit's cell netlists. The flow's DRC deck checks the back-end layers only (FEOL = false), so the count it gives leaves out front-end rules such as the npc.2 spacing that conb_1 can break. The routed netlist holds no conb_1. Magic's full DRC of the routed GDS, run by hand on commit b6a8b3d's flow output, reports 54 errors, every one licon.8a (poly overlap of poly contact). None of the 29 cell types gives one when read alone from the kit's GDS, and they were not traced further, so the item stays open in signoff/pending.

The following table gives the flow bench's figures, which signoff/minstep.toml judges, from the CI run of commit b6a8b3d (section 4.5). The CI runs of commits f82a533 and a9a12d0 and a run of the bench alone on the same RTL gave the same figures and the same routed netlist.

======================  =========  =================
Figure                  Value      Row
======================  =========  =================
setup_slack_slow_ns     0.000      at least 0
hold_slack_slow_ns      0.70       at least 0
setup_slack_fast_ns     0.000      at least 0
hold_slack_fast_ns      0.21       at least 0
drc_violations          0          at most 0
route_violations        0          at most 0
lvs_mismatch            0          at most 0
======================  =========  =================

The set-up slack reads 0 at both corners because the paths from word_q and serial_q into the state latch borrow time, about 2.6 ns at the slow corner, and OpenSTA reports a borrowing path's slack as 0 while it meets the latch's closing edge. A path that missed it would read negative. Every flip-flop endpoint has at least 6.05 ns of set-up slack at the slow corner. netgen matched 157 devices and 185 nets on each side. Yosys maps the port to 107 cells of 1623 um2, and the routed block holds 203 without fill, 2277 um2 of cells, 67 % of the core: 35 flip-flops, 11 latches, 27 delay buffers of the flow's input and hold repair, 84 gates and clock and other buffers, and 46 taps.

5.3 Port timing
---------------

The constraints (flow/control.sdc) put clk at 20 ns and time le as a clock of 40 ns that rises 10 ns after clk's rising edge and falls 10 ns after the next, which states the serial protocol: le rises half a period after the last edge of a word and falls half a period after an edge that is not counted. si is launched on clk's falling edge, the parallel pins settle no later than le rises, and ps changes half a period after le falls. a0 to a2 are strapped and untimed, rst_n is held at 1 by case analysis, and the outputs carry 5 fF and no output delay. The datasheet's least times are the window that the constraints give each path less its routed slack, worse corner first. The slack was read to three decimals with OpenSTA from the routed database of a run of the flow bench alone on commit f82a533's RTL, whose corner report (6_corners.rpt, two decimals) is the same file to the byte as the one in the CI runs of commits f82a533, a9a12d0 and b6a8b3d. The following table gives the arithmetic.

================================================  ======  ====================  ============================  =========
Parameter                                         Window  Slack slow / fast     Least, slow / fast            Datasheet
================================================  ======  ====================  ============================  =========
si set-up before clk rises                        10      9.871 / 9.931         0.13 / 0.07                   0.13 ns
si hold after clk rises                           10      9.813 / 9.896         0.19 / 0.10                   0.19 ns
le rising after the last clk rising edge          10      6.040 / 8.784         3.96 / 1.22                   3.96 ns
clk rising after le rises, count clear recovery   10      8.521 / 9.482         1.48 / 0.52                   1.48 ns
le falling before the first counted clk edge      10      8.675 / 9.448         1.33 / 0.55                   1.33 ns
le falling after the last uncounted clk edge      10      10.521 / 10.295       -0.52 / -0.30                 0 ns
d, tx_en, p set-up before le falls                20      0.665 / 0.247 (1)     -0.61 / -0.33                 0 ns
d, tx_en, p hold after le falls                   20      18.630 / 19.358       1.37 / 0.64                   1.37 ns
================================================  ======  ====================  ============================  =========

(1) The latch paths borrow none of the 19.95 and 20.08 ns that they may, so the least set-up is 20 less the slack and that borrow limit.

The recovery of the count's clear after le rises is pessimistic. The rise of le only asserts the clear, but OpenSTA also checks a release through the comparison of rise_q and fall_q, so 1.48 ns is an upper bound. The hold of the word's data into word_q after le rises needs nothing (slack 10.893 and 10.275 ns in a 10 ns window). The least widths of le come from the paths between rise_q and fall_q, launched by one edge of le and taken by the other in a window of 20 ns. rise_q into fall_q has 18.67 and 19.73 ns of slack at the slow and fast corners, so le must stay high for 1.33 ns, and fall_q into rise_q has 18.58 and 19.48 ns, so le must stay low for 1.42 ns (the two-decimal corner report of the CI run of commit a9a12d0). No pulse-width check of the flow binds le; the worst, on clk's low phase, asks 0.59 ns.

5.4 The function bench with the port
------------------------------------

The function bench (scripts/function_bench.py and benches/function.inc) drives minstep_top, with the port's RTL in Icarus under d_cosim, and reads each window's state from the port's outputs. A reset gives the power-up state, RX 31, which the script checks while the RF is off. A serial word for address 5 then sets RX 0, the reference, shifted on 16 edges of a 2 GHz bench clock. The RTL runs without delays, so the clock rate checks the function only, and the port's timing is the flow's. RF starts at the word's le edge, ps falls with le at 0 and loads nothing, pulses on le latch RX 1, 2, 4, 8, 16 and 31, and le held at 1 gives direct control of TX 0 and TX 31. The reference lasts 40 ns and is read over its last cycles (section 1.27), every other state lasts 20 ns and is read 15 ns after its change as before, and the run grows from 180 to 212.5 ns. A first cut shifted the word at 500 MHz in a run of 238 ns (commit a9a12d0), and the faster bench clock moved no state by more than 0.0024 dB against it.

The port's output delay in d_cosim is 1 ns, and each output reaches the drivers with a 100 ps edge through 1 kohm, the drive that the state pins had in the former bench. OpenSTA on the routed port, with an output delay added for the measure alone, gives 2.65 to 3.89 ns from le's rising edge to the outputs at the slow corner and 0.93 to 1.31 ns at the fast one, with edges of 0.11 and 0.04 ns from the clkdlybuf4s15_1 that drives each output into 5 fF. The windows are found from the outputs, so the figures do not rest on the delay.

The following table compares the bench with the port against the former bench, which drove the drivers' pins from sources (figures of the CI run of commit a243b81), at each corner. The port's figures are from runs of the bench alone on commit b6a8b3d's decks.

=========  ==========================  ==========================  ==============================
Corner     RMS step error, port (dB)   RMS step error, pins (dB)   Largest change of a state (dB)
=========  ==========================  ==========================  ==============================
tt         0.0591                      0.0593                      0.0017
ss_hot     0.0819                      0.0811                      0.0055
ss_cold    0.0904                      0.0907                      0.0015
ff_hot     0.0553                      0.0562                      0.0044
ff_cold    0.1014                      0.1016                      0.0010
=========  ==========================  ==========================  ==============================

The last column is the largest change of any state's attenuation or of the insertion loss. At tt the bench took 118 s of CPU (user and system) run alone on a quiet core, against 102 s for the former bench (section 4.3), and the run of 238 ns had taken 133 to 146 s at each corner on a shared machine. With trtol at ngspice's XSPICE value of 1 the first cut took 185 s at ff_cold against 132 s (section 1.24). The control bench takes 3.8 s of CPU. The flow bench took 166 s alone on a quiet core, with its LVS extraction already without parasitics, of which detailed routing takes about 60 s and global routing 47 s, 43 s of those in pin access. Magic's extraction for LVS took 40 s with parasitics and takes 1.5 s without, which LVS does not need. The address fault reruns the control bench, a few seconds, and the gate-swap fault one function run at tt.
