.. ----------------------------------------------------------------------------
.. datasheet.rst   Minstep datasheet
.. ----------------------------------------------------------------------------

=========================================================================
Minstep: 5-bit 0.5 dB step attenuator with T/R switch, 3.3 to 3.8 GHz
=========================================================================

1 Description
=============

Minstep is a 5-bit digital step attenuator with 0.5 dB steps and a series-shunt SPDT transmit/receive switch, for the path of one element of a 3.3 to 3.8 GHz phased-array transceiver. It is built in SKY130 from nfet_01v8 switches, res_high_po resistors and cap_mim_m3_1 capacitors, and runs from one supply of 1.62 to 1.98 V with static CMOS state pins.

The switch capacitance of a plain pi or T bit shifts insertion phase whenever the bit changes state, which in an array turns every gain step into a pointing error. Each Minstep bit carries a phase-correction capacitor (Cc) across the resistor of its shunt arm, sized on the drawn core to cancel that shift, so insertion phase holds within 3 degrees RMS over the 32 states without calibration. Always-on FETs in each bit's attenuating arm make its loss track the bypass FET over process, supply and temperature, so the steps hold their size at every corner.

Its main figures, worst over the five sign-off corners and 3.3 to 3.8 GHz, are:

- 32 states, 0 to 15.5 dB of relative attenuation in 0.5 dB steps, monotonic under mismatch
- RMS phase error 1.88 degrees and RMS amplitude error 0.137 dB, untrimmed
- reference-state insertion loss 3.61 dB at tt and 4.70 dB worst, return loss at least 11.3 dB in every state
- isolation of the off arm 35.1 dB, input P1dB +15.6 dBm
- glitch-safe state changes: no change raises the gain more than 0.16 dB above both of its end states, and every change settles within 13.4 ns
- break-before-make T/R switching: at most -27.8 dB from TX to RX during a tx_en edge, and 14.0 ns to the new path
- static supply power 0.086 uW
- attenuator core of 65359 um2 and T/R switch of 15877 um2, both drawn
- a real-number SystemVerilog model with one parameter set per corner, within 0.004 dB of the transistors
- a control port with direct, latched and addressed serial control (16-bit words, clk up to 50 MHz) that powers up in state 31 and RX, placed and routed by the kit's stock OpenROAD flow in 80 by 80 um

2 Block diagram
===============

The core (atten_core) holds the five bits and their gate drivers and is drawn in Magic. Two shunt inductors outside it resonate the switch capacitance at each end and hold the RF path at 0 V DC. The T/R switch (tr_switch) follows at COM. It holds the SPDT and its break-before-make driver and is drawn in Magic as one cell. The control port (control) is synthesised logic between the pins and the drivers, placed and routed by the kit's stock OpenROAD flow. It takes the state from parallel pins or from an addressed serial word and holds a power-up state.

::

            rst_n  ps  le  clk  si  a0..a2  d0..d4  tx_en  p0..p4
              |    |   |    |   |     |       |       |      |
            +-----------------------------------------------------+
            |                   control port                      |  phase_state (to the
            +-----------------------------------------------------+  phase shifter)
              att_state[0]  [3]     [1]     [4]     [2]   tx_mode
                 |          |       |       |       |       |
               [drv]      [drv]   [drv]   [drv]   [drv]   [drv]
                 |          |       |       |       |       |
    RFC -+-----[0.5 T]----[4 pi]--[1 T]---[8 pi]--[2 T]-+- COM --[ SPDT ]-+-- TX
         |                                              |                 +-- RX
       [Lrfc]              atten_core                 [Lcom]      tr_switch
         |                                              |
        vss                                            vss

The inductors are lumped models with a Q of 15 at 3.55 GHz (spice/ind_q15.spice) of 3.60 nH at RFC and 2.25 nH at COM. Every RF FET sits in its own p-well in deep n-well at vdd, with its body returned to vss through a resistor, and every FET that is off in the reference state or in either T/R mode is a stack of two.

3 Ports
=======

The top level is the subcircuit minstep_top in spice/minstep_top.spice, which holds the control port and the transistor path, the subcircuit minstep in spice/minstep.spice. The following table lists the ports of minstep_top.

