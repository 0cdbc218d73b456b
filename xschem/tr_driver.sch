v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
tr_driver.sch   Break-before-make driver of the T/R switch
------------------------------------------------------------------------------} -700 -1900 0 0 0.35 0.35 {}
C {devices/iopin.sym} -660 -1700 0 0 {name=p1 lab=tx_en}
C {devices/iopin.sym} -660 -1660 0 0 {name=p2 lab=tx_on}
C {devices/iopin.sym} -660 -1620 0 0 {name=p3 lab=rx_on}
C {devices/iopin.sym} -660 -1580 0 0 {name=p4 lab=tx_shunt_on}
C {devices/iopin.sym} -660 -1540 0 0 {name=p5 lab=rx_shunt_on}
C {devices/iopin.sym} -660 -1500 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -660 -1460 0 0 {name=p7 lab=vss}
T {An arm's series gates rise only once the other arm's series drive has
fallen and its gate replica has dropped below the FET threshold. Each
shunt stack turns the other way at once, so both shunts have changed
before the on-going series arm conducts.} -300 -1700 0 0 0.3 0.3 {}
T {---- Input buffer ----} -300 -1450 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -1300 0 0 {name=M1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -180 -1330 -180 -1360 {lab=vdd}
C {devices/lab_pin.sym} -180 -1360 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -180 -1270 -180 -1240 {lab=en_b}
C {devices/lab_pin.sym} -180 -1240 0 1 {name=l2 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -220 -1300 0 0 {name=l3 sig_type=std_logic lab=tx_en}
C {devices/lab_pin.sym} -180 -1300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {W 2 / 1: a light load on tx_en
behind its 1 kohm} -140 -1320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -1100 0 0 {name=M2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -180 -1130 -180 -1160 {lab=en_b}
C {devices/lab_pin.sym} -180 -1160 0 1 {name=l5 sig_type=std_logic lab=en_b}
N -180 -1070 -180 -1040 {lab=vss}
C {devices/lab_pin.sym} -180 -1040 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -220 -1100 0 0 {name=l7 sig_type=std_logic lab=tx_en}
C {devices/lab_pin.sym} -180 -1100 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -1300 0 0 {name=M3
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 520 -1330 520 -1360 {lab=vdd}
C {devices/lab_pin.sym} 520 -1360 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 520 -1270 520 -1240 {lab=en}
C {devices/lab_pin.sym} 520 -1240 0 1 {name=l10 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 480 -1300 0 0 {name=l11 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 520 -1300 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {W 2 / 1: its load is one NAND
and a 21 kohm ramp resistor} 560 -1320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -1100 0 0 {name=M4
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 520 -1130 520 -1160 {lab=en}
C {devices/lab_pin.sym} 520 -1160 0 1 {name=l13 sig_type=std_logic lab=en}
N 520 -1070 520 -1040 {lab=vss}
C {devices/lab_pin.sym} 520 -1040 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -1100 0 0 {name=l15 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 520 -1100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {---- TX series interlock ----} -300 -850 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -700 0 0 {name=M5
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -180 -730 -180 -760 {lab=vdd}
C {devices/lab_pin.sym} -180 -760 0 1 {name=l17 sig_type=std_logic lab=vdd}
N -180 -670 -180 -640 {lab=tx_on_b}
C {devices/lab_pin.sym} -180 -640 0 1 {name=l18 sig_type=std_logic lab=tx_on_b}
C {devices/lab_pin.sym} -220 -700 0 0 {name=l19 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -180 -700 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {W 2: 1 to 2 kohm on, small
beside the 21 kohm ramp resistor} -140 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -700 0 0 {name=M6
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {W 2: the NAND's other pull-up, as M5} 360 -720 0 0 0.25 0.25 {}
N 320 -730 320 -760 {lab=vdd}
C {devices/lab_pin.sym} 320 -760 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 320 -670 320 -640 {lab=tx_on_b}
C {devices/lab_pin.sym} 320 -640 0 1 {name=l22 sig_type=std_logic lab=tx_on_b}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l23 sig_type=std_logic lab=rx_off}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 -500 0 0 {name=M7
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {W 2, in series with M8: the NAND pulls
down through both, 2 to 4 kohm beside 21 kohm} -140 -520 0 0 0.25 0.25 {}
N -180 -530 -180 -560 {lab=tx_on_b}
C {devices/lab_pin.sym} -180 -560 0 1 {name=l25 sig_type=std_logic lab=tx_on_b}
N -180 -470 -180 -440 {lab=tx_stack}
C {devices/lab_pin.sym} -180 -440 0 1 {name=l26 sig_type=std_logic lab=tx_stack}
C {devices/lab_pin.sym} -220 -500 0 0 {name=l27 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -180 -500 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 -300 0 0 {name=M8
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {W 2, in series with M7} -140 -320 0 0 0.25 0.25 {}
N -180 -330 -180 -360 {lab=tx_stack}
C {devices/lab_pin.sym} -180 -360 0 1 {name=l29 sig_type=std_logic lab=tx_stack}
N -180 -270 -180 -240 {lab=vss}
C {devices/lab_pin.sym} -180 -240 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l31 sig_type=std_logic lab=rx_off}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 -400 0 0 {name=R3
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
N 500 -430 500 -460 {lab=tx_on_b}
C {devices/lab_pin.sym} 500 -460 0 0 {name=l33 sig_type=std_logic lab=tx_on_b}
N 500 -370 500 -340 {lab=tx_ramp}
C {devices/lab_pin.sym} 500 -340 0 0 {name=l34 sig_type=std_logic lab=tx_ramp}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l35 sig_type=std_logic lab=vss}
T {res_high_po L 20: 21 kohm into the output stage
ramps its edge over about 1 ns. With a sharp edge the
step of gate current reached RX at -22.2 dB at ff_cold} 530 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -700 0 0 {name=M9
W=18
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 820 -730 820 -760 {lab=vdd}
C {devices/lab_pin.sym} 820 -760 0 1 {name=l36 sig_type=std_logic lab=vdd}
N 820 -670 820 -640 {lab=tx_on}
C {devices/lab_pin.sym} 820 -640 0 1 {name=l37 sig_type=std_logic lab=tx_on}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l38 sig_type=std_logic lab=tx_ramp}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {W 18 nf 4: 212 ohm on at tt,
small against two Rg in parallel} 860 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -500 0 0 {name=M10
W=6
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 820 -530 820 -560 {lab=tx_on}
C {devices/lab_pin.sym} 820 -560 0 1 {name=l40 sig_type=std_logic lab=tx_on}
N 820 -470 820 -440 {lab=vss}
C {devices/lab_pin.sym} 820 -440 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l42 sig_type=std_logic lab=tx_ramp}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l43 sig_type=std_logic lab=vss}
T {W 6 nf 2: 153 ohm on at tt} 860 -520 0 0 0.25 0.25 {}
T {---- RX series interlock ----} 1500 -850 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -700 0 0 {name=M11
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1620 -730 1620 -760 {lab=vdd}
C {devices/lab_pin.sym} 1620 -760 0 1 {name=l44 sig_type=std_logic lab=vdd}
N 1620 -670 1620 -640 {lab=rx_on_b}
C {devices/lab_pin.sym} 1620 -640 0 1 {name=l45 sig_type=std_logic lab=rx_on_b}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=l46 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1620 -700 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {W 2: 1 to 2 kohm on, small
beside the 21 kohm ramp resistor} 1660 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -700 0 0 {name=M12
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {W 2: the NAND's other pull-up, as M11} 2160 -720 0 0 0.25 0.25 {}
N 2120 -730 2120 -760 {lab=vdd}
C {devices/lab_pin.sym} 2120 -760 0 1 {name=l48 sig_type=std_logic lab=vdd}
N 2120 -670 2120 -640 {lab=rx_on_b}
C {devices/lab_pin.sym} 2120 -640 0 1 {name=l49 sig_type=std_logic lab=rx_on_b}
C {devices/lab_pin.sym} 2080 -700 0 0 {name=l50 sig_type=std_logic lab=tx_off}
C {devices/lab_pin.sym} 2120 -700 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -500 0 0 {name=M13
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {W 2, in series with M14: the NAND pulls
down through both, 2 to 4 kohm beside 21 kohm} 1660 -520 0 0 0.25 0.25 {}
N 1620 -530 1620 -560 {lab=rx_on_b}
C {devices/lab_pin.sym} 1620 -560 0 1 {name=l52 sig_type=std_logic lab=rx_on_b}
N 1620 -470 1620 -440 {lab=rx_stack}
C {devices/lab_pin.sym} 1620 -440 0 1 {name=l53 sig_type=std_logic lab=rx_stack}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l54 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1620 -500 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=M14
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {W 2, in series with M13} 1660 -320 0 0 0.25 0.25 {}
N 1620 -330 1620 -360 {lab=rx_stack}
C {devices/lab_pin.sym} 1620 -360 0 1 {name=l56 sig_type=std_logic lab=rx_stack}
N 1620 -270 1620 -240 {lab=vss}
C {devices/lab_pin.sym} 1620 -240 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l58 sig_type=std_logic lab=tx_off}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 -400 0 0 {name=R4
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
N 2300 -430 2300 -460 {lab=rx_on_b}
C {devices/lab_pin.sym} 2300 -460 0 0 {name=l60 sig_type=std_logic lab=rx_on_b}
N 2300 -370 2300 -340 {lab=rx_ramp}
C {devices/lab_pin.sym} 2300 -340 0 0 {name=l61 sig_type=std_logic lab=rx_ramp}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l62 sig_type=std_logic lab=vss}
T {res_high_po L 20: 21 kohm into the output stage
ramps its edge over about 1 ns. With a sharp edge the
step of gate current reached RX at -22.2 dB at ff_cold} 2330 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -700 0 0 {name=M15
W=18
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2620 -730 2620 -760 {lab=vdd}
C {devices/lab_pin.sym} 2620 -760 0 1 {name=l63 sig_type=std_logic lab=vdd}
N 2620 -670 2620 -640 {lab=rx_on}
C {devices/lab_pin.sym} 2620 -640 0 1 {name=l64 sig_type=std_logic lab=rx_on}
C {devices/lab_pin.sym} 2580 -700 0 0 {name=l65 sig_type=std_logic lab=rx_ramp}
C {devices/lab_pin.sym} 2620 -700 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {W 18 nf 4: 212 ohm on at tt,
small against two Rg in parallel} 2660 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -500 0 0 {name=M16
W=6
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2620 -530 2620 -560 {lab=rx_on}
C {devices/lab_pin.sym} 2620 -560 0 1 {name=l67 sig_type=std_logic lab=rx_on}
N 2620 -470 2620 -440 {lab=vss}
C {devices/lab_pin.sym} 2620 -440 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 -500 0 0 {name=l69 sig_type=std_logic lab=rx_ramp}
C {devices/lab_pin.sym} 2620 -500 0 1 {name=l70 sig_type=std_logic lab=vss}
T {W 6 nf 2: 153 ohm on at tt} 2660 -520 0 0 0.25 0.25 {}
T {---- Shunt outputs ----} -300 50 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} -300 300 0 0 {name=R5
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
N -300 270 -300 240 {lab=en}
C {devices/lab_pin.sym} -300 240 0 0 {name=l71 sig_type=std_logic lab=en}
N -300 330 -300 360 {lab=tx_shunt_ramp}
C {devices/lab_pin.sym} -300 360 0 0 {name=l72 sig_type=std_logic lab=tx_shunt_ramp}
C {devices/lab_pin.sym} -320 300 0 0 {name=l73 sig_type=std_logic lab=vss}
T {res_high_po L 20: 21 kohm into the output stage
ramps its edge over about 1 ns. With a sharp edge the
step of gate current reached RX at -22.2 dB at ff_cold} -270 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M17
W=18
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 220 170 220 140 {lab=vdd}
C {devices/lab_pin.sym} 220 140 0 1 {name=l74 sig_type=std_logic lab=vdd}
N 220 230 220 260 {lab=tx_shunt_on}
C {devices/lab_pin.sym} 220 260 0 1 {name=l75 sig_type=std_logic lab=tx_shunt_on}
C {devices/lab_pin.sym} 180 200 0 0 {name=l76 sig_type=std_logic lab=tx_shunt_ramp}
C {devices/lab_pin.sym} 220 200 0 1 {name=l77 sig_type=std_logic lab=vdd}
T {W 18 nf 4: 212 ohm on at tt,
small against two Rg in parallel} 260 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M18
W=6
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 220 370 220 340 {lab=tx_shunt_on}
C {devices/lab_pin.sym} 220 340 0 1 {name=l78 sig_type=std_logic lab=tx_shunt_on}
N 220 430 220 460 {lab=vss}
C {devices/lab_pin.sym} 220 460 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 400 0 0 {name=l80 sig_type=std_logic lab=tx_shunt_ramp}
C {devices/lab_pin.sym} 220 400 0 1 {name=l81 sig_type=std_logic lab=vss}
T {W 6 nf 2: 153 ohm on at tt} 260 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 300 0 0 {name=R6
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
N 1000 270 1000 240 {lab=en_b}
C {devices/lab_pin.sym} 1000 240 0 0 {name=l82 sig_type=std_logic lab=en_b}
N 1000 330 1000 360 {lab=rx_shunt_ramp}
C {devices/lab_pin.sym} 1000 360 0 0 {name=l83 sig_type=std_logic lab=rx_shunt_ramp}
C {devices/lab_pin.sym} 980 300 0 0 {name=l84 sig_type=std_logic lab=vss}
T {res_high_po L 20: 21 kohm into the output stage
ramps its edge over about 1 ns. With a sharp edge the
step of gate current reached RX at -22.2 dB at ff_cold} 1030 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=M19
W=18
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1520 170 1520 140 {lab=vdd}
C {devices/lab_pin.sym} 1520 140 0 1 {name=l85 sig_type=std_logic lab=vdd}
N 1520 230 1520 260 {lab=rx_shunt_on}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l86 sig_type=std_logic lab=rx_shunt_on}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l87 sig_type=std_logic lab=rx_shunt_ramp}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {W 18 nf 4: 212 ohm on at tt,
small against two Rg in parallel} 1560 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=M20
W=6
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1520 370 1520 340 {lab=rx_shunt_on}
C {devices/lab_pin.sym} 1520 340 0 1 {name=l89 sig_type=std_logic lab=rx_shunt_on}
N 1520 430 1520 460 {lab=vss}
C {devices/lab_pin.sym} 1520 460 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l91 sig_type=std_logic lab=rx_shunt_ramp}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l92 sig_type=std_logic lab=vss}
T {W 6 nf 2: 153 ohm on at tt} 1560 380 0 0 0.25 0.25 {}
T {---- TX gate replica ----} -300 750 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} -300 900 0 0 {name=R1
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
N -300 870 -300 840 {lab=tx_on}
C {devices/lab_pin.sym} -300 840 0 0 {name=l93 sig_type=std_logic lab=tx_on}
N -300 930 -300 960 {lab=tx_replica}
C {devices/lab_pin.sym} -300 960 0 0 {name=l94 sig_type=std_logic lab=tx_replica}
C {devices/lab_pin.sym} -320 900 0 0 {name=l95 sig_type=std_logic lab=vss}
T {res_high_po L 50: 51 kohm, 8.4 x Rg. With a tenth of the
gate it runs at 0.84 of the switch's RC and tracks it over
corners. The on-going gate passes 0.5 V with the off-going
one at 0.12 to 0.31 V, every corner and crossing} -270 880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1100 0 0 {name=M21
W=40
L=0.15
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 520 1070 520 1040 {lab=tx_off}
C {devices/lab_pin.sym} 520 1040 0 1 {name=l96 sig_type=std_logic lab=tx_off}
N 520 1130 520 1160 {lab=vss}
C {devices/lab_pin.sym} 520 1160 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l98 sig_type=std_logic lab=tx_replica}
C {devices/lab_pin.sym} 520 1100 0 1 {name=l99 sig_type=std_logic lab=vss}
T {W 40 nf 8: a tenth of a 400 um series FET with the same
5 um fingers, so its gate load and threshold track the switch} 560 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 900 0 0 {name=M22
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 520 870 520 840 {lab=vdd}
C {devices/lab_pin.sym} 520 840 0 1 {name=l100 sig_type=std_logic lab=vdd}
N 520 930 520 960 {lab=tx_off}
C {devices/lab_pin.sym} 520 960 0 1 {name=l101 sig_type=std_logic lab=tx_off}
C {devices/lab_pin.sym} 480 900 0 0 {name=l102 sig_type=std_logic lab=tx_replica}
C {devices/lab_pin.sym} 520 900 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {W 1: 40 times weaker than the dummy, so the output flips
with the replica at 0.59 to 0.63 V, 0.1 V below the threshold} 560 880 0 0 0.25 0.25 {}
T {---- RX gate replica ----} 1500 750 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 1600 900 0 0 {name=R2
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
N 1600 870 1600 840 {lab=rx_on}
C {devices/lab_pin.sym} 1600 840 0 0 {name=l104 sig_type=std_logic lab=rx_on}
N 1600 930 1600 960 {lab=rx_replica}
C {devices/lab_pin.sym} 1600 960 0 0 {name=l105 sig_type=std_logic lab=rx_replica}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l106 sig_type=std_logic lab=vss}
T {res_high_po L 50: 51 kohm, 8.4 x Rg. With a tenth of the
gate it runs at 0.84 of the switch's RC and tracks it over
corners. The on-going gate passes 0.5 V with the off-going
one at 0.12 to 0.31 V, every corner and crossing} 1630 880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1100 0 0 {name=M23
W=40
L=0.15
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2420 1070 2420 1040 {lab=rx_off}
C {devices/lab_pin.sym} 2420 1040 0 1 {name=l107 sig_type=std_logic lab=rx_off}
N 2420 1130 2420 1160 {lab=vss}
C {devices/lab_pin.sym} 2420 1160 0 1 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 1100 0 0 {name=l109 sig_type=std_logic lab=rx_replica}
C {devices/lab_pin.sym} 2420 1100 0 1 {name=l110 sig_type=std_logic lab=vss}
T {W 40 nf 8: a tenth of a 400 um series FET with the same
5 um fingers, so its gate load and threshold track the switch} 2460 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=M24
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2420 870 2420 840 {lab=vdd}
C {devices/lab_pin.sym} 2420 840 0 1 {name=l111 sig_type=std_logic lab=vdd}
N 2420 930 2420 960 {lab=rx_off}
C {devices/lab_pin.sym} 2420 960 0 1 {name=l112 sig_type=std_logic lab=rx_off}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l113 sig_type=std_logic lab=rx_replica}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {W 1: 40 times weaker than the dummy, so the output flips
with the replica at 0.59 to 0.63 V, 0.1 V below the threshold} 2460 880 0 0 0.25 0.25 {}
T {---- Wire load ----} -300 1450 0 0 0.4 0.4 {}
C {devices/capa.sym} -300 1600 0 0 {name=C1
m=1
value=10f
lvs_ignore=open}
N -300 1570 -300 1540 {lab=tx_on}
C {devices/lab_pin.sym} -300 1540 0 0 {name=l115 sig_type=std_logic lab=tx_on}
N -300 1630 -300 1660 {lab=vss}
C {devices/lab_pin.sym} -300 1660 0 0 {name=l116 sig_type=std_logic lab=vss}
T {60 um of met2 to the SPDT's
gate resistors, rounded up} -270 1580 0 0 0.25 0.25 {}
C {devices/capa.sym} 300 1600 0 0 {name=C2
m=1
value=10f
lvs_ignore=open}
N 300 1570 300 1540 {lab=rx_on}
C {devices/lab_pin.sym} 300 1540 0 0 {name=l117 sig_type=std_logic lab=rx_on}
N 300 1630 300 1660 {lab=vss}
C {devices/lab_pin.sym} 300 1660 0 0 {name=l118 sig_type=std_logic lab=vss}
T {60 um of met2 to the SPDT's
gate resistors, rounded up} 330 1580 0 0 0.25 0.25 {}
C {devices/capa.sym} 900 1600 0 0 {name=C3
m=1
value=10f
lvs_ignore=open}
N 900 1570 900 1540 {lab=tx_shunt_on}
C {devices/lab_pin.sym} 900 1540 0 0 {name=l119 sig_type=std_logic lab=tx_shunt_on}
N 900 1630 900 1660 {lab=vss}
C {devices/lab_pin.sym} 900 1660 0 0 {name=l120 sig_type=std_logic lab=vss}
T {60 um of met2 to the SPDT's
gate resistors, rounded up} 930 1580 0 0 0.25 0.25 {}
C {devices/capa.sym} 1500 1600 0 0 {name=C4
m=1
value=10f
lvs_ignore=open}
N 1500 1570 1500 1540 {lab=rx_shunt_on}
C {devices/lab_pin.sym} 1500 1540 0 0 {name=l121 sig_type=std_logic lab=rx_shunt_on}
N 1500 1630 1500 1660 {lab=vss}
C {devices/lab_pin.sym} 1500 1660 0 0 {name=l122 sig_type=std_logic lab=vss}
T {60 um of met2 to the SPDT's
gate resistors, rounded up} 1530 1580 0 0 0.25 0.25 {}
