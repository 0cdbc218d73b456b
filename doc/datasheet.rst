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
- RMS phase error 1.67 degrees and RMS amplitude error 0.132 dB, untrimmed
- reference-state insertion loss 3.56 dB at tt and 4.64 dB worst, return loss at least 11.8 dB in every state
- isolation of the off arm 35.1 dB, input P1dB above +17 dBm
- static supply power 0.020 uW
- attenuator core of 46623 um2
- a real-number SystemVerilog model with one parameter set per corner, within 0.004 dB of the transistors

2 Block diagram
===============

The core (atten_core) holds the five bits and their gate drivers and is drawn in Magic. Two shunt inductors outside it resonate the switch capacitance at each end and hold the RF path at 0 V DC. The T/R switch (tr_switch) follows at COM. It holds the SPDT and its break-before-make driver and is drawn in Magic as one cell.

::

            d0      d3      d1      d4      d2                tx_en
             |       |       |       |       |                  |
          [drv]   [drv]   [drv]   [drv]   [drv]               [drv]
             |       |       |       |       |                  |
    RFC -+-[0.5 T]-[4 pi]--[1 T]--[8 pi]--[2 T]-+- COM --[ SPDT ]-+-- TX
         |                                      |                 +-- RX
       [Lrfc]          atten_core             [Lcom]      tr_switch
         |                                      |
        vss                                    vss

The inductors are lumped models with a Q of 15 at 3.55 GHz (spice/ind_q15.spice) of 3.60 nH at RFC and 2.25 nH at COM. Every RF FET sits in its own p-well in deep n-well at vdd, with its body returned to vss through a resistor, and every FET that is off in the reference state or in either T/R mode is a stack of two.

3 Ports
=======

The top level is the subcircuit minstep in spice/minstep.spice. The following table lists its ports.

===========  ===================  ==============================================================
Port         Kind                 Function
===========  ===================  ==============================================================
rfc          RF, 50 ohm, 0 V DC   beamformer side
tx           RF, 50 ohm, 0 V DC   to the power amplifier
rx           RF, 50 ohm, 0 V DC   from the low-noise amplifier
d0 to d4     CMOS input           attenuation state
tx_en        CMOS input           T/R mode
vdd          supply               1.62 to 1.98 V
vss          supply               ground
===========  ===================  ==============================================================

The RF ports must be AC coupled outside, because the shunt inductors hold the RF path at 0 V DC.

4 Control
=========

4.1 Attenuation state
---------------------

The state is k = 16 d4 + 8 d3 + 4 d2 + 2 d1 + d0, and the attenuation relative to state 0 is 0.5 dB times k. The following table gives each pin's bit.

=======  ===============  ===========  ====================
Pin      Attenuation      Bit type     Place from RFC
=======  ===============  ===========  ====================
d0       0.5 dB           T            1
d1       1 dB             T            3
d2       2 dB             T            5
d3       4 dB             pi           2
d4       8 dB             pi           4
=======  ===============  ===========  ====================

State 0 (every pin low) is the reference state, with the least loss. The pins are static, and a new state settles to within 0.1 dB in at most 14.7 ns after a pin edge. On the change from state 16 to state 15, which moves every bit, the gain rises up to 2.3 dB above its final value for about 2 ns.

4.2 T/R mode
------------

tx_en high connects RFC to TX and turns the RX arm off, and tx_en low connects RFC to RX. tx_en must change with RF off, because both series FETs of the SPDT conduct for 4.1 to 4.4 ns after its edge.

5 Electrical characteristics
============================

Every figure below is the worst over the five sign-off corners and over 3.3 to 3.8 GHz unless the conditions say otherwise. The corners are tt (1.8 V, 27 C), ss with passives high at 1.62 V and -40 and 95 C, and ff with passives low at 1.98 V and -40 and 95 C. Phase and amplitude errors are taken relative to state 0, against the ideal 0.5 dB step, untrimmed, as RMS over the 32 states in both modes. The source column says what was simulated: the extracted core is Magic's capacitance extraction of atten_core with a well diode on each isolated body, with the SPDT and its driver as schematics, and the model is the real-number model of section 7.

