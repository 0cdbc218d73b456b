Minstep isolation of the off SPDT arm
* ------------------------------------------------------------------------------
* isolation.sp   Isolation of the off SPDT arm
* ------------------------------------------------------------------------------

* Supply and control pin
Vdd     vdd     0       {vdd}
Vss     vss     0       0
Vtx     tx_src  0       {vdd}
Rtx     tx_src  tx_en   1k

* The kit's p-well diode model leaves a series resistance of a few picoohm, and
* the first Newton pass can then stop on a false operating point with the off
* bodies forward biased. Gmin stepping from the start reaches the true one.
.option noopiter

.include ../spice/tr_switch.spice

* Cells
xsw     com     tx      rx      tx_en   vdd     vss     tr_switch

* Ports
V1      com     0       dc 0    ac 1    portnum=1   z0=50
V2      tx      0       dc 0    ac 0    portnum=2   z0=50
V3      rx      0       dc 0    ac 0    portnum=3   z0=50

* ------------------------------------------------------------------------------
* Both modes, worst frequency
* ------------------------------------------------------------------------------

.control
set num_threads=1

* sp keeps its S vectors only when nets are saved wholesale, so only subcircuit nets are dropped
save nosub

* tx_en high first, so RX is the off arm, then low with TX off
foreach enable 1 0
  if $enable = 0
    alter vtx dc = 0
  end
  sp lin 11 3.3e9 3.8e9
  if $enable = 1
    let leak = mag(s_3_1)
  else
    let leak = mag(s_2_1)
  end
  let least = vecmin(-db(leak))
  set least_$enable = $&least
end

* no figure unless both modes gave one
if $?least_1 & $?least_0
  compose both_modes values $least_1 $least_0
  let isolation_db = vecmin(both_modes)
  print isolation_db
end
.endc

.end
