* ------------------------------------------------------------------------------
* function.inc   Whole circuit through its control port, 3.5 GHz transient
* ------------------------------------------------------------------------------

.include ../spice/minstep_top.spice

.include ../build/diode_series_top.inc

.param prf_dbm = -10
.param vrf     = {sqrt(8 * 50 * 1m * pwr(10, prf_dbm / 10))}
.param t_rf    = 10.5n

Vdd     vdd     0       {vdd}
Vss     vss     0       0

* ------------------------------------------------------------------------------
* Serial word, RF off
* ------------------------------------------------------------------------------

* rst_n starts high for 0.5 ns because d_cosim passes no value at time zero,
* so Icarus sees a reset only on a falling edge. The word for address 5 sets
* RX state 0: bits 11 and 13 high, shifted LSB first on 16 rising clk edges
* from 2.5 to 10 ns. The bench's 2 GHz clock checks the function only, since
* the RTL runs without delays; the port's timing is the flow's.
Vrst    rst_n   0  pwl(0 {vdd} 0.5n {vdd} 0.6n 0 2n 0 2.1n {vdd})
Vps     ps      0  pwl(0 {vdd} 19.5n {vdd} 19.6n 0)
Vclk    clk     0  pulse(0 {vdd} 2.45n 0.05n 0.05n 0.2n 0.5n 16)
Vsi     si      0  pwl(0 0 7.7n 0 7.75n {vdd} 8.2n {vdd} 8.25n 0 8.7n 0 8.75n {vdd} 9.2n {vdd} 9.25n 0)
Va0     a0      0  {vdd}
Va1     a1      0  0
Va2     a2      0  {vdd}

* ------------------------------------------------------------------------------
* Parallel windows
* ------------------------------------------------------------------------------

* le at 10.5 ns takes the word, RX 0, the reference. It follows the change
* from the power-up state 31, the slowest of all, so it lasts 40 ns and is
* read over its last cycles. ps falls at 19.5 ns with le low, which loads
* nothing. Pulses on le then latch RX 1, 2, 4, 8, 16 and 31, set 1 ns ahead
* on the pins, and le held high from 170.5 ns gives direct control of TX 0 and
* TX 31. These states last 20 ns each, and function.py reads 14 cycles from
* 15 ns after each change of the port's outputs.
Vle     le      0  pwl(0 0  10.5n 0  10.6n {vdd}  11.5n {vdd}  11.6n 0
+                        50.5n 0  50.6n {vdd}  51.5n {vdd}  51.6n 0
+                        70.5n 0  70.6n {vdd}  71.5n {vdd}  71.6n 0
+                       90.5n 0 90.6n {vdd} 91.5n {vdd} 91.6n 0
+                       110.5n 0 110.6n {vdd} 111.5n {vdd} 111.6n 0
+                       130.5n 0 130.6n {vdd} 131.5n {vdd} 131.6n 0
+                       150.5n 0 150.6n {vdd} 151.5n {vdd} 151.6n 0
+                       170.5n 0 170.6n {vdd})
Vd0     d0      0  pwl(0 0  49.5n 0  49.6n {vdd}  69.5n {vdd}  69.6n 0 149.5n 0 149.6n {vdd} 169.5n {vdd} 169.6n 0 190.5n 0 190.6n {vdd})
Vd1     d1      0  pwl(0 0  69.5n 0  69.6n {vdd} 89.5n {vdd} 89.6n 0 149.5n 0 149.6n {vdd} 169.5n {vdd} 169.6n 0 190.5n 0 190.6n {vdd})
Vd2     d2      0  pwl(0 0 89.5n 0 89.6n {vdd} 109.5n {vdd} 109.6n 0 149.5n 0 149.6n {vdd} 169.5n {vdd} 169.6n 0 190.5n 0 190.6n {vdd})
Vd3     d3      0  pwl(0 0 109.5n 0 109.6n {vdd} 129.5n {vdd} 129.6n 0 149.5n 0 149.6n {vdd} 169.5n {vdd} 169.6n 0 190.5n 0 190.6n {vdd})
Vd4     d4      0  pwl(0 0 129.5n 0 129.6n {vdd}                     169.5n {vdd} 169.6n 0 190.5n 0 190.6n {vdd})
Vtxen   tx_en   0  pwl(0 0 169.5n 0 169.6n {vdd})
Vp0     p0      0  0
Vp1     p1      0  0
Vp2     p2      0  0
Vp3     p3      0  0
Vp4     p4      0  0

* ------------------------------------------------------------------------------
* RF ports
* ------------------------------------------------------------------------------

* RFC driven at -10 dBm from the word's le edge, output at RX or TX
Vrf     rf_src  0       sin(0 {vrf} 3.5g {t_rf})
Rrf     rf_src  rfc     50
Rtx     tx      0       50
Rrx     rx      0       50

xdut rfc tx rx rst_n ps le clk si a0 a1 a2 d0 d1 d2 d3 d4 tx_en p0 p1 p2 p3 p4 vdd vss minstep_top

.save v(rf_src) v(tx) v(rx) v(xdut.att0) v(xdut.att1) v(xdut.att2) v(xdut.att3) v(xdut.att4) v(xdut.tx_mode)

* A 10 ps step, 28 points a cycle, keeps every state's attenuation within
* 0.002 dB of a 5 ps run at ff_cold and tt, in half the CPU. ngspice drops
* trtol from 7 to 1 once a deck holds XSPICE devices; the bridges switch only
* at the port's few edges, so the transistors keep the truncation control of
* every other bench.
.option xtrtol=7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 212.5n 0 10p
wrdata function.txt v(rf_src) v(rx) v(tx) v(xdut.att0) v(xdut.att1) v(xdut.att2) v(xdut.att3) v(xdut.att4) v(xdut.tx_mode)
.endc
