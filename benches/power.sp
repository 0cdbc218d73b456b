Minstep static supply power
* ------------------------------------------------------------------------------
* power.sp   Static supply power in four settled states
* ------------------------------------------------------------------------------

.include ../spice/minstep.spice

.include ../build/diode_series.inc

* Supply
Vdd     vdd     0       {vdd}
Vss     vss     0       0

* ------------------------------------------------------------------------------
* State pins, 500 ns a state
* ------------------------------------------------------------------------------

* 0 to 500 ns      RX, all bits 0
* 500 to 1000 ns   TX, all bits 1
* 1000 to 1500 ns  RX, d4 d2 d0 set
* 1500 to 2000 ns  TX, d3 d1 set
Vd0     d0_src   0  pwl(0 0 500n 0 500.1n {vdd} 1500n {vdd} 1500.1n 0)
Vd1     d1_src   0  pwl(0 0 500n 0 500.1n {vdd} 1000n {vdd} 1000.1n 0 1500n 0 1500.1n {vdd})
Vd2     d2_src   0  pwl(0 0 500n 0 500.1n {vdd} 1500n {vdd} 1500.1n 0)
Vd3     d3_src   0  pwl(0 0 500n 0 500.1n {vdd} 1000n {vdd} 1000.1n 0 1500n 0 1500.1n {vdd})
Vd4     d4_src   0  pwl(0 0 500n 0 500.1n {vdd} 1500n {vdd} 1500.1n 0)
Vtxen   txen_src 0  pwl(0 0 500n 0 500.1n {vdd} 1000n {vdd} 1000.1n 0 1500n 0 1500.1n {vdd})

Rd0     d0_src   d0     1k
Rd1     d1_src   d1     1k
Rd2     d2_src   d2     1k
Rd3     d3_src   d3     1k
Rd4     d4_src   d4     1k
Rtxen   txen_src tx_en  1k

* ------------------------------------------------------------------------------
* RF ports, terminated
* ------------------------------------------------------------------------------

Rrfc    rfc     0       50
Rtx     tx      0       50
Rrx     rx      0       50

xdut rfc tx rx d0 d1 d2 d3 d4 tx_en vdd vss minstep

.save v(vdd) i(vdd)

* Each state is averaged over 200 ns, ending 10 ns before the next edge
.control
set num_threads=1
tran 0.1n 2u 0 1n
let supply = -v(vdd) * i(vdd)
meas tran power_0 avg supply from=290n  to=490n
meas tran power_1 avg supply from=790n  to=990n
meas tran power_2 avg supply from=1290n to=1490n
meas tran power_3 avg supply from=1790n to=1990n

let static_uw = power_0
if power_1 > static_uw
  let static_uw = power_1
end
if power_2 > static_uw
  let static_uw = power_2
end
if power_3 > static_uw
  let static_uw = power_3
end
let static_uw = 1e6 * static_uw
print static_uw
.endc

.end
