* ------------------------------------------------------------------------------
* sweep_states.inc   S-parameter sweep of every state and mode
* ------------------------------------------------------------------------------

.include ../spice/minstep.spice

xdut rfc tx rx d0 d1 d2 d3 d4 tx_en vdd 0 minstep

vdd vdd 0 {vdd}

* State pins through 1 kohm
vd0  pin0  0 0
vd1  pin1  0 0
vd2  pin2  0 0
vd3  pin3  0 0
vd4  pin4  0 0
vtx  pintx 0 0
rd0  pin0  d0    1k
rd1  pin1  d1    1k
rd2  pin2  d2    1k
rd3  pin3  d3    1k
rd4  pin4  d4    1k
rtx  pintx tx_en 1k

* Ports: RFC 1, TX 2, RX 3
vrfc rfc 0 dc 0 ac 1 portnum=1 z0=50
vtxp tx  0 dc 0 ac 1 portnum=2 z0=50
vrxp rx  0 dc 0 ac 1 portnum=3 z0=50

.control
set num_threads=1
set wr_singlescale
set appendwrite
op
set high = $&v(vdd)

* The port that is not written stays a 50 ohm termination, so the two-port
* of each mode is exactly the submatrix written here.
foreach txen 1 0
  if $txen = 1
    set mode = tx
  else
    set mode = rx
  end
  let leveltx = $high * $txen
  alter vtx dc = $&leveltx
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
    echo "# Hz S RI R 50" > {$mode}_{$state}.s2p
    if $txen = 1
      wrdata {$mode}_{$state}.s2p S_1_1 S_2_1 S_1_2 S_2_2
    else
      wrdata {$mode}_{$state}.s2p S_1_1 S_3_1 S_1_3 S_3_3
    end
  end
end
.endc