===========  ===================  ==============================================================
Port         Kind                 Function
===========  ===================  ==============================================================
rfc          RF, 50 ohm, 0 V DC   beamformer side
tx           RF, 50 ohm, 0 V DC   to the power amplifier
rx           RF, 50 ohm, 0 V DC   from the low-noise amplifier
rst_n        CMOS input           0 forces the power-up state
ps           CMOS input           0 parallel, 1 serial
le           CMOS input           latch enable in parallel mode, load strobe in serial mode
clk          CMOS input           serial clock
si           CMOS input           serial data, sampled on the rising edge of clk
a0 to a2     CMOS input           chip address, strapped
d0 to d4     CMOS input           parallel attenuation state
tx_en        CMOS input           parallel T/R mode
p0 to p4     CMOS input           parallel phase state, held for the phase shifter
vdd          supply               1.62 to 1.98 V
vss          supply               ground
===========  ===================  ==============================================================

The RF ports must be AC coupled outside, because the shunt inductors hold the RF path at 0 V DC. Inside, the port's outputs att_state and tx_mode drive the pins d0 to d4 and tx_en of minstep, and phase_state leaves the block for the phase shifter. minstep keeps the ports of the attenuator and T/R switch alone (rfc, tx, rx, d0 to d4, tx_en, vdd, vss), so it can also be driven straight from static pins.

In simulation the port runs as its RTL (rtl/control.sv) in Icarus Verilog under ngspice's d_cosim. minstep_top names the code model control_port, and a bench defines it with the path of its compiled copy, as scripts/function_bench.py does. The bridges switch at half the supply, and each output reaches the drivers with a 100 ps edge through 1 kohm, the drive that the state pins had before the port. The routed port drives each output from a clkdlybuf4s15_1, whose edge into 5 fF is 0.04 to 0.11 ns, 0.9 to 3.9 ns after le rises (OpenSTA on the routed port, fast and slow corners).

4 Control
=========

4.1 Control modes
-----------------

The control port sets the attenuation state, the T/R mode and the phase state from the parallel pins or from a serial word, selected by ps. The following table lists its three modes.

========  ====  =====================  ===================================================================
Mode      ps    le                     State taken
========  ====  =====================  ===================================================================
Direct    0     held at 1              follows d0 to d4, tx_en and p0 to p4
Latched   0     pulse                  the pins while le is 1, held from the falling edge of le
Serial    1     rising edge            the last 16 bits shifted in at si, if the word is whole and addressed to this chip
========  ====  =====================  ===================================================================

A state latch drives the outputs. In parallel mode it is transparent while le is 1. In serial mode it is held open on a word register that loads only on the rising edge of le, so no level of le makes the serial path transparent, and edges of si and clk never reach the outputs. A change of ps loads nothing. The state holds until the first rising edge of le in the new mode, which in parallel mode opens the latch on the pins and in serial mode takes a word if one is whole. On the first serial word after parallel control the latch turns to the word register on the same edge that loads it, so for the skew between those two registers the outputs can show the serial state held before.

4.2 Serial word
---------------

A word is 16 bits, shifted in LSB first on the rising edges of clk while le is 0. The following table gives its bits.

==========  ======================================
Bits        Content
==========  ======================================
0 to 4      attenuation state, bit 0 the 0.5 dB bit
5           tx_en
6 to 10     phase state
11 to 13    chip address, bit 11 against a0
14, 15      0
==========  ======================================

The rising edge of le takes the word only when exactly 16 rising edges of clk came since le last fell, bits 11 to 13 match a0 to a2 and bits 14 and 15 are 0. Any other word is ignored and the state is unchanged, so a word of 15 or 17 edges, a word for another address, a word with either top bit set and a pulse on le with no clock between load nothing. Edges of clk while le is 1 are never counted. Chips on one bus share clk, si and le, each with its own strapped address, and a host writes one chip a word.

4.3 Power-up and reset
----------------------

While rst_n is 0 the outputs hold attenuation state 31, RX mode and phase state 0, whatever the other inputs are, and the edge count is cleared. When rst_n rises with ps at 0 and le at 1 the pins take over at once, so direct control with le tied high needs no strobe. Otherwise the power-up state holds until the first rising edge of le. The reset test (rtl/control_reset_tb.sv) finds no unknown output in or after reset with ps and le at each level, and with every other input unknown while rst_n is 0.

4.4 Timing
----------

The port is placed and routed by the kit's stock OpenROAD flow for clk at 50 MHz, with the Liberty corners ss at 1.60 V and 100 C and ff at 1.95 V and -40 C and a 5 % derate. The constraints time le as a clock that rises half a clk period after the last edge of a word and falls half a period after the next edge. The following table gives the least times that the routed port needs, the worse of the two corners, each the window of the constraints less the routed slack. The slack was read with OpenSTA from a run of the flow bench whose routed netlist and corner report are the same as in the CI run of commit b6a8b3d (design notes, section 5.3).

