Minstep input P1dB, reference state
* ------------------------------------------------------------------------------
* p1db.sp   Input P1dB by stepped-power transient
* ------------------------------------------------------------------------------

.include ../spice/minstep.spice

.include ../build/diode_series.inc


.param frf    = 3.5g
.param tlevel = {46 / frf}
.param tgap   = {68 / frf}
.param pstart = -10
.param ta     = 0
.param tb     = {ta + 28 * tlevel + tgap}

* Peak EMF of a 50 ohm source with p dBm available
.func vpk(p) {sqrt(8 * 50 * 1m * pwr(10, p / 10))}

* Supply
Vdd     vdd     0       {vdd}
Vss     vss     0       0

* ------------------------------------------------------------------------------
* State pins, reference state
* ------------------------------------------------------------------------------

* RFC to TX first, then RX to RFC from tb
Vd0     d0_src   0      pwl(0 0)
Vd1     d1_src   0      pwl(0 0)
Vd2     d2_src   0      pwl(0 0)
Vd3     d3_src   0      pwl(0 0)
Vd4     d4_src   0      pwl(0 0)
Vtxen   txen_src 0      pwl(0 {vdd} {tb - tgap} {vdd} {tb - tgap + 0.1n} 0)

Rd0     d0_src   d0     1k
Rd1     d1_src   d1     1k
Rd2     d2_src   d2     1k
Rd3     d3_src   d3     1k
Rd4     d4_src   d4     1k
Rtxen   txen_src tx_en  1k

* ------------------------------------------------------------------------------
* Stepped sources, -10 to +17 dBm in 1 dB levels of 46 cycles
* ------------------------------------------------------------------------------

* The sweep stops at +17 dBm, the highest level that every corner runs
* through in both directions. At ss_hot the time step collapses within the
* +18 dBm level, at the source of a driver FET. At tt and ff it collapses at
* +20 dBm, where the series FETs' bodies swing beyond vdd, with trapezoidal,
* Gear and xmu = 0.4 integration alike. Where no 1 dB point lies in the sweep,
* the script gives +17 dBm as a lower bound.

