* ------------------------------------------------------------------------------
* diode_series.inc   Series resistance of the p-well diodes in transients
* ------------------------------------------------------------------------------

* The kit's pw2dn model has rs = 900e-12, which ngspice divides by the instance
* area as given in square microns, so each diode carries a few picoohm in
* series. Currents through it are then resolved only to tens of microamps, and
* the RF transients stop on a time step too small. rs = 900 gives what the same
* area in square metres would, about 3 ohm at 303 um2. The names below must
* follow the cells' diodes.
.control

* SPDT
altermod xdut.xsw.xd1:diodeint rs=900
altermod xdut.xsw.xd2:diodeint rs=900
altermod xdut.xsw.xd3:diodeint rs=900
altermod xdut.xsw.xd4:diodeint rs=900
altermod xdut.xsw.xd5:diodeint rs=900
altermod xdut.xsw.xd6:diodeint rs=900
altermod xdut.xsw.xd7:diodeint rs=900
altermod xdut.xsw.xd8:diodeint rs=900

* Attenuator bits
altermod xdut.xcore.xb0p5.xd1:diodeint rs=900
altermod xdut.xcore.xb0p5.xd2:diodeint rs=900
altermod xdut.xcore.xb0p5.xd3:diodeint rs=900
altermod xdut.xcore.xb0p5.xd4:diodeint rs=900
altermod xdut.xcore.xb0p5.xd5:diodeint rs=900
altermod xdut.xcore.xb4.xd1:diodeint rs=900
altermod xdut.xcore.xb4.xd2:diodeint rs=900
altermod xdut.xcore.xb4.xd3:diodeint rs=900
altermod xdut.xcore.xb4.xd4:diodeint rs=900
altermod xdut.xcore.xb4.xd5:diodeint rs=900
altermod xdut.xcore.xb4.xd6:diodeint rs=900
altermod xdut.xcore.xb1.xd1:diodeint rs=900
altermod xdut.xcore.xb1.xd2:diodeint rs=900
altermod xdut.xcore.xb1.xd3:diodeint rs=900
altermod xdut.xcore.xb1.xd4:diodeint rs=900
altermod xdut.xcore.xb1.xd5:diodeint rs=900
altermod xdut.xcore.xb8.xd1:diodeint rs=900
altermod xdut.xcore.xb8.xd2:diodeint rs=900
altermod xdut.xcore.xb8.xd3:diodeint rs=900
altermod xdut.xcore.xb8.xd4:diodeint rs=900
altermod xdut.xcore.xb8.xd5:diodeint rs=900
altermod xdut.xcore.xb8.xd6:diodeint rs=900
altermod xdut.xcore.xb2.xd1:diodeint rs=900
altermod xdut.xcore.xb2.xd2:diodeint rs=900
altermod xdut.xcore.xb2.xd3:diodeint rs=900
altermod xdut.xcore.xb2.xd4:diodeint rs=900
altermod xdut.xcore.xb2.xd5:diodeint rs=900

.endc