================================================  ============
Parameter                                          Least
================================================  ============
clk period                                         20 ns
si set-up before clk rises                         0.13 ns
si hold after clk rises                            0.19 ns
le rising after the last clk rising edge           3.96 ns
clk rising after le rises                          1.48 ns
le falling before the first clk rising edge        1.33 ns
d, tx_en, p set-up before le falls                 0 ns
d, tx_en, p hold after le falls                    1.37 ns
le high                                            1.33 ns
le low                                             1.42 ns
================================================  ============

ps is timed as changing only while le is 0. A change with le at 1 loads nothing either (section 4.1), but its timing against the pins is not checked. a0 to a2 are strapped and untimed, and rst_n is taken as static. The widths of le come from the paths between rise_q and fall_q, which le's two edges clock, in a window of 20 ns each (slack 18.67 and 18.58 ns at the slow corner). The flow's pulse-width checks ask less of le.

4.5 Attenuation state
---------------------

The state is k = 16 d4 + 8 d3 + 4 d2 + 2 d1 + d0 at the pins of minstep, which att_state drives, and the attenuation relative to state 0 is 0.5 dB times k. The following table gives each pin's bit.

=======  ===============  ===========  ====================
Pin      Attenuation      Bit type     Place from RFC
=======  ===============  ===========  ====================
d0       0.5 dB           T            1
d1       1 dB             T            3
d2       2 dB             T            5
d3       4 dB             pi           2
d4       8 dB             pi           4
=======  ===============  ===========  ====================

State 0 (every pin low) is the reference state, with the least loss. Each bit's driver moves the bit toward attenuation as soon as its pin rises, and toward bypass only after a delay of 4 to 7 ns once its pin falls. On a change that moves several bits the gain therefore passes through the union of the two states, never above both of them, and a major carry such as 16 to 15 gives no gain burst. A short pulse after every driver edge closes a small switch across each gate resistor, so the gates move in 1 to 2 ns, and the resistors alone hold the gates once they have settled. Section 6 gives the settling and the gain rise of each change.

4.6 T/R mode
------------

tx_en high (tx_mode from the port) connects RFC to TX and turns the RX arm off, and tx_en low connects RFC to RX. The driver of the T/R switch is break-before-make. On either edge it first turns the off-going shunt stack on and the on-going one off, and it raises the on-going series gates only once a replica of the off-going series gate, fed from the driver ahead of its gate resistor, has fallen below the FET threshold. tx_en must still change with RF off in normal use. The order protects the LNA when it does not, because a PA tone at TX reaches RX at no more than the leak of section 6 while the edge passes.

5 Electrical characteristics
============================

Every figure below is the worst over the five sign-off corners and over 3.3 to 3.8 GHz unless the conditions say otherwise. The corners are tt (1.8 V, 27 C), ss with passives high at 1.62 V and -40 and 95 C, and ff with passives low at 1.98 V and -40 and 95 C. Phase and amplitude errors are taken relative to state 0, against the ideal 0.5 dB step, untrimmed, as RMS over the 32 states in both modes. The source column says what was simulated: the extracted core is Magic's capacitance extraction of atten_core with a well diode on each isolated body, with the SPDT and its driver as schematics, and the model is the real-number model of section 8.

The table is from ``signoff run signoff/minstep.toml`` in the CI run of commit b6a8b3d (section 10).

