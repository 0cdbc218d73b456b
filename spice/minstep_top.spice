* ------------------------------------------------------------------------------
* minstep_top.spice   Minstep with its control port
* ------------------------------------------------------------------------------

.include minstep.spice

* The control port runs as its RTL in Icarus through d_cosim, under the model
* name control_port, which the bench defines with the path of its compiled
* copy of rtl/control.sv.
.subckt minstep_top rfc tx rx rst_n ps le clk si a0 a1 a2 d0 d1 d2 d3 d4 tx_en
+ p0 p1 p2 p3 p4 vdd vss

* Pins to logic, at half the supply
ain [rst_n ps le clk si a0 a1 a2 d0 d1 d2 d3 d4 tx_en p0 p1 p2 p3 p4]
+ [rst_n_l ps_l le_l clk_l si_l a0_l a1_l a2_l d0_l d1_l d2_l d3_l d4_l tx_en_l
+  p0_l p1_l p2_l p3_l p4_l] pin_in

* Control port
* Port order is the module's: inputs, then att_state, tx_mode, phase_state,
* each vector from bit 0.
aport [rst_n_l ps_l le_l clk_l si_l a0_l a1_l a2_l d0_l d1_l d2_l d3_l d4_l tx_en_l
+      p0_l p1_l p2_l p3_l p4_l]
+     [att0_l att1_l att2_l att3_l att4_l tx_mode_l
+      phase0_l phase1_l phase2_l phase3_l phase4_l] control_port

* Logic to drivers
* The 1 kohm and the bridge's 100 ps edge are the drive that the state pins
* had in the former function bench. The routed port drives each output from
* a clkdlybuf4s15_1, with an edge of 0.04 to 0.11 ns into 5 fF.
aout [att0_l att1_l att2_l att3_l att4_l tx_mode_l]
+    [att0_o att1_o att2_o att3_o att4_o tx_mode_o] state_out
rout0   att0_o     att0     1k
rout1   att1_o     att1     1k
rout2   att2_o     att2     1k
rout3   att3_o     att3     1k
rout4   att4_o     att4     1k
routtx  tx_mode_o  tx_mode  1k

.model pin_in    adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model state_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2}
+                           t_rise=100p t_fall=100p input_load=1f)

* Attenuator and T/R switch
xpath rfc tx rx att0 att1 att2 att3 att4 tx_mode vdd vss minstep

.ends minstep_top
