Asymmetric pi network with an analytic answer
* ------------------------------------------------------------------------------
* pi_network.sp   Asymmetric pi network with an analytic answer
* ------------------------------------------------------------------------------
*
* Shunt 100 ohm in parallel with 1 pF at node a, 30 ohm in series from a to b,
* shunt 200 ohm at node b. At 3.55 GHz, with a at port 1: S11 -6.78 dB,
* S22 -16.93 dB, S21 -6.73 dB at -26.7 degrees.

.param swap = 0

Va a 0 dc 0 ac 1 portnum={1 + swap} z0=50
Vb b 0 dc 0 ac 1 portnum={2 - swap} z0=50

Ra a 0 100
Ca a 0 1p
Rs a b 30
Rb b 0 200

.control
set num_threads=1
sp lin 11 3.3e9 3.8e9 0
let Rbase = 50
wrs2p pi_network.s2p
alterparam swap = 1
reset
sp lin 11 3.3e9 3.8e9 0
let Rbase = 50
wrs2p pi_swapped.s2p
.endc

.end
