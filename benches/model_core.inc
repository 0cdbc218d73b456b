* ------------------------------------------------------------------------------
* model_core.inc   The attenuator core alone, every state
* ------------------------------------------------------------------------------

.include ../spice/atten_core.spice

xcore rfc com d0 d1 d2 d3 d4 vdd 0 atten_core

vdd vdd 0 {vdd}

* State pins through 1 kohm
vd0  pin0  0 0
vd1  pin1  0 0
vd2  pin2  0 0
vd3  pin3  0 0
vd4  pin4  0 0
rd0  pin0  d0    1k
rd1  pin1  d1    1k
rd2  pin2  d2    1k
rd3  pin3  d3    1k
rd4  pin4  d4    1k

* DC returns at RFC and COM, as the shunt inductors give them in the path.
* With the ports' 50 ohm alone, the S-parameters at ff_hot moved by up to
* 1e-3 while no node moved by more than 1 uV: the switch FETs sit at 0 V
* drain to source, where the model's response hangs on picovolts. 1 H is
* open at 3.3 GHz.
lretrfc rfc 0 1
lretcom com 0 1

* Ports: RFC 1, COM 2
vrfc rfc 0 dc 0 ac 1 portnum=1 z0=50
vcom com 0 dc 0 ac 1 portnum=2 z0=50

.control
set num_threads=1
set wr_singlescale
set appendwrite
op
set high = $&v(vdd)
foreach state 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let k = $state
  let level0 = $high * (k - 2 * floor(k / 2))
  let level1 = $high * (floor(k / 2) - 2 * floor(k / 4))
  let level2 = $high * (floor(k / 4) - 2 * floor(k / 8))
  let level3 = $high * (floor(k / 8) - 2 * floor(k / 16))
  let level4 = $high * floor(k / 16)
  alter vd0 dc = $&level0
  alter vd1 dc = $&level1
  alter vd2 dc = $&level2
  alter vd3 dc = $&level3
  alter vd4 dc = $&level4
  sp lin $points $fstart $fstop
  echo "# Hz S RI R 50" > core_{$state}.s2p
  wrdata core_{$state}.s2p S_1_1 S_2_1 S_1_2 S_2_2
end
.endc
