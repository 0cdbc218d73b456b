Minstep S-parameters over 32 states and both modes
* ------------------------------------------------------------------------------
* sparams.sp   S-parameters of every state, 11 points
* ------------------------------------------------------------------------------

.control
set points = 11
set fstart = 3.3e9
set fstop = 3.8e9
.endc

.include sweep_states.inc

.end
