# ------------------------------------------------------------------------------
# lvs_extract.tcl   Magic extraction of the control port's final GDS
# ------------------------------------------------------------------------------

gds readonly true
gds read $::env(FLOW_RESULTS)/6_final.gds
load control
select top cell
extract path .
extract all
ext2spice lvs
ext2spice -o control.spice
quit -noprompt