.. list-table::
   :header-rows: 1
   :widths: 22 24 10 12 9 13

   * - Parameter
     - Conditions
     - Limit
     - Worst
     - At
     - Source
   * - RMS phase error
     - 32 states
     - at most 3 deg
     - 1.88 deg
     - ff_hot
     - extracted core
   * - RMS amplitude error
     - 32 states
     - at most 0.4 dB
     - 0.137 dB
     - ss_cold
     - extracted core
   * - Insertion loss
     - state 0
     - at most 8 dB
     - 4.70 dB
     - ss_hot
     - extracted core
   * - Return loss
     - every state, RFC and TX or RX
     - at least 10 dB
     - 11.31 dB
     - ss_hot
     - extracted core
   * - Isolation
     - off SPDT arm
     - at least 25 dB
     - 35.1 dB
     - ss_hot
     - schematic
   * - Input P1dB
     - state 0, 3.5 GHz, transient power sweep to +17 dBm in nine levels
     - at least +5 dBm
     - +15.6 dBm
     - ss_hot
     - extracted core
   * - Static supply power
     - tt, 1.8 V, 27 C
     - at most 2 uW
     - 0.086 uW
     - tt
     - extracted core
   * - Smallest step
     - 20 mismatch samples, 3.3, 3.55 and 3.8 GHz
     - above 0 dB
     - 0.374 dB
     - tt
     - extracted core
   * - Whole circuit in transient
     - through the control port, drivers switching, 3.5 GHz, RMS step error, tt
     - at most 0.4 dB
     - 0.059 dB
     - tt
     - extracted core
   * - Whole circuit in transient
     - as above, every corner
     - at most 0.4 dB
     - 0.101 dB
     - ff_cold
     - extracted core
   * - Model against transistors
     - relative attenuation, 3.5 GHz, 32 states, both modes
     - at most 0.2 dB
     - 0.0036 dB
     - ff_hot
     - model
   * - IIP3 (stretch)
     - state 0, two-tone transient
     - at least +15 dBm
     - +29.4 dBm
     - ss_hot
     - extracted core
   * - Settling (stretch)
     - nine changes of state of section 6.1 (all but 16 to 15), to 0.1 dB of the final value
     - at most 20 ns
     - 13.4 ns
     - ss_hot
     - extracted core

The project's own rows follow. The next table gives them from the same run.

.. list-table::
   :header-rows: 1
   :widths: 22 24 10 12 9 13

   * - Parameter
     - Conditions
     - Limit
     - Worst
     - At
     - Source
   * - Gain rise during a change
     - nine changes of state of section 6.1 (all but 16 to 15), above the higher end state
     - at most 0.5 dB
     - 0.162 dB
     - ff_hot
     - extracted core
   * - Gain rise on the carry
     - change from 16 to 15, above the higher end state
     - at most 0.5 dB
     - 0.0015 dB
     - ff_hot
     - extracted core
   * - Settling of the carry (printed only)
     - change from 16 to 15, to 0.1 dB of the final value
     - at most 20 ns
     - 12.7 ns
     - ss_hot
     - extracted core
   * - T/R leak
     - peak TX to RX gain during either tx_en edge
     - at most -20 dB
     - -27.8 dB
     - ff_cold
     - schematic T/R switch
   * - T/R switching time
     - tx_en edge to 0.1 dB of the final path gain
     - at most 20 ns
     - 14.0 ns
     - ss_hot
     - schematic T/R switch
   * - RMS phase error of the model
     - 32 states, both modes, 51 points
     - at most 3 deg
     - 1.83 deg
     - ff_hot
     - model
   * - RMS amplitude error of the core
     - core and its two inductors between 50 ohm ports
     - at most 0.4 dB
     - 0.268 dB
     - ss_hot
     - extracted core
   * - Mean 15 to 16 step (printed only)
     - 20 mismatch samples
     - above 0 dB
     - 0.710 dB
     - tt
     - extracted core
   * - Noise figure against loss (printed only)
     - RX mode, states 0 and 31, 3.55 GHz
     - at most 0.2 dB
     - 0.545 dB
     - ff_cold
     - extracted core

The control port's rows follow, from the same run. The logic benches run once, with no corner, and the flow's slack is taken at its own Liberty corners, slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C).

==============================================  =============  ==========
Row                                             Limit          Figure
==============================================  =============  ==========
Failed checks of the self-checking bench        at most 0      0 of 22 cases
Unknown outputs in and after reset              at most 0      0
Set-up slack at 50 MHz, slow and fast           at least 0 ns  0.000 ns (1)
Hold slack, slow                                at least 0 ns  0.70 ns
Hold slack, fast                                at least 0 ns  0.21 ns
DRC violations of the flow's deck               at most 0      0
Detailed-routing violations                     at most 0      0
LVS mismatches, Magic and netgen                at most 0      0
==============================================  =============  ==========

(1) The paths into the state latch borrow time, and OpenSTA reports a borrowing path's slack as 0 while it meets the latch's closing edge. Every flip-flop has at least 6.05 ns of set-up slack at the slow corner. The flow's DRC deck checks the back-end layers only (section 9).

The P1dB bench sweeps the input up to +17 dBm. The speed-up switches across the bypass FETs' gate resistors see the line's swing at the top of the sweep, so the gain now compresses by 1 dB at +15.6 to +16.7 dBm, and at ff_cold by 0.89 dB at +17 dBm, which is printed as a lower bound (design notes, section 3). The core's own row in signoff/atten_core.toml, which simulates Magic's netlist without the well diodes, is 0.194 dB at ss_cold.

