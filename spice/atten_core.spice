* ------------------------------------------------------------------------------
* atten_core.spice   Five attenuator bits and their gate drivers
* ------------------------------------------------------------------------------

.subckt atten_core rfc com d0 d1 d2 d3 d4 vdd vss

* Bits, RFC to COM
xb0p5 rfc n1  att0 attb0 vdd vss kick0 kickb0 bit_t0p5
xb4   n1  n2  att3 attb3 vdd vss kick3 kickb3 bit_pi4
xb1   n2  n3  att1 attb1 vdd vss kick1 kickb1 bit_t1
xb8   n3  n4  att4 attb4 vdd vss kick4 kickb4 bit_pi8
xb2   n4  com att2 attb2 vdd vss kick2 kickb2 bit_t2

* Gate drivers
* att rises with its pin and falls only after the delay D, and kick closes
* the bit's speed-up switches for a few ns after each edge of att. The
* delay's output and the NOR's delayed input are joined outside each driver.
xdrv0 d0 att0 attb0 vdd vss kick0 kickb0 late0 late0 driver
xdrv1 d1 att1 attb1 vdd vss kick1 kickb1 late1 late1 driver
xdrv2 d2 att2 attb2 vdd vss kick2 kickb2 late2 late2 driver
xdrv3 d3 att3 attb3 vdd vss kick3 kickb3 late3 late3 driver
xdrv4 d4 att4 attb4 vdd vss kick4 kickb4 late4 late4 driver

* RF line wire loads
* A 10 um met5 line, half of each neighbouring bit's column, from the
* floorplan in design/sizes.py. The device combs are in the bits.
cw1 n1  vss 8.2f
cw2 n2  vss 8.2f
cw3 n3  vss 7.0f
cw4 n4  vss 6.9f

.ends atten_core
