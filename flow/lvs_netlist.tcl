# ------------------------------------------------------------------------------
# lvs_netlist.tcl   Routed netlist with supplies, for netgen
# ------------------------------------------------------------------------------

read_db $::env(FLOW_RESULTS)/6_final.odb
write_verilog -include_pwr_gnd control.v