The table is from ``signoff run signoff/minstep.toml`` on commit 2a12f02 (section 9).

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
     - 1.67 deg
     - ff_hot
     - extracted core
   * - RMS amplitude error
     - 32 states
     - at most 0.4 dB
     - 0.132 dB
     - ss_cold
     - extracted core
   * - Insertion loss
     - state 0
     - at most 8 dB
     - 4.64 dB
     - ss_hot
     - extracted core
   * - Return loss
     - every state, RFC and TX or RX
     - at least 10 dB
     - 11.82 dB
     - ss_hot
     - extracted core
   * - Isolation
     - off SPDT arm
     - at least 25 dB
     - 35.1 dB
     - ss_hot
     - schematic
   * - Input P1dB
     - state 0, 3.5 GHz, transient power sweep to +17 dBm
     - at least +5 dBm
     - above +17 dBm
     - every corner
     - extracted core
   * - Static supply power
     - tt, 1.8 V, 27 C
     - at most 2 uW
     - 0.020 uW
     - tt
     - extracted core
   * - Smallest step
     - 20 mismatch samples, 3.3, 3.55 and 3.8 GHz
     - above 0 dB
     - 0.377 dB
     - tt
     - extracted core
   * - Whole circuit in transient
     - drivers switching, 3.5 GHz, RMS step error, tt
     - at most 0.4 dB
     - 0.066 dB
     - tt
     - extracted core
   * - Whole circuit in transient
     - as above, every corner
     - at most 0.4 dB
     - 0.095 dB
     - ss_hot
     - extracted core
   * - Model against transistors
     - relative attenuation, 3.5 GHz, 32 states, both modes
     - at most 0.2 dB
     - 0.0039 dB
     - ff_hot
     - model
   * - IIP3 (stretch)
     - state 0, two-tone transient
     - at least +15 dBm
     - +30.3 dBm
     - ss_hot
     - extracted core
   * - Settling (stretch)
     - state-pin edge to 0.1 dB of final value
     - at most 20 ns
     - 14.7 ns
     - ss_hot
     - extracted core

Three more rows are the project's own. The next table gives them from the same run.

.. list-table::
   :header-rows: 1
   :widths: 22 24 10 12 9 13

   * - Parameter
     - Conditions
     - Limit
     - Worst
     - At
     - Source
   * - RMS phase error of the model
     - 32 states, both modes, 51 points
     - at most 3 deg
     - 1.62 deg
     - ff_hot
     - model
   * - RMS amplitude error of the core
     - core and its two inductors between 50 ohm ports
     - at most 0.4 dB
     - 0.225 dB
     - ss_hot
     - extracted core
   * - Mean 15 to 16 step (printed only)
     - 20 mismatch samples
     - above 0 dB
     - 0.660 dB
     - tt
     - extracted core

The P1dB bench sweeps the input up to +17 dBm, and at the top of the sweep the gain has compressed by at most 0.56 dB (ss_hot), so the figure is a lower bound. The core's own row in signoff/atten_core.toml, which simulates Magic's netlist without the well diodes, is 0.207 dB at ss_cold.

The following table gives the typical figures at tt, 3.3 to 3.8 GHz, from the same run.

=================================  ==============
Parameter                          Value at tt
=================================  ==============
Insertion loss, state 0            3.56 dB
RMS amplitude error                0.099 dB
RMS phase error                    0.92 deg
Return loss, every state           14.9 dB
=================================  ==============

6 Typical performance curves
============================

The curves come from the real-number model, which makes the fine frequency sweep of every state at every corner that a transistor run cannot make in CI. Its parameter sets were written by ``make model`` on commit cb20299 and the plots by ``make datasheet`` from them. Each plot shows tt beside the corner that is worst for the figure plotted.

.. figure:: datasheet_attenuation.png

   Relative attenuation of the 32 states, RFC to TX, at tt and at ss_cold, the corner of the largest RMS amplitude error.

.. figure:: datasheet_errors.png

   Amplitude error and phase error of every state at 3.30, 3.55 and 3.80 GHz, both modes. The worst corners are ss_cold for amplitude and ff_hot for phase.

.. figure:: datasheet_return_loss.png

   Return loss of every state at the RFC and TX ports, at tt and at ss_hot, the corner of the smallest return loss.

.. figure:: datasheet_model_vs_transistors.png

   The model against the whole path on transistors, relative attenuation at 3.5 GHz, every state, both modes and every corner.

7 Real-number model
===================

