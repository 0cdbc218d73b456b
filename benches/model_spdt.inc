* ------------------------------------------------------------------------------
* model_spdt.inc   The T/R switch and its driver in each mode
* ------------------------------------------------------------------------------

.include ../spice/tr_switch.spice

xsw com tx rx tx_en vdd 0 tr_switch

vdd vdd 0 {vdd}

vtx  pintx 0 0
rtx  pintx tx_en 1k

* DC return at COM, as the shunt inductor there gives it in the path; TX and
* RX have none in the path either. 1 H is open at 3.3 GHz.
lretcom com 0 1

* Ports: COM 1, TX 2, RX 3
vcom com 0 dc 0 ac 1 portnum=1 z0=50
vtxp tx  0 dc 0 ac 1 portnum=2 z0=50
vrxp rx  0 dc 0 ac 1 portnum=3 z0=50

* The port that is not written stays a 50 ohm termination.
.control
set num_threads=1
set wr_singlescale
set appendwrite
op
set high = $&v(vdd)
alter vtx dc = $high
sp lin $points $fstart $fstop
echo "# Hz S RI R 50" > spdt_tx.s2p
wrdata spdt_tx.s2p S_1_1 S_2_1 S_1_2 S_2_2
alter vtx dc = 0
sp lin $points $fstart $fstop
echo "# Hz S RI R 50" > spdt_rx.s2p
wrdata spdt_rx.s2p S_1_1 S_3_1 S_1_3 S_3_3
.endc
