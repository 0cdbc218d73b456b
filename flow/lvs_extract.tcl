# ------------------------------------------------------------------------------
# lvs_extract.tcl   Magic extraction of the control port's final GDS
# ------------------------------------------------------------------------------

gds readonly true
gds read $::env(FLOW_RESULTS)/6_final.gds
load control
select top cell
extract path .

# Devices and connectivity only: LVS needs no parasitics, and their extraction
# took 53 s of the flow bench's CPU against 2 s without
extract no all
extract all
ext2spice lvs
ext2spice -o control.spice
quit -noprompt
