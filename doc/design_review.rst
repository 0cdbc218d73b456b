.. ----------------------------------------------------------------------------
.. design_review.rst   Findings of the plan reviews
.. ----------------------------------------------------------------------------

1 Design review
===============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and worked from the requirements and the plan alone. A second reading of the plan later added two cases on extraction (R-1 and R-2). The table below holds every finding, the fix taken and the test or run that covers it. A row whose part is not built yet names the entry of the pending list that holds it open.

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
     - Rows rms_amplitude_error and function. The RF line resistance check comes with the layout (pending).
   * - DR-6
     - A symmetric pi network cannot catch a port swap, an S12 read as S21 or a flipped phase.
     - minor
     - The S-parameter script is tested on an asymmetric pi network with an analytic answer, in both port orders, and on every state, mode and grid point.
     - tests/test_sparams.py.
   * - DR-7
     - Rg of ten times the off-state reactance forces Rg Cg to at least 3 ns, and on a tx_en edge both series FETs of the SPDT conduct for about 3 ns.
     - minor
     - Rg is set from the off-state Cgs, settling is budgeted at 12 ns typical, and the settling bench prints the window in which both series FETs conduct. The datasheet states that tx_en changes with RF off.
     - Stretch row settling and its figure both_on_ns.
   * - DR-8
     - The classic resistor equations ignore each bit's own reference loss, so every step is short and state 31 misses by 1.5 dB.
     - minor
     - Each bit is sized for its step plus its own reference loss, in the chain.
     - Row rms_amplitude_error.
   * - DR-9
     - The CI time budget was undercounted.
     - minor
     - The gate-swap fault is aimed at function_typical, which runs at tt alone.
     - CI wall time in the README.
   * - R-1
     - Metal and via resistance of the Ms and Mp branches is in no run, yet 1 ohm in each bypass makes state 31 read 0.27 dB low.
     - serious
     - Not built yet. The strap and via resistance of each branch will be worked out from the drawn core and added to the models of both schematic and extracted runs.
     - Pending entry minstep-layout.
   * - R-2
     - The four extracted rows have no run on the extracted core, so a schematic figure could pass where the extracted one fails.
     - serious
     - Not built yet. A configuration of kind analog will run the sparams bench with atten_core extracted and the SPDT as schematic, and will judge those rows.
     - Pending entry minstep-layout.
