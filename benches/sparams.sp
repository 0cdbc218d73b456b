Minstep S-parameters over 32 states and both modes
* ------------------------------------------------------------------------------
* sparams.sp   S-parameters of every state, 11 points
* ------------------------------------------------------------------------------

.control
set points = 11
.endc

.include sweep_states.inc

.end
