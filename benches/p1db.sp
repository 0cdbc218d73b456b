Minstep input P1dB, reference state
* ------------------------------------------------------------------------------
* p1db.sp   Input P1dB by stepped-power transient
* ------------------------------------------------------------------------------

.include ../spice/minstep.spice

.include ../build/diode_series.inc


.param frf        = 3.5g
.param gap_cycles = 68

* Peak EMF of a 50 ohm source with p dBm available
.func vpk(p) {sqrt(8 * 50 * 1m * pwr(10, p / 10))}

* ------------------------------------------------------------------------------
* Level table, input dBm and cycles at 3.5 GHz
* ------------------------------------------------------------------------------

* scripts/p1db.py reads these lines, and gap_cycles above, to place its
* windows, so each level keeps the form 'powerN = dBm  cyclesN = count'.

* The small-signal gain is taken at -10 dBm. The sweep then jumps to +4 dBm,
* where the gain has fallen only 0.03 dB, climbs in coarse steps and takes
* 1 dB steps from +13 dBm, where every corner that compresses reaches its
* 1 dB point. After each step the gain relaxes as the gates' DC settles
* through Rg, with a time constant of about 10 cycles at ss_hot. Levels of 32
* cycles therefore read the gain up to 0.012 dB above levels of 46 cycles,
* which moves P1dB by 0.02 dB.
.param power0  = -10    cycles0  = 32
.param power1  = 4      cycles1  = 32
.param power2  = 8      cycles2  = 32
.param power3  = 11     cycles3  = 32
.param power4  = 13     cycles4  = 32
.param power5  = 14     cycles5  = 32
.param power6  = 15     cycles6  = 32
.param power7  = 16     cycles7  = 32
.param power8  = 17     cycles8  = 32

.param start0  = 0
.param start1  = {start0 + cycles0}
.param start2  = {start1 + cycles1}
.param start3  = {start2 + cycles2}
.param start4  = {start3 + cycles3}
.param start5  = {start4 + cycles4}
.param start6  = {start5 + cycles5}
.param start7  = {start6 + cycles6}
.param start8  = {start7 + cycles7}
.param sweep   = {start8 + cycles8}

* Sweep starts and end of the run
.param ta   = 0
.param tb   = {ta + (sweep + gap_cycles) / frf}
.param stop = {tb + sweep / frf}
.csparam stop = {stop}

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
Vtxen   txen_src 0      pwl(0 {vdd} {tb - gap_cycles / frf} {vdd} {tb - gap_cycles / frf + 0.1n} 0)

Rd0     d0_src   d0     1k
Rd1     d1_src   d1     1k
Rd2     d2_src   d2     1k
Rd3     d3_src   d3     1k
Rd4     d4_src   d4     1k
Rtxen   txen_src tx_en  1k

* ------------------------------------------------------------------------------
* Stepped sources
* ------------------------------------------------------------------------------

* The sweep stops at +17 dBm, the highest level that every corner runs
* through in both directions. At ss_hot the time step collapses within the
* +18 dBm level, at the source of a driver FET. At tt and ff it collapses at
* +20 dBm, where the series FETs' bodies swing beyond vdd, with trapezoidal,
* Gear and xmu = 0.4 integration alike. Where no 1 dB point lies in the sweep,
* the script gives +17 dBm as a lower bound.

* Each level adds a tone in phase with the ones below it in the stack, so the
* EMF steps at a zero crossing. The last source of each stack cancels the
* others.
Vpa00  rfc_src  pa01     sin(0 {vpk(power0)}                    {frf} {ta + start0 / frf})
Vpa01  pa01     pa02     sin(0 {vpk(power1) - vpk(power0)}      {frf} {ta + start1 / frf})
Vpa02  pa02     pa03     sin(0 {vpk(power2) - vpk(power1)}      {frf} {ta + start2 / frf})
Vpa03  pa03     pa04     sin(0 {vpk(power3) - vpk(power2)}      {frf} {ta + start3 / frf})
Vpa04  pa04     pa05     sin(0 {vpk(power4) - vpk(power3)}      {frf} {ta + start4 / frf})
Vpa05  pa05     pa06     sin(0 {vpk(power5) - vpk(power4)}      {frf} {ta + start5 / frf})
Vpa06  pa06     pa07     sin(0 {vpk(power6) - vpk(power5)}      {frf} {ta + start6 / frf})
Vpa07  pa07     pa08     sin(0 {vpk(power7) - vpk(power6)}      {frf} {ta + start7 / frf})
Vpa08  pa08     pa09     sin(0 {vpk(power8) - vpk(power7)}      {frf} {ta + start8 / frf})
Vpa09  pa09     0        sin(0 {-vpk(power8)}                   {frf} {ta + sweep / frf})

Vpb00  rx_src   pb01     sin(0 {vpk(power0)}                    {frf} {tb + start0 / frf})
Vpb01  pb01     pb02     sin(0 {vpk(power1) - vpk(power0)}      {frf} {tb + start1 / frf})
Vpb02  pb02     pb03     sin(0 {vpk(power2) - vpk(power1)}      {frf} {tb + start2 / frf})
Vpb03  pb03     pb04     sin(0 {vpk(power3) - vpk(power2)}      {frf} {tb + start3 / frf})
Vpb04  pb04     pb05     sin(0 {vpk(power4) - vpk(power3)}      {frf} {tb + start4 / frf})
Vpb05  pb05     pb06     sin(0 {vpk(power5) - vpk(power4)}      {frf} {tb + start5 / frf})
Vpb06  pb06     pb07     sin(0 {vpk(power6) - vpk(power5)}      {frf} {tb + start6 / frf})
Vpb07  pb07     pb08     sin(0 {vpk(power7) - vpk(power6)}      {frf} {tb + start7 / frf})
Vpb08  pb08     pb09     sin(0 {vpk(power8) - vpk(power7)}      {frf} {tb + start8 / frf})
Vpb09  pb09     0        sin(0 {-vpk(power8)}                   {frf} {tb + sweep / frf})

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
* A 10 ps step moves the gains by at most 0.007 dB and P1dB by 0.03 dB
* against a 5 ps run at ss_hot, and saves 30 % of the CPU. The truncation
* error control still shortens about half of the steps at the upper levels.
tran 10p $&stop 0 10p
wrdata p1db.txt v(rfc_src) v(tx) v(rx_src) v(rfc)
.endc

.end