The following table gives the typical figures at tt, 3.3 to 3.8 GHz, from the same run.

=================================  ==============
Parameter                          Value at tt
=================================  ==============
Insertion loss, state 0            3.61 dB
RMS amplitude error                0.101 dB
RMS phase error                    1.11 deg
Return loss, every state           14.09 dB
=================================  ==============

5.1 Noise figure
----------------

In RX mode the path from RX to RFC is passive, so its noise factor referred to 290 K is 1 + (L - 1) T / 290 K, where L is its available loss and T its temperature. The following table gives the available loss at 3.55 GHz from the noise bench (noiseless 50 ohm at every port) and the noise figure that it gives at each corner's temperature.

=========  ===============================  ==============================  ===============================  ==============================
Corner     Available loss, state 0 (dB)     Noise figure, state 0 (dB)      Available loss, state 31 (dB)    Noise figure, state 31 (dB)
=========  ===============================  ==============================  ===============================  ==============================
tt         3.54                             3.63                            19.02                            19.17
ss_hot     4.43                             5.13                            19.99                            21.01
ss_cold    3.57                             3.06                            19.13                            18.19
ff_hot     4.00                             4.66                            19.48                            20.50
ff_cold    2.80                             2.37                            18.32                            17.39
=========  ===============================  ==============================  ===============================  ==============================

The .noise figure (nf_ref_db and nf_31_db in the bench) reads 0.21 to 0.54 dB lower than the noise figure of the table, because the kit's nfet_01v8 model makes about 22 % less channel noise than 4kT/Ron in a conducting switch at zero drain voltage (design notes, section 1.20). The table's figures are the ones to use.

5.2 With the T/R switch drawn
-----------------------------

signoff/minstep.toml simulates the T/R switch as schematic, as the specification states. signoff/minstep_drawn.toml runs the same rows with the core and the T/R switch both drawn and extracted with their well diodes, so that only the two inductors stay lumped. The following table gives its figures from the same commit.

==============================  ===============  ==========  ==========
Row                             Limit            Worst       At
==============================  ===============  ==========  ==========
RMS phase error                 at most 3 deg    2.01 deg    ff_hot
RMS amplitude error             at most 0.4 dB   0.167 dB    ss_cold
Insertion loss, state 0         at most 8 dB     4.80 dB     ss_hot
Return loss, every state        at least 10 dB   11.24 dB    ss_hot
Isolation of the off arm        at least 25 dB   31.0 dB     ss_hot
==============================  ===============  ==========  ==========

The drawn T/R switch's own row in signoff/spdt.toml, isolation of the off arm on Magic's netlist without the well diodes, is 28.9 dB at ss_hot.

6 Switching
===========

6.1 State changes
-----------------

Two benches run one short transient at 3.55 GHz from RFC to RX for each change of the table below and measure the gain with a sliding one-cycle window. The settling bench holds 0 to 31 and back, both directions of 1-2, 3-4 and 7-8, and 15 to 16. The carry bench holds 16 to 15 alone. Settling runs from the pin edge to the last moment the gain lies more than 0.1 dB from its final value, and the rise is the largest excursion of the gain above the higher of its two end gains. The dip is the deepest fall of the gain under the lower of its two end gains, and the time under is how long the gain lies more than 1 dB under it. The following table gives the worst of each over the five corners, from the CI run of commit c1473b7.

========  =============  =======  =========  =======  ========  =======  ===============  =======
Change    Settling (ns)  At       Rise (dB)  At       Dip (dB)  At       Time under (ns)  At
========  =============  =======  =========  =======  ========  =======  ===============  =======
0 to 31   6.11           ss_cold  0.162      ff_hot   0.42      ff_cold  0
31 to 0   13.43          ss_hot   0.013      ff_hot   0.50      ff_hot   0
1 to 2    11.29          ss_hot   0.046      ff_hot   0.57      ff_hot   0
2 to 1    11.01          ss_hot   0.001      ff_hot   0.54      ff_hot   0
3 to 4    12.98          ss_hot   0.083      ff_hot   1.57      ff_hot   7.97             ss_hot
4 to 3    11.78          ss_hot   0.009      ff_cold  1.59      ff_hot   8.01             ss_hot
7 to 8    13.27          ss_hot   0.057      ff_hot   3.78      ff_hot   8.62             ss_hot
8 to 7    12.26          ss_hot   0.002      ff_hot   3.84      ff_hot   8.62             ss_hot
15 to 16  13.32          ss_hot   0.122      ff_hot   7.83      ff_hot   9.08             ss_hot
16 to 15  12.70          ss_hot   0.001      ff_hot   7.92      ff_cold  9.01             ss_hot
========  =============  =======  =========  =======  ========  =======  ===============  =======

