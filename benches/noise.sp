Minstep noise figure in RX mode, reference state and state 31
* ------------------------------------------------------------------------------
* noise.sp   Noise figure and available loss, RX to RFC
* ------------------------------------------------------------------------------

.include ../spice/minstep.spice

xdut rfc tx rx d0 d1 d2 d3 d4 tx_en vdd 0 minstep

vdd vdd 0 {vdd}

* State pins through 1 kohm, RX mode
vd0  pin0  0 0
vd1  pin1  0 0
vd2  pin2  0 0
vd3  pin3  0 0
vd4  pin4  0 0
vtx  pintx 0 0
rd0  pin0  d0    1k noisy=0
rd1  pin1  d1    1k noisy=0
rd2  pin2  d2    1k noisy=0
rd3  pin3  d3    1k noisy=0
rd4  pin4  d4    1k noisy=0
rtx  pintx tx_en 1k noisy=0

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------

* Noiseless 50 ohm at every port, so the noise is the circuit's own. The
* source at RFC drives the output port for its reflection only.
vsrc rx_src  0 dc 0 ac 1
rsrc rx_src  rx 50 noisy=0
vout rfc_src 0 dc 0 ac 0
rout rfc_src rfc 50 noisy=0
rtxl tx      0  50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
set high = $&v(vdd)

* S21 from RX with RFC loaded, S22 at RFC with RX loaded, then the noise
* at RFC referred to the RX source
foreach state 0 31
  if $state = 0
    let level = 0
  else
    let level = $high
  end
  alter vd0 dc = $&level
  alter vd1 dc = $&level
  alter vd2 dc = $&level
  alter vd3 dc = $&level
  alter vd4 dc = $&level

  alter vsrc ac = 1
  alter vout ac = 0
  ac lin 1 3.55e9 3.55e9
  let s21 = 2 * v(rfc)
  wrdata s21_{$state}.txt s21

  alter vsrc ac = 0
  alter vout ac = 1
  ac lin 1 3.55e9 3.55e9
  let s22 = 2 * v(rfc) - 1
  wrdata s22_{$state}.txt s22

  alter vsrc ac = 1
  alter vout ac = 0
  noise v(rfc) vsrc lin 1 3.55e9 3.55e9
  wrdata noise_{$state}.txt onoise_spectrum inoise_spectrum
  setplot const
end
.endc

.end
