* ------------------------------------------------------------------------------
* settling.inc   One change of state in transient, RFC to RX
* ------------------------------------------------------------------------------

.include ../spice/minstep.spice

.include ../build/diode_series.inc

.param prf_dbm = -10
.param vrf     = {sqrt(8 * 50 * 1m * pwr(10, prf_dbm / 10))}
.param t_rise  = 100p

* ------------------------------------------------------------------------------
* State pins
* ------------------------------------------------------------------------------

* from_state, to_state and t_edge come from the deck that includes this file
.param from0 = {floor(from_state / 1)  - 2 * floor(from_state / 2)}
.param from1 = {floor(from_state / 2)  - 2 * floor(from_state / 4)}
.param from2 = {floor(from_state / 4)  - 2 * floor(from_state / 8)}
.param from3 = {floor(from_state / 8)  - 2 * floor(from_state / 16)}
.param from4 = {floor(from_state / 16) - 2 * floor(from_state / 32)}
.param to0   = {floor(to_state / 1)    - 2 * floor(to_state / 2)}
.param to1   = {floor(to_state / 2)    - 2 * floor(to_state / 4)}
.param to2   = {floor(to_state / 4)    - 2 * floor(to_state / 8)}
.param to3   = {floor(to_state / 8)    - 2 * floor(to_state / 16)}
.param to4   = {floor(to_state / 16)   - 2 * floor(to_state / 32)}

Vdd     vdd      0      {vdd}
Vss     vss      0      0

Vd0     d0_src   0      pwl(0 {vdd * from0} {t_edge} {vdd * from0} {t_edge + t_rise} {vdd * to0})
Vd1     d1_src   0      pwl(0 {vdd * from1} {t_edge} {vdd * from1} {t_edge + t_rise} {vdd * to1})
Vd2     d2_src   0      pwl(0 {vdd * from2} {t_edge} {vdd * from2} {t_edge + t_rise} {vdd * to2})
Vd3     d3_src   0      pwl(0 {vdd * from3} {t_edge} {vdd * from3} {t_edge + t_rise} {vdd * to3})
Vd4     d4_src   0      pwl(0 {vdd * from4} {t_edge} {vdd * from4} {t_edge + t_rise} {vdd * to4})
Vtxen   txen_src 0      0

Rd0     d0_src   d0     1k
Rd1     d1_src   d1     1k
Rd2     d2_src   d2     1k
Rd3     d3_src   d3     1k
Rd4     d4_src   d4     1k
Rtxen   txen_src tx_en  1k

* ------------------------------------------------------------------------------
* RF ports
* ------------------------------------------------------------------------------

Vrf     rf_src  0       sin(0 {vrf} 3.55g)
Rrf     rf_src  rfc     50
Rtx     tx      0       50
Rrx     rx      0       50

xdut rfc tx rx d0 d1 d2 d3 d4 tx_en vdd vss minstep

.save v(rx) v(d0_src) v(d1_src) v(d2_src) v(d3_src) v(d4_src)

* tstep and tstop come from the deck, as t_edge does
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $tstep $tstop 0 $tstep
wrdata settling.txt v(rx) v(d0_src) v(d1_src) v(d2_src) v(d3_src) v(d4_src)
.endc
