Minstep T/R switching, leak and switching time at 3.55 GHz
* ------------------------------------------------------------------------------
* tr.sp   TX-to-RX leak and path settling on tx_en edges
* ------------------------------------------------------------------------------

.include ../spice/minstep.spice

.include ../build/diode_series.inc

.param prf_dbm = -10
.param vrf     = {sqrt(8 * 50 * 1m * pwr(10, prf_dbm / 10))}

* Supply
Vdd     vdd     0       {vdd}
Vss     vss     0       0

* ------------------------------------------------------------------------------
* Control pins, reference state
* ------------------------------------------------------------------------------

* TX mode at the start. tx_en falls at 10 ns with the tone at RX, then rises
* at 70 ns and falls at 110 ns with the tone at TX.
Vd0     d0_src   0      pwl(0 0)
Vd1     d1_src   0      pwl(0 0)
Vd2     d2_src   0      pwl(0 0)
Vd3     d3_src   0      pwl(0 0)
Vd4     d4_src   0      pwl(0 0)
Vtxen   txen_src 0      pwl(0 {vdd} 10n {vdd} 10.1n 0 70n 0 70.1n {vdd} 110n {vdd} 110.1n 0)

Rd0     d0_src   d0     1k
Rd1     d1_src   d1     1k
Rd2     d2_src   d2     1k
Rd3     d3_src   d3     1k
Rd4     d4_src   d4     1k
Rtxen   txen_src tx_en  1k

* ------------------------------------------------------------------------------
* RF ports
* ------------------------------------------------------------------------------

* Each tone is gated on only in its window, ramped over 1 ns, so the other
* port's source stays a plain 50 ohm termination.
Vtone   tone     0      sin(0 1 3.55g)
Vrxwin  rx_win   0      pwl(0 1 50n 1 51n 0)
Vtxwin  tx_win   0      pwl(0 0 51n 0 52n 1)
Brx     rx_src   0      v = {vrf} * v(tone) * v(rx_win)
Btx     tx_src   0      v = {vrf} * v(tone) * v(tx_win)

Rrx     rx_src   rx     50
Rtx     tx_src   tx     50
Rrfc    rfc      0      50

xdut rfc tx rx d0 d1 d2 d3 d4 tx_en vdd vss minstep

.save v(rfc) v(rx) v(tx) v(tx_src) v(rx_src) v(txen_src) v(xdut.com)
.save v(xdut.xsw.xsw.tx_series1_gate) v(xdut.xsw.xsw.tx_series2_gate) v(xdut.xsw.xsw.tx_series_mid)
.save v(xdut.xsw.xsw.rx_series1_gate) v(xdut.xsw.xsw.rx_series2_gate) v(xdut.xsw.xsw.rx_series_mid)
.save v(xdut.xsw.xsw.tx_shunt1_gate) v(xdut.xsw.xsw.tx_shunt2_gate) v(xdut.xsw.xsw.tx_shunt_mid)
.save v(xdut.xsw.xsw.rx_shunt1_gate) v(xdut.xsw.xsw.rx_shunt2_gate) v(xdut.xsw.xsw.rx_shunt_mid)

* Inner nets are copied to plain names, so the file's columns keep their
* names when the netlist is extracted and its nets are renamed.
* A 7 ps step keeps the leak and the isolation within 0.01 dB and the
* switching time within 1 ps of a 5 ps run at ss_hot, tt and ff_cold.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 7p 150n 0 7p
let com            = v(xdut.com)
let tx_gate1       = v(xdut.xsw.xsw.tx_series1_gate)
let tx_gate2       = v(xdut.xsw.xsw.tx_series2_gate)
let tx_mid         = v(xdut.xsw.xsw.tx_series_mid)
let rx_gate1       = v(xdut.xsw.xsw.rx_series1_gate)
let rx_gate2       = v(xdut.xsw.xsw.rx_series2_gate)
let rx_mid         = v(xdut.xsw.xsw.rx_series_mid)
let tx_shunt_gate1 = v(xdut.xsw.xsw.tx_shunt1_gate)
let tx_shunt_gate2 = v(xdut.xsw.xsw.tx_shunt2_gate)
let tx_shunt_mid   = v(xdut.xsw.xsw.tx_shunt_mid)
let rx_shunt_gate1 = v(xdut.xsw.xsw.rx_shunt1_gate)
let rx_shunt_gate2 = v(xdut.xsw.xsw.rx_shunt2_gate)
let rx_shunt_mid   = v(xdut.xsw.xsw.rx_shunt_mid)
wrdata tr.txt v(rfc) v(rx) v(tx) v(tx_src) v(rx_src) v(txen_src) com tx_gate1 tx_gate2 tx_mid rx_gate1 rx_gate2 rx_mid tx_shunt_gate1 tx_shunt_gate2 tx_shunt_mid rx_shunt_gate1 rx_shunt_gate2 rx_shunt_mid
.endc

.end
