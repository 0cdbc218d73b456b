* ------------------------------------------------------------------------------
* minstep.spice   Attenuator, shunt inductors and T/R switch
* ------------------------------------------------------------------------------

.include atten_core.spice
.include ind_q15.spice
.include tr_switch.spice

.subckt minstep rfc tx rx d0 d1 d2 d3 d4 tx_en vdd vss

* Attenuator core
xcore rfc com d0 d1 d2 d3 d4 vdd vss atten_core

* Shunt inductors
* They resonate the switch capacitance at each end of the core and hold the
* RF path at 0 V, so RFC, TX and RX must be AC coupled outside.
xlrfc rfc vss ind_q15 l={l_rfc}
xlcom com vss ind_q15 l={l_com}

* T/R switch
xsw com tx rx tx_en vdd vss tr_switch

.ends minstep