The locked settling row and the project's glitch row cover the nine changes of the settling bench, and the carry rows cover 16 to 15. Changes that bypass a bit settle last, because they wait for the bypass delay. While the delay lasts the gain dips toward the union of the two states: on the major carries between 15 and 16 it falls nearly 8 dB under the lower end gain, as deep as state 31, for 5 to 9 ns. An array that steps its gain through these changes sees that dip. The gain rises at most 0.16 dB above both end states.

6.2 T/R switching
-----------------

The tr bench takes tx_en low, high and low again (tx_en through 1 kohm with 100 ps edges). A tone at RX (3.55 GHz, -10 dBm) is on through the first falling edge, and a tone at TX through the rising edge and the second falling edge, each source behind its 50 ohm, with RFC at 50 ohm. The leak is the largest TX-to-RX gain while an edge passes, against the steady isolation in the same run, and the switching time runs from the edge to within 0.1 dB of the final gain of the path that the new mode selects. The following table gives the figures at each corner, from the CI run of commit c1473b7.

=========  ==========  ===============  ==============
Corner     Leak (dB)   Isolation (dB)   Switching (ns)
=========  ==========  ===============  ==============
tt         -31.7       38.9             10.8
ss_hot     -32.8       36.5             14.0
ss_cold    -33.4       38.8             13.1
ff_hot     -28.9       37.6             10.2
ff_cold    -27.8       42.1             8.8
=========  ==========  ===============  ==============

The leak comes from the step of gate current at the driver's edges, not from RF through both arms, which never conduct together.

7 Typical performance curves
============================

The curves come from the real-number model, which makes the fine frequency sweep of every state at every corner that a transistor run cannot make in CI. Its parameter sets were written by ``make model`` on commit 5dff96f and the plots by ``make datasheet`` from them. Each plot shows tt beside the corner that is worst for the figure plotted.

.. figure:: datasheet_attenuation.png

   Relative attenuation of the 32 states, RFC to TX, at tt and at ss_cold, the corner of the largest RMS amplitude error.

.. figure:: datasheet_errors.png

   Amplitude error and phase error of every state at 3.30, 3.55 and 3.80 GHz, both modes. The worst corners are ss_cold for amplitude and ff_hot for phase.

.. figure:: datasheet_return_loss.png

   Return loss of every state at the RFC and TX ports, at tt and at ss_hot, the corner of the smallest return loss.

.. figure:: datasheet_model_vs_transistors.png

   The model against the whole path on transistors, relative attenuation at 3.5 GHz, every state, both modes and every corner.

8 Real-number model
===================

model/minstep.sv is a real-number SystemVerilog model of the whole path. Each block is a two-port given by its S-parameters at 11 frequencies from 3.3 to 3.8 GHz: the core in each of its 32 states, the two shunt inductors, and the T/R switch in each mode with its off port at 50 ohm. The core is drawn as one flat cell whose bits couple through the drawn line, so the model takes the whole core as one block in each state rather than a bit at a time. For the asked frequency the model interpolates each block linearly in its real and imaginary parts, cascades the four blocks of the path as ABCD matrices, and turns the product back into S-parameters.

The following table lists the model's parameters and ports.

===============  ==========  ================  ==========================================================
Name             Direction   Type              Function
===============  ==========  ================  ==========================================================
CORNER           parameter   string            parameter set read, PARAM_DIR/CORNER.params (default tt)
PARAM_DIR        parameter   string            folder of the sets (default model/params)
PARAM_FILE       parameter   string            a set read in place of the above; also +params=FILE
d0 to d4         input       logic             attenuation state
tx_en            input       logic             T/R mode
freq_hz          input       real              frequency, 3.3e9 to 3.8e9
s21_db           output      real              gain from RFC to the selected port
s21_deg          output      real              insertion phase, (-180, 180]
s12_db           output      real              gain from the selected port to RFC
s12_deg          output      real              its phase
s11_db           output      real              reflection at RFC (return loss is its negative)
s22_db           output      real              reflection at the selected port
===============  ==========  ================  ==========================================================

