Minstep settling after a state-pin edge, and T/R overlap
* ------------------------------------------------------------------------------
* settling.sp   Amplitude settling and SPDT overlap in transient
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

* RX state 0, then 16, 15, 16 and 0 from 10, 60, 110 and 160 ns. tx_en rises
* at 210 ns.
Vd0     d0_src   0      pwl(0 0 60n 0 60.1n {vdd} 110n {vdd} 110.1n 0)
Vd1     d1_src   0      pwl(0 0 60n 0 60.1n {vdd} 110n {vdd} 110.1n 0)
Vd2     d2_src   0      pwl(0 0 60n 0 60.1n {vdd} 110n {vdd} 110.1n 0)
Vd3     d3_src   0      pwl(0 0 60n 0 60.1n {vdd} 110n {vdd} 110.1n 0)
Vd4     d4_src   0      pwl(0 0 10n 0 10.1n {vdd} 60n {vdd} 60.1n 0 110n 0 110.1n {vdd} 160n {vdd} 160.1n 0)
Vtxen   txen_src 0      pwl(0 0 210n 0 210.1n {vdd})

Rd0     d0_src   d0     1k
Rd1     d1_src   d1     1k
Rd2     d2_src   d2     1k
Rd3     d3_src   d3     1k
Rd4     d4_src   d4     1k
Rtxen   txen_src tx_en  1k

* ------------------------------------------------------------------------------
* RF ports
* ------------------------------------------------------------------------------

Vrf     rf_src  0       sin(0 {vrf} 3.5g)
Rrf     rf_src  rfc     50
Rtx     tx      0       50
Rrx     rx      0       50

xdut rfc tx rx d0 d1 d2 d3 d4 tx_en vdd vss minstep

.save v(rx) v(tx) v(d0_src) v(d1_src) v(d2_src) v(d3_src) v(d4_src) v(txen_src) v(xdut.com)
.save v(xdut.xsw.tx_series1_gate) v(xdut.xsw.tx_series2_gate) v(xdut.xsw.tx_series_mid)
.save v(xdut.xsw.rx_series1_gate) v(xdut.xsw.rx_series2_gate) v(xdut.xsw.rx_series_mid)

* Inner nets are copied to plain names, so the file's columns keep their
* names when the netlist is extracted and its nets are renamed.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 240n 0 5p
let com      = v(xdut.com)
let tx_gate1 = v(xdut.xsw.tx_series1_gate)
let tx_gate2 = v(xdut.xsw.tx_series2_gate)
let tx_mid   = v(xdut.xsw.tx_series_mid)
let rx_gate1 = v(xdut.xsw.rx_series1_gate)
let rx_gate2 = v(xdut.xsw.rx_series2_gate)
let rx_mid   = v(xdut.xsw.rx_series_mid)
wrdata settling.txt v(rx) v(tx) v(d0_src) v(d1_src) v(d2_src) v(d3_src) v(d4_src) v(txen_src) com tx_gate1 tx_gate2 tx_mid rx_gate1 rx_gate2 rx_mid
.endc

.end