model/minstep.sv is a real-number SystemVerilog model of the whole path. Each block is a two-port given by its S-parameters at 11 frequencies from 3.3 to 3.8 GHz: the core in each of its 32 states, the two shunt inductors, and the SPDT in each mode with its off port at 50 ohm. The core is drawn as one flat cell whose bits couple through the drawn line, so the model takes the whole core as one block in each state rather than a bit at a time. For the asked frequency the model interpolates each block linearly in its real and imaginary parts, cascades the four blocks of the path as ABCD matrices, and turns the product back into S-parameters.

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

The model bench (``model`` in signoff/minstep.toml, scripts/model_bench.py) makes its own parameter set at each corner and never reads the committed ones. It simulates the extracted core in every state, the inductors, and the SPDT with its driver in each mode, writes the set, runs the model in Icarus over the 32 states in both modes, and simulates the whole path on transistors at 3.5 GHz. Its figure error_db is the largest difference of relative attenuation between the two. Each block run returns the ports to ground at DC as the path does, because the switch FETs sit at 0 V drain to source, where their small-signal response follows the DC state closely (design notes, section 1.15). The following table gives the bench's figures at each corner from ``make model`` on commit cb20299.

=========  =================  ==================  ======================  ====================
Corner     error_db (dB)      Phase diff. (deg)   RMS amp. error (dB)     RMS phase error (deg)
=========  =================  ==================  ======================  ====================
tt         0.0015             0.035               0.100                   0.92
ss_hot     0.0013             0.076               0.114                   0.86
ss_cold    0.0011             0.004               0.132                   1.08
ff_hot     0.0039             0.143               0.081                   1.62
ff_cold    0.0026             0.007               0.125                   0.84
=========  =================  ==================  ======================  ====================

The RMS errors in this table are the model's over 51 points of the band. At ff_hot the model's RMS phase error of 1.62 degrees lies 0.05 degrees under the transistor figure of section 5, which is the size of the difference left at that corner. Every ngspice run of the project, the model bench's too, uses the sign-off's settings (num_threads=1, ng_nomodcheck, norefvalue, numdgt=10, ngbehavior=hsa). Without ngbehavior=hsa the m=1 that the kit's xschem symbol writes on each res_high_po replaces the model's own m=0.5 and doubles its poly capacitance, so a plain ngspice run of the netlists gives other figures.

8 Layout
========

atten_core is drawn by mag/atten_core.tcl, a Magic script that places the kit's device generators and wires them (``make layout``). It measures 428.1 by 108.9 um, an area of 46623 um2 (atten_core.area_um2 from ``signoff run signoff/atten_core.toml`` on commit 2a12f02), and is clean in KLayout's and Magic's rules with an LVS match in the same run. The bits lie from RFC in the west to COM in the east along a met5 line, with their drivers in one row below.

.. figure:: atten_core_layout.png

   atten_core as drawn (``make layout-png``).

The SPDT, its driver and the inductors are not drawn. doc/layout_notes.rst gives the drawn figures and the wiring.

9 Sign-off
==========

``signoff run`` judges two configurations, and CI (.ci/run) runs both on a clean clone after the product tests. signoff/atten_core.toml judges the drawn core (DRC, LVS and the core's row on Magic's extraction). signoff/minstep.toml judges every row of section 5 at the five corners on the extracted core with its well diodes. The following table gives the three faults that are planted in a copy of the project to show that the checks can fail.

=====================  ======================================================  ============================
Fault                  Slip                                                    Caught by
=====================  ======================================================  ============================
gate_swap              TX shunt gates of the SPDT on tx_on in place of rx_on   whole circuit at tt
missing_cc             8 dB bit drawn and netlisted without its two Cc         RMS phase error of the model
missing_ground_via     a ground via left out of the drawn core                 LVS
=====================  ======================================================  ============================

Without its Cc the 8 dB bit raises the model's RMS phase error to 3.63 degrees at ff_hot and past 3 degrees at four of the five corners (2.89 degrees at ff_cold), in the same run.

On commit 2a12f02 both configurations end in SIGNOFF PASS. One item stays open in signoff/pending, which CI prints, because it is a limit of the sign-off tool rather than of the design. signoff judges a drawn cell on Magic's extraction, which holds no p-well to deep n-well junction, so scripts/junctions.py adds the core's well diodes and signoff/minstep.toml simulates that netlist in its place. signoff therefore labels those rows as met on the schematic, although the core in them is the extracted one.
