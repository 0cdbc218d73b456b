Minstep two-tone IIP3, reference state, RFC to TX
* ------------------------------------------------------------------------------
* iip3.sp   Two-tone intermodulation by transient
* ------------------------------------------------------------------------------

.include ../spice/minstep.spice

.include ../build/diode_series.inc

.param ptone = 0
.func vpk(p) {sqrt(8 * 50 * 1m * pwr(10, p / 10))}

* Supply
Vdd     vdd     0       {vdd}
Vss     vss     0       0

* ------------------------------------------------------------------------------
* State pins, reference state in TX
* ------------------------------------------------------------------------------

Vd0     d0_src   0      pwl(0 0)
Vd1     d1_src   0      pwl(0 0)
Vd2     d2_src   0      pwl(0 0)
Vd3     d3_src   0      pwl(0 0)
Vd4     d4_src   0      pwl(0 0)
Vtxen   txen_src 0      pwl(0 {vdd})

Rd0     d0_src   d0     1k
Rd1     d1_src   d1     1k
Rd2     d2_src   d2     1k
Rd3     d3_src   d3     1k
Rd4     d4_src   d4     1k
Rtxen   txen_src tx_en  1k

* ------------------------------------------------------------------------------
* Two tones at RFC, 3.5 and 3.55 GHz
* ------------------------------------------------------------------------------

Vtone1  rfc_src tone2   sin(0 {vpk(ptone)} 3.5g)
Vtone2  tone2   0       sin(0 {vpk(ptone)} 3.55g)
Rrfc    rfc_src rfc     50
Rtx     tx      0       50
Rrx     rx      0       50

xdut rfc tx rx d0 d1 d2 d3 d4 tx_en vdd vss minstep

.save v(rfc_src) v(tx)

* 20 ns to settle, then four 20 ns periods of the tone spacing for the FFT.
* A 10 ps step, 28 points a cycle, keeps IIP3 within 0.15 dB of a 5 ps run.
* At ss_hot it lifts the numerical floor to 52 dB under the products,
* against 85 dB at 5 ps.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 100n 0 10p
wrdata iip3.txt v(rfc_src) v(tx)
.endc

.end
