Minstep function, drivers switching, 3.5 GHz transient
* ------------------------------------------------------------------------------
* function.sp   Relative attenuation of visited states in transient
* ------------------------------------------------------------------------------

.include ../spice/minstep.spice

.include ../build/diode_series.inc

.param prf_dbm = -10
.param vrf     = {sqrt(8 * 50 * 1m * pwr(10, prf_dbm / 10))}

* Supply
Vdd     vdd     0       {vdd}
Vss     vss     0       0

* ------------------------------------------------------------------------------
* State pins
* ------------------------------------------------------------------------------

* RX 0, 1, 2, 4, 8, 16, 31, then TX 0 and 31, 20 ns each. function.py reads
* the states back from these sources and measures 14 cycles from 15 ns after
* each edge, so a state must last at least 19 ns.
Vd0     d0_src  0  pwl(0 0  20n 0  20.1n {vdd}  40n {vdd}  40.1n 0  120n 0  120.1n {vdd}  140n {vdd}  140.1n 0  160n 0  160.1n {vdd})
Vd1     d1_src  0  pwl(0 0  40n 0  40.1n {vdd}  60n {vdd}  60.1n 0  120n 0  120.1n {vdd}  140n {vdd}  140.1n 0  160n 0  160.1n {vdd})
Vd2     d2_src  0  pwl(0 0  60n 0  60.1n {vdd}  80n {vdd}  80.1n 0  120n 0  120.1n {vdd}  140n {vdd}  140.1n 0  160n 0  160.1n {vdd})
Vd3     d3_src  0  pwl(0 0  80n 0  80.1n {vdd} 100n {vdd} 100.1n 0  120n 0  120.1n {vdd}  140n {vdd}  140.1n 0  160n 0  160.1n {vdd})
Vd4     d4_src  0  pwl(0 0 100n 0 100.1n {vdd} 120n {vdd}                   140n {vdd}  140.1n 0  160n 0  160.1n {vdd})
Vtxen   txen_src 0  pwl(0 0 140n 0 140.1n {vdd})

Rd0     d0_src   d0     1k
Rd1     d1_src   d1     1k
Rd2     d2_src   d2     1k
Rd3     d3_src   d3     1k
Rd4     d4_src   d4     1k
Rtxen   txen_src tx_en  1k

* ------------------------------------------------------------------------------
* RF ports
* ------------------------------------------------------------------------------

* RFC driven at -10 dBm in both modes, output at RX or TX
Vrf     rf_src  0       sin(0 {vrf} 3.5g)
Rrf     rf_src  rfc     50
Rtx     tx      0       50
Rrx     rx      0       50

xdut rfc tx rx d0 d1 d2 d3 d4 tx_en vdd vss minstep

.save v(rf_src) v(tx) v(rx) v(d0_src) v(d1_src) v(d2_src) v(d3_src) v(d4_src) v(txen_src)

* A 10 ps step, 28 points a cycle, keeps every state's attenuation within
* 0.002 dB of a 5 ps run at ff_cold and tt, in half the CPU.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 180n 0 10p
wrdata function.txt v(rf_src) v(rx) v(tx) v(d0_src) v(d1_src) v(d2_src) v(d3_src) v(d4_src) v(txen_src)
.endc

.end
