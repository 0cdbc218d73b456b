.. ----------------------------------------------------------------------------
.. design_review.rst   Findings of the plan reviews
.. ----------------------------------------------------------------------------

1 Design review
===============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and worked from the requirements and the plan alone. A second reading of the plan later added two cases on extraction (R-1 and R-2). The design as built was reviewed once more before the corners closed and the core was drawn, from the specification, the plan, the netlists and the files of a full five-corner run, which added DR-10 to DR-15. The plan's later work (glitch-safe changes, break-before-make T/R switching, the T/R switch drawn, the control port and the phase shifter) was reviewed in the same way before any of it was built, which added DR-16 to DR-20. The landing of the glitch-safe drivers, the break-before-make T/R driver and the drawn T/R switch was read as built, with the waveforms and run folders of a clean CI run, and the budget plan for CI on two cores that followed was read against the budgets and at limits, which added DR-21 to DR-30. The table below holds every finding, the fix taken and the test or run that covers it. A row whose part is not built yet names the entry of the pending list that holds it open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Series resistance of the reference path caps return loss at R/(100 + R), so a 35 ohm path gives 11.7 dB and a 58 ohm path 8.7 dB before any capacitance counts.
     - serious
     - Series resistance budgeted at 20 ohm typical. Shunt ind_q15 inductors at RFC and COM absorb the switch capacitance.
     - Row return_loss (sparams bench, every corner).
   * - DR-2
     - Every step shrinks as on-resistance rises (ss_hot) and grows as it falls (ff_cold), because Ms leaves the path and Mp adds to R2. RMS error reaches 0.5 dB.
     - serious
     - Each bit carries always-on tracking FETs in series with R1, so its attenuating loss follows the bypass FET. Sizes are fitted at tt, ss_hot and ff_cold together.
     - Rows rms_amplitude_error and function at every corner.
   * - DR-3
     - A single off FET with its body at vss turns on at the negative peak of +5 dBm, so P1dB fails at ff_hot.
     - serious
     - Every position that is off in either state or mode is a stack of two. Every RF FET sits in its own p-well in deep n-well with a body resistor. Rg and Rb are at least ten times the reactance they face at 3.3 GHz.
     - Row input_p1db (p1db bench, both directions, every corner).
   * - DR-4
     - A 15 to 16 step with 0.1 dB per bit lined up the wrong way is zero, and res_generic_po mismatch gives a step sigma of 0.32 dB.
     - serious
     - Every resistor is res_high_po, built from at least two units so its sigma is near 1 %. The mismatch bench runs at 3.3, 3.55 and 3.8 GHz and prints the 15 to 16 step.
     - Row monotonic (mismatch bench, 20 samples).
   * - DR-5
     - Small series resistors are set by contacts that res_generic_po does not model, so the 0.5 dB bit gives 0.8 dB.
     - serious
     - Every resistor is res_high_po, whose model carries its heads. The small R1 of the T bits is a bank of wide units in parallel.
     - Rows rms_amplitude_error and function. The met5 line inside the five bits measures 0.81 ohm in the branch run (the port arms of doc/layout_notes.rst, section 1.4), above the plan's 0.3 ohm, and the run records what it and the rest of the wiring move.
   * - DR-6
     - A symmetric pi network cannot catch a port swap, an S12 read as S21 or a flipped phase.
     - minor
     - The S-parameter script is tested on an asymmetric pi network with an analytic answer, in both port orders, and on every state, mode and grid point.
     - tests/test_sparams.py.
   * - DR-7
     - Rg of ten times the off-state reactance forces Rg Cg to at least 3 ns, and on a tx_en edge both series FETs of the SPDT conduct for about 3 ns.
     - minor
     - Rg is set from the off-state Cgs, settling is budgeted at 12 ns typical, and the settling bench prints the window in which both series FETs conduct. The datasheet states that tx_en changes with RF off.
     - Project rows tr_leak and tr_settle (tr bench, every corner), which replace the overlap window that the settling bench printed before the driver became break-before-make.
   * - DR-8
     - The classic resistor equations ignore each bit's own reference loss, so every step is short and state 31 misses by 1.5 dB.
     - minor
     - Each bit is sized for its step plus its own reference loss, in the chain.
     - Row rms_amplitude_error.
   * - DR-9
     - The CI time budget was undercounted.
     - minor
     - The gate-swap fault is aimed at function_typical, which runs at tt alone, and the missing-Cc fault at the model's own RMS phase error, whose bench takes under a minute a corner. Neither reruns the P1dB sweep.
     - CI wall time in the README.
   * - R-1
     - Metal and via resistance of the Ms and Mp branches is in no run, yet 1 ohm in each bypass makes state 31 read 0.27 dB low.
     - serious
     - ``make branch-run`` takes the wiring resistance of every Ms, Mp and series-arm branch from Magic's resistance extraction of the drawn bits and puts it into the bits' netlists. With contacts and local interconnect counted in full it adds 1.0 dB of loss at tt and every row still holds.
     - The branch run recorded in doc/design_notes.rst (section 1.14), at tt and ss_hot.
   * - R-2
     - The four extracted rows have no run on the extracted core, so a schematic figure could pass where the extracted one fails.
     - serious
     - atten_core is drawn, clean in DRC and matched in LVS (signoff/atten_core.toml). signoff/minstep.toml simulates its extraction, with the well junctions added, and the SPDT as schematic.
     - Rows rms_phase_error, rms_amplitude_error, insertion_loss and return_loss (sparams bench on the extracted core, every corner).
   * - DR-10
     - Magic's sky130A technology extracts no p-well to deep n-well junction, so the 27 pw2dn diodes fail LVS, and dropping them takes the line's junction capacitance from 0.83 to 0.37 pF, which leaves 7.8 dB of return loss at ff_cold.
     - serious
     - The diodes and wire loads carry lvs_ignore, so the LVS netlist (build/lvs) has neither. scripts/junctions.py puts a pw2dn on each isolated body of the extracted netlist, sized from the drawn well, and signoff/minstep.toml simulates it. signoff's configuration of kind analog cannot simulate such a netlist, which the open item atten_core-junctions records.
     - LVS of atten_core. Rows return_loss and core_rms_amplitude_error_junctions (extracted core with its junctions, every corner, ff_cold among them).
   * - DR-11
     - The R1 banks of the T bits (40 to 43 strips, about 254 um wide) draw long collectors, about 240 fF in all and metal resistance that moves the RMS amplitude error from 0.21 to 0.44 dB.
     - serious
     - The series arm of a T bit is the always-on FET alone. Wire loads from a floorplan of the core are in the leaf schematics and atten_core, and every size was refitted with them.
     - Rows rms_amplitude_error and return_loss (sparams bench, every corner) and the crossing runs in the design notes.
   * - DR-12
     - The Cc of bit_t1 (1.90 um) and bit_t0p5 (1.97 um) are smaller than the kit's MIM generator draws, 10.8 % and 3.1 % off in LVS.
     - serious
     - The fit's lower bound of Cc is the 2.00 um square. No Cc is now under it.
     - Row rms_phase_error (sparams bench). LVS of atten_core, which compares every MIM's size.
   * - DR-13
     - The P1dB script prints no figure unless the gain falls 1 dB, and at ss_hot ngspice stops at +18 dBm, so the row can never close.
     - serious
     - The sweep ends at the highest level that every corner simulates, and where no 1 dB point lies in it the script prints that level as a lower bound, with the compression reached there.
     - Row input_p1db (p1db bench, every corner) and the script's tests.
   * - DR-14
     - The settling bench toggles d4 alone, so the 15 to 16 carry and any overshoot of the gain are not measured.
     - minor
     - The bench also changes state 15 to 16 and back, and prints the largest excursion above the final value.
     - Stretch row settling and project row glitch (settling bench, ten changes, every corner), and the script's tests.
   * - DR-15
     - The schematics were written by a Python writer that overwrote any edit, with each resistor bank as up to 43 instances.
     - minor
     - The writer and its rebuilt check are gone. The committed .sch files are the sources, and each bank is one instance array, which keeps a mismatch draw per unit.
     - Row monotonic (mismatch bench, 20 samples).
   * - DR-16
     - On 16 to 15 at ss_hot the gain rises 2.0 dB above its final value and the rise decays with the gates' time constant of about 4 ns, so a one-sided delay long enough to hide it leaves the bypassing changes at about 20 ns, on the settling limit.
     - serious
     - Each bit driver moves its bit toward attenuation at once and toward bypass after a delay (att = in OR in delayed), and the gates' transitions are shortened first.
     - Project row glitch and stretch row settling (settling bench, ten changes, every corner), the budget figures in doc/design_notes.rst, and the delay fault.
   * - DR-17
     - A latch that is transparent in serial mode loads every chip on a shared bus, and so do words of the wrong length or with nonzero top bits.
     - serious
     - Only parallel mode has a transparent latch. In serial mode the state latch is held open on a word register that loads on the rising edge of le only when exactly 16 clock edges came since le fell, the address matches and bits 14 and 15 are 0. The count is held clear while le is 1, from two registers that follow le, so edges while le is 1 are never counted and le pulses with no clock load nothing. A change of ps loads nothing.
     - Row control_failures (control bench, rtl/control_tb.sv): a case for each failing case named here, a word for another address with a second chip on the bus, words of 15 and 17 edges, nonzero top bits, edges while le is 1 before, after and from a reset, changes of ps with le at 1 and at 0, le pulses with no clock, and a reset in the middle of a word. The address_compare fault. In the CI run of commit b6a8b3d the bench gave 22 cases and no failure, and the address fault 93 failed checks (datasheet, section 10).
   * - DR-18
     - The whole circuit with its logic ran at tt alone, so the tight timing of the drivers at ss_hot and ff_cold is unseen with the logic in the loop.
     - serious
     - The function bench drives the level above (minstep_top), whose control port runs as its RTL in Icarus under d_cosim beside the transistors at every corner. A serial word with RF off sets the reference state, then pulses on le latch the RX windows and le held at 1 gives direct control of the TX windows.
     - Rows function_typical and function (function bench, every corner), and the gate_swap fault. In the CI run of commit b6a8b3d the rows gave 0.0591 dB at tt and 0.1014 dB at worst (ff_cold) against 0.4 dB, and the fault 4.23 dB.
   * - DR-19
     - Simulating the drawn SPDT in signoff/minstep.toml drops the specification's own case, and the drawn stacks spend return loss that no budget holds.
     - serious
     - signoff/minstep.toml stays as specified, with the core extracted and the T/R switch as schematic. signoff/minstep_drawn.toml runs the path with both drawn cells, and the drawn T/R switch may take at most 1 dB of return loss.
     - Rows of signoff/minstep_drawn.toml (sparams and isolation benches on both drawn cells, every corner).
   * - DR-20
     - The CPU of the later work was counted at a third of its size, so CI could pass 30 minutes unnoticed.
     - serious
     - The CPU and wall time of every added bench are measured and recorded, and long transients are split into short decks that run side by side.
     - The CPU table in doc/design_notes.rst and the CI wall time in the README.
   * - DR-21
     - CI spends 272 CPU minutes, so on a machine of two cores it needs 115 to 136 minutes, at or past the 120 after which a run does not land, before the control port and the phase shifter add their benches.
     - serious
     - Every bench is cut to what its row needs, each fault is aimed at a short bench, and the whole of CI is held within 90 CPU minutes.
     - CI's CPU and wall time on two cores in the README, and each changed bench's old and new figures and CPU in doc/design_notes.rst, section 4.
   * - DR-22
     - On 16 to 15 and 15 to 16 the gain falls 7.5 dB under the lower of its end gains for about 9 ns at ss_hot, through state 31, and no figure gives how deep or how long.
     - minor
     - The settling benches print for each change the deepest dip under the lower end gain and the time spent more than 1 dB under it, with the worst of each.
     - Figures dip_db and dip_ns of the settling and carry benches, the datasheet's switching table, and the settling script's tests.
   * - DR-23
     - The speed-up switches and the drawn T/R switch changed the loads of every row, but only the settling set and the tr bench were run at the crossings.
     - minor
     - ``make crossings`` in full on the circuits as they stand.
     - The crossings table of doc/design_notes.rst, section 2.
   * - DR-24
     - build/diode_series.inc names the extracted core's diodes, so on the schematic core of runs/schematic.toml every line of it fails and the transients crawl.
     - minor
     - runs/schematic.toml runs copies of the transient benches (``make schematic-benches``) whose include is written for its own netlist.
     - The function bench of runs/schematic.toml at tt, doc/design_notes.rst, section 1.19.
   * - DR-25
     - The tool row of signoff/pending counted 27 well junctions in atten_core, where its junction netlist holds 32.
     - minor
     - The counts in signoff/pending are those of the junction netlists.
     - signoff/pending.
   * - DR-26
     - The design notes gave p1db at ss_hot as 323 s of CPU, where CI's run folder gave 1298 s of wall time, so a budget checked against one kind of figure and met in the other proves nothing.
     - serious
     - Every bench's CPU is the user and system time of its own runs, and the budget is checked on the whole of CI pinned to two cores.
     - The CPU table of doc/design_notes.rst, section 4, and the two-core run in the README.
   * - DR-27
     - At ss_hot a P1dB level needs about 14 ns for the gates' DC and its window, so shorter levels save nothing where P1dB binds, and a sweep that starts near compression takes its small-signal gain from a level already compressed.
     - serious
     - One reference level at -10 dBm gives the small-signal gain, then the sweep jumps to coarse levels below compression and fine levels near it.
     - Row input_p1db (p1db bench, every corner), its old and new figures at ss_hot and tt in doc/design_notes.rst, and the script's tests.
   * - DR-28
     - A settling deck cut to 20 ns after its edge would raise an error for a change that settles in 23 ns, which takes down the glitch row and counts as no catch for the delay fault.
     - serious
     - Every settling deck keeps at least 30 ns plus 20 cycles after its edge.
     - The settling script's test of a change that settles past 20 ns, which prints its failing figure.
   * - DR-29
     - On 15 to 16 the 8 dB bit attenuates at once, so only 16 to 15 can see the delay fault, and rerunning the whole settling set for it costs as much as the set.
     - serious
     - The carry bench runs 16 to 15 alone with glitch and settling rows of its own, and the delay fault is aimed at its glitch row.
     - The delay fault, caught by row carry_glitch at the corners where the glitch row caught it before.
   * - DR-30
     - Five settling decks in each of five corners put 25 threads on 8 cores, and os.cpu_count ignores taskset, so a two-core run would start many decks a corner on two cores.
     - serious
     - A command bench that runs decks of its own takes the cores it is given (os.sched_getaffinity) divided by the corners running, and at least one.
     - The settling script's test of its worker count, and the two-core run of the whole of CI.
