* ------------------------------------------------------------------------------
* model_shunts.inc   The two shunt inductors as two-ports
* ------------------------------------------------------------------------------

.include ../spice/ind_q15.spice

* Each inductor hangs from one node that both of its ports reach, as it hangs
* from the line between two blocks. The two circuits share no node, so each
* two-port is exactly its part of the four-port.
xlrfc nrfc 0 ind_q15 l={l_rfc}
xlcom ncom 0 ind_q15 l={l_com}

vp1 nrfc 0 dc 0 ac 1 portnum=1 z0=50
vp2 nrfc 0 dc 0 ac 1 portnum=2 z0=50
vp3 ncom 0 dc 0 ac 1 portnum=3 z0=50
vp4 ncom 0 dc 0 ac 1 portnum=4 z0=50

.control
set num_threads=1
set wr_singlescale
set appendwrite
sp lin $points $fstart $fstop
echo "# Hz S RI R 50" > ind_rfc.s2p
wrdata ind_rfc.s2p S_1_1 S_2_1 S_1_2 S_2_2
echo "# Hz S RI R 50" > ind_com.s2p
wrdata ind_com.s2p S_3_3 S_4_3 S_3_4 S_4_4
.endc
