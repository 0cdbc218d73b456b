* ------------------------------------------------------------------------------
* ind_q15.spice   Lumped shunt inductor, Q = 15 at 3.55 GHz
* ------------------------------------------------------------------------------

* The series resistance is fixed at the centre frequency, so Q rises slightly
* with frequency across the band, as a spiral's does below its peak.
* Shunt inductors at the two ends of the core. l_com was retuned once the T/R
* switch was drawn, whose stripes add capacitance at COM, TX and RX.
.param l_rfc = 3.60n
.param l_com = 2.25n

.subckt ind_q15 a b l=4n
.param rs = {2 * 3.14159265 * 3.55e9 * l / 15}
lind a mid {l}
rind mid b {rs}
.ends ind_q15
