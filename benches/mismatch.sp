Minstep S-parameters under mismatch at band edges and centre
* ------------------------------------------------------------------------------
* mismatch.sp   Steps of every state at 3.3, 3.55 and 3.8 GHz
* ------------------------------------------------------------------------------

.control
set points = 3
set fstart = 3.3e9
set fstop = 3.8e9
.endc

.include sweep_states.inc

.end
