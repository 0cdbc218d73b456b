* ------------------------------------------------------------------------------
* tr_switch.spice   T/R switch with its gate driver
* ------------------------------------------------------------------------------

.subckt tr_switch com tx rx tx_en vdd vss
xsw  com tx rx tx_on rx_on tx_shunt_on rx_shunt_on vdd vss spdt
xdrv tx_en tx_on rx_on tx_shunt_on rx_shunt_on vdd vss tr_driver
.ends tr_switch