* Each level adds a tone in phase with the ones below it in the stack, so the
* EMF steps by 1 dB at a zero crossing. The last source of each stack
* cancels the others.
Vpa00  rfc_src  pa01     sin(0 {vpk(pstart)}                         {frf} {ta})
Vpa01  pa01     pa02     sin(0 {vpk(pstart + 1) - vpk(pstart + 0)}   {frf} {ta + 1 * tlevel})
Vpa02  pa02     pa03     sin(0 {vpk(pstart + 2) - vpk(pstart + 1)}   {frf} {ta + 2 * tlevel})
Vpa03  pa03     pa04     sin(0 {vpk(pstart + 3) - vpk(pstart + 2)}   {frf} {ta + 3 * tlevel})
Vpa04  pa04     pa05     sin(0 {vpk(pstart + 4) - vpk(pstart + 3)}   {frf} {ta + 4 * tlevel})
Vpa05  pa05     pa06     sin(0 {vpk(pstart + 5) - vpk(pstart + 4)}   {frf} {ta + 5 * tlevel})
Vpa06  pa06     pa07     sin(0 {vpk(pstart + 6) - vpk(pstart + 5)}   {frf} {ta + 6 * tlevel})
Vpa07  pa07     pa08     sin(0 {vpk(pstart + 7) - vpk(pstart + 6)}   {frf} {ta + 7 * tlevel})
Vpa08  pa08     pa09     sin(0 {vpk(pstart + 8) - vpk(pstart + 7)}   {frf} {ta + 8 * tlevel})
Vpa09  pa09     pa10     sin(0 {vpk(pstart + 9) - vpk(pstart + 8)}   {frf} {ta + 9 * tlevel})
Vpa10  pa10     pa11     sin(0 {vpk(pstart + 10) - vpk(pstart + 9)}  {frf} {ta + 10 * tlevel})
Vpa11  pa11     pa12     sin(0 {vpk(pstart + 11) - vpk(pstart + 10)} {frf} {ta + 11 * tlevel})
Vpa12  pa12     pa13     sin(0 {vpk(pstart + 12) - vpk(pstart + 11)} {frf} {ta + 12 * tlevel})
Vpa13  pa13     pa14     sin(0 {vpk(pstart + 13) - vpk(pstart + 12)} {frf} {ta + 13 * tlevel})
Vpa14  pa14     pa15     sin(0 {vpk(pstart + 14) - vpk(pstart + 13)} {frf} {ta + 14 * tlevel})
Vpa15  pa15     pa16     sin(0 {vpk(pstart + 15) - vpk(pstart + 14)} {frf} {ta + 15 * tlevel})
Vpa16  pa16     pa17     sin(0 {vpk(pstart + 16) - vpk(pstart + 15)} {frf} {ta + 16 * tlevel})
Vpa17  pa17     pa18     sin(0 {vpk(pstart + 17) - vpk(pstart + 16)} {frf} {ta + 17 * tlevel})
Vpa18  pa18     pa19     sin(0 {vpk(pstart + 18) - vpk(pstart + 17)} {frf} {ta + 18 * tlevel})
Vpa19  pa19     pa20     sin(0 {vpk(pstart + 19) - vpk(pstart + 18)} {frf} {ta + 19 * tlevel})
Vpa20  pa20     pa21     sin(0 {vpk(pstart + 20) - vpk(pstart + 19)} {frf} {ta + 20 * tlevel})
Vpa21  pa21     pa22     sin(0 {vpk(pstart + 21) - vpk(pstart + 20)} {frf} {ta + 21 * tlevel})
Vpa22  pa22     pa23     sin(0 {vpk(pstart + 22) - vpk(pstart + 21)} {frf} {ta + 22 * tlevel})
Vpa23  pa23     pa24     sin(0 {vpk(pstart + 23) - vpk(pstart + 22)} {frf} {ta + 23 * tlevel})
Vpa24  pa24     pa25     sin(0 {vpk(pstart + 24) - vpk(pstart + 23)} {frf} {ta + 24 * tlevel})
Vpa25  pa25     pa26     sin(0 {vpk(pstart + 25) - vpk(pstart + 24)} {frf} {ta + 25 * tlevel})
Vpa26  pa26     pa27     sin(0 {vpk(pstart + 26) - vpk(pstart + 25)} {frf} {ta + 26 * tlevel})
Vpa27  pa27     pa28     sin(0 {vpk(pstart + 27) - vpk(pstart + 26)} {frf} {ta + 27 * tlevel})
Vpa28  pa28     0        sin(0 {-vpk(pstart + 27)}                   {frf} {ta + 28 * tlevel})