The parameter sets model/params/tt.params, ss_hot.params, ss_cold.params, ff_hot.params and ff_cold.params are generated by ``make model``, which runs the model bench at each corner and copies the set that the bench wrote. A set that is missing, short or garbled, a frequency outside 3.3 to 3.8 GHz (the model does not extrapolate), or a control that is unknown after time 0 stops the simulation with a message. At time 0 an unknown control leaves every output NaN instead, because the testbench may still drive it later in that time step. It runs in Icarus Verilog (``iverilog -g2012``) and passes Verilator's lint with no warning. model/sweep_tb.sv sweeps every state and mode and prints one line per point::

    iverilog -g2012 -o sweep.vvp model/sweep_tb.sv model/minstep.sv
    vvp -n sweep.vvp +params=model/params/tt.params +fstart=3.3e9 +fstop=3.8e9 +points=51

model/minstep_top.sv puts the control port in front of the model, with the same RTL (rtl/control.sv) that the flow places and the function bench runs, so a channel simulation writes states as the chip takes them: parallel pins, latch strobes or serial words. Its ports are those of section 3 less the RF and supply pins, with freq_hz and the six S-parameter outputs of the table above, and att_state, tx_mode and phase_state as outputs. Icarus passes no string parameter down to the inner model, so minstep_top reads its set from +params=FILE, or model/params/tt.params without it. rtl/control_tb.sv drives it in each mode and compares its gain and phase with a second model set straight to the expected state::

    iverilog -g2012 -o control_tb.vvp rtl/control_tb.sv model/minstep_top.sv model/minstep.sv rtl/control.sv
    vvp -n control_tb.vvp +params=model/params/tt.params

The model bench (``model`` in signoff/minstep.toml, scripts/model_bench.py) makes its own parameter set at each corner and never reads the committed ones. It simulates the extracted core in every state, the inductors, and the T/R switch with its driver in each mode, writes the set, runs the model in Icarus over the 32 states in both modes, and simulates the whole path on transistors at 3.5 GHz. Its figure error_db is the largest difference of relative attenuation between the two. Each block run returns the ports to ground at DC as the path does, because the switch FETs sit at 0 V drain to source, where their small-signal response follows the DC state closely (design notes, section 1.15). The following table gives the bench's figures at each corner from ``make model`` on commit 5dff96f.

=========  =================  ==================  ======================  ====================
Corner     error_db (dB)      Phase diff. (deg)   RMS amp. error (dB)     RMS phase error (deg)
=========  =================  ==================  ======================  ====================
tt         0.0015             0.045               0.101                   1.11
ss_hot     0.0014             0.082               0.117                   0.87
ss_cold    0.0012             0.003               0.137                   1.00
ff_hot     0.0036             0.153               0.076                   1.83
ff_cold    0.0027             0.008               0.130                   0.91
=========  =================  ==================  ======================  ====================

The RMS errors in this table are the model's over 51 points of the band. At ff_hot the model's RMS phase error of 1.83 degrees lies within 0.06 degrees of the transistor figure of section 5, which is the size of the difference left at that corner. Every ngspice run of the project, the model bench's too, uses the sign-off's settings (num_threads=1, ng_nomodcheck, norefvalue, numdgt=10, ngbehavior=hsa). Without ngbehavior=hsa the m=1 that the kit's xschem symbol writes on each res_high_po replaces the model's own m=0.5 and doubles its poly capacitance, so a plain ngspice run of the netlists gives other figures.

9 Layout
========

atten_core is drawn by mag/atten_core.tcl, a Magic script that places the kit's device generators and wires them (``make layout``). It measures 453.8 by 143.9 um, an area of 65359 um2 (atten_core.area_um2 from ``signoff run signoff/atten_core.toml`` on commit 5dff96f), and is clean in KLayout's and Magic's rules with an LVS match in the same run. The bits lie from RFC in the west to COM in the east along a met5 line. Under each bit's rails a row holds the speed-up switches across its gate resistors, and the drivers lie in one row below.

.. figure:: atten_core_layout.png

   atten_core as drawn (``make layout-png``).

The T/R switch is drawn by mag/tr_switch.tcl, which uses the same procedures, as one cell (tr_switch) of 282.9 by 56.1 um, an area of 15877 um2 (tr_switch.area_um2 from ``signoff run signoff/spdt.toml`` on commit 5dff96f), clean in both rule decks with an LVS match in the same run. Its eight FETs lie in one row under the met5 line, COM in the middle and TX and RX at the ends, with their gate and body resistors folded below them, the shunt stacks dropping to a ground rail, and the break-before-make driver in the middle of the lowest row.

.. figure:: tr_switch_layout.png

   tr_switch as drawn (``make layout-png``).

