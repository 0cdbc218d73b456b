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

The first chain sized in a nodal model gave 13.9 dB of return loss at tt, where the sparams bench gave 10.4 dB (sparams bench, tt). The nodal model had been checked against plain ngspice runs of each bit, and those carried twice the poly capacitance of every res_high_po. The kit's xschem symbol writes m=1 on each resistor instance, and plain ngspice then replaces the m=0.5 of the model's two poly capacitors. The sign-off runs set ngbehavior=hsa, under which the model's own value holds. Every scratch run now uses the same ngspice settings as the sign-off, and the nodal model carries the model's capacitance. With that, the model and the bench agree within 0.05 dB of RMS amplitude error and 0.1 dB of return loss at tt. The sizes kept in the schematics were fitted on FET tables taken before that change. Rerun on the sign-off's settings, design/fit.py moves no size by more than 15 %, and its sizes do worse at ss_hot on the sparams bench (0.24 against 0.21 dB RMS amplitude error, 10.8 against 11.1 dB return loss), because the fit holds every resistor at its nominal corner. The kept sizes stay until the fit carries the passive corners.

1.6 The P1dB sweep cannot reach compression
-------------------------------------------

The stepped-power transient reaches +19 dBm with only 0.52 dB of compression from RFC to TX and 0.69 dB from RX to RFC (p1db bench, tt), and with at most 0.71 dB at ff_hot and ff_cold. At +20 dBm the bodies of the series FETs swing beyond vdd, and ngspice stops on a time step too small with trapezoidal and Gear integration alike. At ss_hot and ss_cold the run already stops near +18 dBm, on a time step too small at the source of a driver FET (p1db bench in the CI run). The stacks and the gate and body resistors hold the switch linear past the range that the simulation can follow, so the figure has no 1 dB point and the row stays open with that reason.