Vpb00  rx_src   pb01     sin(0 {vpk(pstart)}                         {frf} {tb})
Vpb01  pb01     pb02     sin(0 {vpk(pstart + 1) - vpk(pstart + 0)}   {frf} {tb + 1 * tlevel})
Vpb02  pb02     pb03     sin(0 {vpk(pstart + 2) - vpk(pstart + 1)}   {frf} {tb + 2 * tlevel})
Vpb03  pb03     pb04     sin(0 {vpk(pstart + 3) - vpk(pstart + 2)}   {frf} {tb + 3 * tlevel})
Vpb04  pb04     pb05     sin(0 {vpk(pstart + 4) - vpk(pstart + 3)}   {frf} {tb + 4 * tlevel})
Vpb05  pb05     pb06     sin(0 {vpk(pstart + 5) - vpk(pstart + 4)}   {frf} {tb + 5 * tlevel})
Vpb06  pb06     pb07     sin(0 {vpk(pstart + 6) - vpk(pstart + 5)}   {frf} {tb + 6 * tlevel})
Vpb07  pb07     pb08     sin(0 {vpk(pstart + 7) - vpk(pstart + 6)}   {frf} {tb + 7 * tlevel})
Vpb08  pb08     pb09     sin(0 {vpk(pstart + 8) - vpk(pstart + 7)}   {frf} {tb + 8 * tlevel})
Vpb09  pb09     pb10     sin(0 {vpk(pstart + 9) - vpk(pstart + 8)}   {frf} {tb + 9 * tlevel})
Vpb10  pb10     pb11     sin(0 {vpk(pstart + 10) - vpk(pstart + 9)}  {frf} {tb + 10 * tlevel})
Vpb11  pb11     pb12     sin(0 {vpk(pstart + 11) - vpk(pstart + 10)} {frf} {tb + 11 * tlevel})
Vpb12  pb12     pb13     sin(0 {vpk(pstart + 12) - vpk(pstart + 11)} {frf} {tb + 12 * tlevel})
Vpb13  pb13     pb14     sin(0 {vpk(pstart + 13) - vpk(pstart + 12)} {frf} {tb + 13 * tlevel})
Vpb14  pb14     pb15     sin(0 {vpk(pstart + 14) - vpk(pstart + 13)} {frf} {tb + 14 * tlevel})
Vpb15  pb15     pb16     sin(0 {vpk(pstart + 15) - vpk(pstart + 14)} {frf} {tb + 15 * tlevel})
Vpb16  pb16     pb17     sin(0 {vpk(pstart + 16) - vpk(pstart + 15)} {frf} {tb + 16 * tlevel})
Vpb17  pb17     pb18     sin(0 {vpk(pstart + 17) - vpk(pstart + 16)} {frf} {tb + 17 * tlevel})
Vpb18  pb18     pb19     sin(0 {vpk(pstart + 18) - vpk(pstart + 17)} {frf} {tb + 18 * tlevel})
Vpb19  pb19     pb20     sin(0 {vpk(pstart + 19) - vpk(pstart + 18)} {frf} {tb + 19 * tlevel})
Vpb20  pb20     pb21     sin(0 {vpk(pstart + 20) - vpk(pstart + 19)} {frf} {tb + 20 * tlevel})
Vpb21  pb21     pb22     sin(0 {vpk(pstart + 21) - vpk(pstart + 20)} {frf} {tb + 21 * tlevel})
Vpb22  pb22     pb23     sin(0 {vpk(pstart + 22) - vpk(pstart + 21)} {frf} {tb + 22 * tlevel})
Vpb23  pb23     pb24     sin(0 {vpk(pstart + 23) - vpk(pstart + 22)} {frf} {tb + 23 * tlevel})
Vpb24  pb24     pb25     sin(0 {vpk(pstart + 24) - vpk(pstart + 23)} {frf} {tb + 24 * tlevel})
Vpb25  pb25     pb26     sin(0 {vpk(pstart + 25) - vpk(pstart + 24)} {frf} {tb + 25 * tlevel})
Vpb26  pb26     pb27     sin(0 {vpk(pstart + 26) - vpk(pstart + 25)} {frf} {tb + 26 * tlevel})
Vpb27  pb27     pb28     sin(0 {vpk(pstart + 27) - vpk(pstart + 26)} {frf} {tb + 27 * tlevel})
Vpb28  pb28     0        sin(0 {-vpk(pstart + 27)}                   {frf} {tb + 28 * tlevel})

* ------------------------------------------------------------------------------
* RF ports
* ------------------------------------------------------------------------------

Rrfc    rfc_src rfc     50
Rrx     rx_src  rx      50
Rtx     tx      0       50

xdut rfc tx rx d0 d1 d2 d3 d4 tx_en vdd vss minstep

.save v(rfc_src) v(rfc) v(tx) v(rx_src)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Two sweeps of 28 levels of 46 cycles, and 68 cycles between them
tran 5p 756n 0 5p
wrdata p1db.txt v(rfc_src) v(tx) v(rx_src) v(rfc)
.endc

.end