The control port is placed and routed by the kit's stock OpenROAD flow on sky130_fd_sc_hd (``make flow``) in a die of 80 by 80 um. It holds 203 cells without fill, 2277 um2 of them, and has no routing or DRC violation in the flow's own checks, which cover the back-end layers. Magic's full DRC of the routed GDS, run by hand, reports 54 licon.8a errors (poly overlap of poly contact) that no cell shows alone. They are not traced yet and stay open in signoff/pending. Magic's extraction of its GDS matches the routed netlist in netgen (the flow bench, section 10).

.. figure:: control_layout.png

   The control port as routed (``make layout-png`` after ``make flow``).

The two inductors are not drawn. doc/layout_notes.rst gives the drawn figures and the wiring.

10 Sign-off
===========

``signoff run`` judges four configurations, and CI (.ci/run) runs each on a clean clone after the product tests. The following table lists them.

==========================  ======================================================================================
Configuration               What it judges
==========================  ======================================================================================
signoff/minstep.toml        every row of section 5 and the switching rows of section 6, at the five corners, on the extracted core with its well diodes and the T/R switch as schematic, and the control port's benches and flow
signoff/atten_core.toml     the drawn core: DRC, LVS and the core's row on Magic's extraction
signoff/spdt.toml           the drawn T/R switch: DRC, LVS and its isolation on Magic's extraction
signoff/minstep_drawn.toml  the path's rows with the core and the T/R switch both drawn and extracted with their well diodes
==========================  ======================================================================================

The following table gives the faults that are planted in a copy of the project to show that the checks can fail.

=====================  ===========================================================================  ============================
Fault                  Slip                                                                         Caught by
=====================  ===========================================================================  ============================
gate_swap              TX shunt gates of the SPDT on tx_on in place of tx_shunt_on                  whole circuit at tt
missing_cc             8 dB bit drawn and netlisted without its two Cc                              RMS phase error of the model
missing_ground_via     a ground via left out of the drawn core                                      LVS
delay_left_out         8 dB bit's driver drawn and netlisted with its delay's input on its own pin  gain rise on 16 to 15
address_compare        control port takes every word whatever its address                           control bench
=====================  ===========================================================================  ============================

The gate-swap fault sits in the SPDT's schematic (xschem/spdt.sch), which signoff/minstep.toml simulates from its source. The delay fault changes the drawing and the netlist alike, so LVS still matches and only a glitch row can catch it. Only 16 to 15 shows it, because on 15 to 16 the 8 dB bit attenuates at once, so it is aimed at the carry bench's glitch row. The address fault drops the comparison of bits 11 to 13 with a0 to a2 from rtl/control.sv. In the CI run of commit b6a8b3d each of the five faults turned its row from passing to failing: gate_swap at tt (4.23 dB against 0.4 dB), missing_cc at all five corners (3.11 to 3.80 deg against 3 deg), delay_left_out at four corners (up to 1.33 dB against 0.5 dB, with ss_cold still at 0.0005 dB), address_compare with 93 failed checks against none, and missing_ground_via in LVS.

The control port's self-checking bench (rtl/control_tb.sv, run by scripts/control_bench.py) drives model/minstep_top.sv and a second control port at another address on the same clk, si and le, and checks the outputs, gain and phase of every state it writes against a model set straight to the expected state. Its 22 cases cover direct control of every state in RX and TX, latched and serial control, one state a bit and both ends of the range at 3.3, 3.55 and 3.8 GHz, the states after reset with le at 0 and at 1, a word for the other address, words of 15 and 17 edges, each top bit set, clock edges while le is 1 before, after and from a reset, changes of ps with le at 1 after a reset and with le at 0 in both directions, pulses on le with no clock after a reset, a word and a parallel state, and a reset in the middle of a word.

In the CI run of commit b6a8b3d every configuration ends in SIGNOFF PASS. signoff/pending, which CI prints, keeps four items open. The printed noise row is unmet for the reason of section 5.1, the front-end DRC of the routed control port is open for the reason of section 9, and the other two are limits of the sign-off tool rather than of the design. signoff tells a command bench neither how many corners it runs at once nor which are still to come, so the first corner of the settling or carry bench can run more decks side by side than its share of the cores. signoff also judges a drawn cell on Magic's extraction, which holds no p-well to deep n-well junction, so scripts/junctions.py adds the well diodes of both drawn cells, and signoff/minstep.toml and signoff/minstep_drawn.toml simulate those netlists in their place. signoff therefore labels their rows as met on the schematic, although the cells in them are the extracted ones. The phase shifter, which the specification names as later work, is listed there as not built yet.
