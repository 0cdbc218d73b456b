# ------------------------------------------------------------------------------
# lvs_compare.tcl   netgen comparison of layout and routed netlist
# ------------------------------------------------------------------------------

set cells  $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set setup  $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

set layout [readnet spice control.spice]
set source [readnet spice $cells]
readnet verilog control.v $source

lvs "$layout control" "$source control" $setup lvs.out
