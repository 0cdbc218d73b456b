* ------------------------------------------------------------------------------
* atten_core.spice   Five attenuator bits and their gate drivers
* ------------------------------------------------------------------------------

.subckt atten_core rfc com d0 d1 d2 d3 d4 vdd vss

* Bits, RFC to COM
xb0p5 rfc n1  att0 attb0 vdd vss bit_t0p5
xb4   n1  n2  att3 attb3 vdd vss bit_pi4
xb1   n2  n3  att1 attb1 vdd vss bit_t1
xb8   n3  n4  att4 attb4 vdd vss bit_pi8
xb2   n4  com att2 attb2 vdd vss bit_t2

* Gate drivers
xdrv0 d0 att0 attb0 vdd vss driver
xdrv1 d1 att1 attb1 vdd vss driver
xdrv2 d2 att2 attb2 vdd vss driver
xdrv3 d3 att3 attb3 vdd vss driver
xdrv4 d4 att4 attb4 vdd vss driver

* RF line wire loads
* A 10 um met5 line, half of each neighbouring bit's column, from the
* floorplan in design/sizes.py. The device combs are in the bits.
cw1 n1  vss 8.2f
cw2 n2  vss 8.2f
cw3 n3  vss 7.0f
cw4 n4  vss 6.9f

.ends atten_core
