v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
spdt.sch   Series-shunt SPDT T/R switch
------------------------------------------------------------------------------} -700 -1900 0 0 0.35 0.35 {}
C {devices/iopin.sym} -660 -1700 0 0 {name=p1 lab=com}
C {devices/iopin.sym} -660 -1660 0 0 {name=p2 lab=tx}
C {devices/iopin.sym} -660 -1620 0 0 {name=p3 lab=rx}
C {devices/iopin.sym} -660 -1580 0 0 {name=p4 lab=tx_on}
C {devices/iopin.sym} -660 -1540 0 0 {name=p5 lab=rx_on}
C {devices/iopin.sym} -660 -1500 0 0 {name=p6 lab=tx_shunt_on}
C {devices/iopin.sym} -660 -1460 0 0 {name=p7 lab=rx_shunt_on}
C {devices/iopin.sym} -660 -1420 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -660 -1380 0 0 {name=p9 lab=vss}
T {Every FET has a p-well of its own. A shared well per stack gave
6 dB less isolation, because the body couples COM to the off port.} -300 -1700 0 0 0.3 0.3 {}
T {The shunt stacks have controls of their own, so that the driver turns the
off-going shunt on and the on-going shunt off before the on-going series arm.} -300 -1600 0 0 0.3 0.3 {}
T {---- TX series ----} -400 -1450 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} -300 -1300 0 0 {name=R1
W=0.35
L=5.2
model=res_high_po
spiceprefix=X
mult=1}
N -300 -1330 -300 -1360 {lab=tx_on}
C {devices/lab_pin.sym} -300 -1360 0 0 {name=l1 sig_type=std_logic lab=tx_on}
N -300 -1270 -300 -1240 {lab=tx_series1_gate}
C {devices/lab_pin.sym} -300 -1240 0 0 {name=l2 sig_type=std_logic lab=tx_series1_gate}
C {devices/lab_pin.sym} -320 -1300 0 0 {name=l3 sig_type=std_logic lab=vss}
T {Rg 6.1 kohm: 12 x Xgs(off) at 3.3 GHz} -270 -1320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1300 0 0 {name=M1
W=400
L=0.15
nf=80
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
N 20 -1330 20 -1360 {lab=com}
C {devices/lab_pin.sym} 20 -1360 0 1 {name=l4 sig_type=std_logic lab=com}
N 20 -1270 20 -1240 {lab=tx_series_mid}
C {devices/lab_pin.sym} 20 -1240 0 1 {name=l5 sig_type=std_logic lab=tx_series_mid}
C {devices/lab_pin.sym} -20 -1300 0 0 {name=l6 sig_type=std_logic lab=tx_series1_gate}
C {devices/lab_pin.sym} 20 -1300 0 1 {name=l7 sig_type=std_logic lab=tx_series1_body}
T {W 400: Ron 2.25 ohm at tt, 4.5 ohm for the stack of two} 60 -1320 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 500 -1300 0 0 {name=R2
W=0.35
L=41
model=res_high_po
spiceprefix=X
mult=1}
N 500 -1330 500 -1360 {lab=tx_series1_body}
C {devices/lab_pin.sym} 500 -1360 0 0 {name=l8 sig_type=std_logic lab=tx_series1_body}
N 500 -1270 500 -1240 {lab=vss}
C {devices/lab_pin.sym} 500 -1240 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -1300 0 0 {name=l10 sig_type=std_logic lab=vss}
T {Rb 41.8 kohm: at least 10 x Xj at 3.3 GHz} 530 -1320 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 700 -1300 0 0 {name=D1
model=model__parasitic__diode_pw2dn
area=306.8
perim=71.3
spiceprefix=X
lvs_ignore=open
}
N 700 -1330 700 -1360 {lab=vdd}
C {devices/lab_pin.sym} 700 -1360 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 700 -1270 700 -1240 {lab=tx_series1_body}
C {devices/lab_pin.sym} 700 -1240 0 1 {name=l12 sig_type=std_logic lab=tx_series1_body}
T {pw2dn: p-well 21.2 x 14.5 um} 730 -1320 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -300 -1000 0 0 {name=R3
W=0.35
L=5.2
model=res_high_po
spiceprefix=X
mult=1}
N -300 -1030 -300 -1060 {lab=tx_on}
C {devices/lab_pin.sym} -300 -1060 0 0 {name=l13 sig_type=std_logic lab=tx_on}
N -300 -970 -300 -940 {lab=tx_series2_gate}
C {devices/lab_pin.sym} -300 -940 0 0 {name=l14 sig_type=std_logic lab=tx_series2_gate}
C {devices/lab_pin.sym} -320 -1000 0 0 {name=l15 sig_type=std_logic lab=vss}
T {Rg 6.1 kohm: 12 x Xgs(off) at 3.3 GHz} -270 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1000 0 0 {name=M2
W=400
L=0.15
nf=80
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
N 20 -1030 20 -1060 {lab=tx_series_mid}
C {devices/lab_pin.sym} 20 -1060 0 1 {name=l16 sig_type=std_logic lab=tx_series_mid}
N 20 -970 20 -940 {lab=tx}
C {devices/lab_pin.sym} 20 -940 0 1 {name=l17 sig_type=std_logic lab=tx}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l18 sig_type=std_logic lab=tx_series2_gate}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=l19 sig_type=std_logic lab=tx_series2_body}
T {W 400: Ron 2.25 ohm at tt, 4.5 ohm for the stack of two} 60 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 500 -1000 0 0 {name=R4
W=0.35
L=41
model=res_high_po
spiceprefix=X
mult=1}
N 500 -1030 500 -1060 {lab=tx_series2_body}
C {devices/lab_pin.sym} 500 -1060 0 0 {name=l20 sig_type=std_logic lab=tx_series2_body}
N 500 -970 500 -940 {lab=vss}
C {devices/lab_pin.sym} 500 -940 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -1000 0 0 {name=l22 sig_type=std_logic lab=vss}
T {Rb 41.8 kohm: at least 10 x Xj at 3.3 GHz} 530 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 700 -1000 0 0 {name=D2
model=model__parasitic__diode_pw2dn
area=306.8
perim=71.3
spiceprefix=X
lvs_ignore=open
}
N 700 -1030 700 -1060 {lab=vdd}
C {devices/lab_pin.sym} 700 -1060 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 700 -970 700 -940 {lab=tx_series2_body}
C {devices/lab_pin.sym} 700 -940 0 1 {name=l24 sig_type=std_logic lab=tx_series2_body}
T {pw2dn: p-well 21.2 x 14.5 um} 730 -1020 0 0 0.25 0.25 {}
T {---- RX series ----} 1200 -1450 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -1300 0 0 {name=R5
W=0.35
L=5.2
model=res_high_po
spiceprefix=X
mult=1}
N 1300 -1330 1300 -1360 {lab=rx_on}
C {devices/lab_pin.sym} 1300 -1360 0 0 {name=l25 sig_type=std_logic lab=rx_on}
N 1300 -1270 1300 -1240 {lab=rx_series1_gate}
C {devices/lab_pin.sym} 1300 -1240 0 0 {name=l26 sig_type=std_logic lab=rx_series1_gate}
C {devices/lab_pin.sym} 1280 -1300 0 0 {name=l27 sig_type=std_logic lab=vss}
T {Rg 6.1 kohm: 12 x Xgs(off) at 3.3 GHz} 1330 -1320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -1300 0 0 {name=M3
W=400
L=0.15
nf=80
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
N 1620 -1330 1620 -1360 {lab=com}
C {devices/lab_pin.sym} 1620 -1360 0 1 {name=l28 sig_type=std_logic lab=com}
N 1620 -1270 1620 -1240 {lab=rx_series_mid}
C {devices/lab_pin.sym} 1620 -1240 0 1 {name=l29 sig_type=std_logic lab=rx_series_mid}
C {devices/lab_pin.sym} 1580 -1300 0 0 {name=l30 sig_type=std_logic lab=rx_series1_gate}
C {devices/lab_pin.sym} 1620 -1300 0 1 {name=l31 sig_type=std_logic lab=rx_series1_body}
T {W 400: Ron 2.25 ohm at tt, 4.5 ohm for the stack of two} 1660 -1320 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2100 -1300 0 0 {name=R6
W=0.35
L=41
model=res_high_po
spiceprefix=X
mult=1}
N 2100 -1330 2100 -1360 {lab=rx_series1_body}
C {devices/lab_pin.sym} 2100 -1360 0 0 {name=l32 sig_type=std_logic lab=rx_series1_body}
N 2100 -1270 2100 -1240 {lab=vss}
C {devices/lab_pin.sym} 2100 -1240 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 -1300 0 0 {name=l34 sig_type=std_logic lab=vss}
T {Rb 41.8 kohm: at least 10 x Xj at 3.3 GHz} 2130 -1320 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 2300 -1300 0 0 {name=D3
model=model__parasitic__diode_pw2dn
area=306.8
perim=71.3
spiceprefix=X
lvs_ignore=open
}
N 2300 -1330 2300 -1360 {lab=vdd}
C {devices/lab_pin.sym} 2300 -1360 0 1 {name=l35 sig_type=std_logic lab=vdd}
N 2300 -1270 2300 -1240 {lab=rx_series1_body}
C {devices/lab_pin.sym} 2300 -1240 0 1 {name=l36 sig_type=std_logic lab=rx_series1_body}
T {pw2dn: p-well 21.2 x 14.5 um} 2330 -1320 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -1000 0 0 {name=R7
W=0.35
L=5.2
model=res_high_po
spiceprefix=X
mult=1}
N 1300 -1030 1300 -1060 {lab=rx_on}
C {devices/lab_pin.sym} 1300 -1060 0 0 {name=l37 sig_type=std_logic lab=rx_on}
N 1300 -970 1300 -940 {lab=rx_series2_gate}
C {devices/lab_pin.sym} 1300 -940 0 0 {name=l38 sig_type=std_logic lab=rx_series2_gate}
C {devices/lab_pin.sym} 1280 -1000 0 0 {name=l39 sig_type=std_logic lab=vss}
T {Rg 6.1 kohm: 12 x Xgs(off) at 3.3 GHz} 1330 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -1000 0 0 {name=M4
W=400
L=0.15
nf=80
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
N 1620 -1030 1620 -1060 {lab=rx_series_mid}
C {devices/lab_pin.sym} 1620 -1060 0 1 {name=l40 sig_type=std_logic lab=rx_series_mid}
N 1620 -970 1620 -940 {lab=rx}
C {devices/lab_pin.sym} 1620 -940 0 1 {name=l41 sig_type=std_logic lab=rx}
C {devices/lab_pin.sym} 1580 -1000 0 0 {name=l42 sig_type=std_logic lab=rx_series2_gate}
C {devices/lab_pin.sym} 1620 -1000 0 1 {name=l43 sig_type=std_logic lab=rx_series2_body}
T {W 400: Ron 2.25 ohm at tt, 4.5 ohm for the stack of two} 1660 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2100 -1000 0 0 {name=R8
W=0.35
L=41
model=res_high_po
spiceprefix=X
mult=1}
N 2100 -1030 2100 -1060 {lab=rx_series2_body}
C {devices/lab_pin.sym} 2100 -1060 0 0 {name=l44 sig_type=std_logic lab=rx_series2_body}
N 2100 -970 2100 -940 {lab=vss}
C {devices/lab_pin.sym} 2100 -940 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 -1000 0 0 {name=l46 sig_type=std_logic lab=vss}
T {Rb 41.8 kohm: at least 10 x Xj at 3.3 GHz} 2130 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 2300 -1000 0 0 {name=D4
model=model__parasitic__diode_pw2dn
area=306.8
perim=71.3
spiceprefix=X
lvs_ignore=open
}
N 2300 -1030 2300 -1060 {lab=vdd}
C {devices/lab_pin.sym} 2300 -1060 0 1 {name=l47 sig_type=std_logic lab=vdd}
N 2300 -970 2300 -940 {lab=rx_series2_body}
C {devices/lab_pin.sym} 2300 -940 0 1 {name=l48 sig_type=std_logic lab=rx_series2_body}
T {pw2dn: p-well 21.2 x 14.5 um} 2330 -1020 0 0 0.25 0.25 {}
T {---- TX shunt ----} -400 -650 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} -300 -500 0 0 {name=R9
W=0.35
L=19.2
model=res_high_po
spiceprefix=X
mult=1}
N -300 -530 -300 -560 {lab=tx_shunt_on}
C {devices/lab_pin.sym} -300 -560 0 0 {name=l49 sig_type=std_logic lab=tx_shunt_on}
N -300 -470 -300 -440 {lab=tx_shunt1_gate}
C {devices/lab_pin.sym} -300 -440 0 0 {name=l50 sig_type=std_logic lab=tx_shunt1_gate}
C {devices/lab_pin.sym} -320 -500 0 0 {name=l51 sig_type=std_logic lab=vss}
T {Rg 20.1 kohm: 12 x Xgs(off) at 3.3 GHz} -270 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=M5
W=120
L=0.15
nf=24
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
N 20 -530 20 -560 {lab=tx}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l52 sig_type=std_logic lab=tx}
N 20 -470 20 -440 {lab=tx_shunt_mid}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l53 sig_type=std_logic lab=tx_shunt_mid}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l54 sig_type=std_logic lab=tx_shunt1_gate}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l55 sig_type=std_logic lab=tx_shunt1_body}
T {W 120: Ron 7.5 ohm at tt. The 15 ohm arm keeps
the off port 35 dB down at every corner} 60 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 500 -500 0 0 {name=R10
W=0.35
L=41
model=res_high_po
spiceprefix=X
mult=1}
N 500 -530 500 -560 {lab=tx_shunt1_body}
C {devices/lab_pin.sym} 500 -560 0 0 {name=l56 sig_type=std_logic lab=tx_shunt1_body}
N 500 -470 500 -440 {lab=vss}
C {devices/lab_pin.sym} 500 -440 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l58 sig_type=std_logic lab=vss}
T {Rb 41.8 kohm: at least 10 x Xj at 3.3 GHz} 530 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 700 -500 0 0 {name=D5
model=model__parasitic__diode_pw2dn
area=121.6
perim=45.3
spiceprefix=X
lvs_ignore=open
}
N 700 -530 700 -560 {lab=vdd}
C {devices/lab_pin.sym} 700 -560 0 1 {name=l59 sig_type=std_logic lab=vdd}
N 700 -470 700 -440 {lab=tx_shunt1_body}
C {devices/lab_pin.sym} 700 -440 0 1 {name=l60 sig_type=std_logic lab=tx_shunt1_body}
T {pw2dn: p-well 13.9 x 8.8 um} 730 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -300 -200 0 0 {name=R11
W=0.35
L=19.2
model=res_high_po
spiceprefix=X
mult=1}
N -300 -230 -300 -260 {lab=tx_shunt_on}
C {devices/lab_pin.sym} -300 -260 0 0 {name=l61 sig_type=std_logic lab=tx_shunt_on}
N -300 -170 -300 -140 {lab=tx_shunt2_gate}
C {devices/lab_pin.sym} -300 -140 0 0 {name=l62 sig_type=std_logic lab=tx_shunt2_gate}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l63 sig_type=std_logic lab=vss}
T {Rg 20.1 kohm: 12 x Xgs(off) at 3.3 GHz} -270 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M6
W=120
L=0.15
nf=24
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
N 20 -230 20 -260 {lab=tx_shunt_mid}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l64 sig_type=std_logic lab=tx_shunt_mid}
N 20 -170 20 -140 {lab=vss}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l66 sig_type=std_logic lab=tx_shunt2_gate}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l67 sig_type=std_logic lab=tx_shunt2_body}
T {W 120: Ron 7.5 ohm at tt. The 15 ohm arm keeps
the off port 35 dB down at every corner} 60 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 500 -200 0 0 {name=R12
W=0.35
L=41
model=res_high_po
spiceprefix=X
mult=1}
N 500 -230 500 -260 {lab=tx_shunt2_body}
C {devices/lab_pin.sym} 500 -260 0 0 {name=l68 sig_type=std_logic lab=tx_shunt2_body}
N 500 -170 500 -140 {lab=vss}
C {devices/lab_pin.sym} 500 -140 0 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l70 sig_type=std_logic lab=vss}
T {Rb 41.8 kohm: at least 10 x Xj at 3.3 GHz} 530 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 700 -200 0 0 {name=D6
model=model__parasitic__diode_pw2dn
area=121.6
perim=45.3
spiceprefix=X
lvs_ignore=open
}
N 700 -230 700 -260 {lab=vdd}
C {devices/lab_pin.sym} 700 -260 0 1 {name=l71 sig_type=std_logic lab=vdd}
N 700 -170 700 -140 {lab=tx_shunt2_body}
C {devices/lab_pin.sym} 700 -140 0 1 {name=l72 sig_type=std_logic lab=tx_shunt2_body}
T {pw2dn: p-well 13.9 x 8.8 um} 730 -220 0 0 0.25 0.25 {}
T {---- RX shunt ----} 1200 -650 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -500 0 0 {name=R13
W=0.35
L=19.2
model=res_high_po
spiceprefix=X
mult=1}
N 1300 -530 1300 -560 {lab=rx_shunt_on}
C {devices/lab_pin.sym} 1300 -560 0 0 {name=l73 sig_type=std_logic lab=rx_shunt_on}
N 1300 -470 1300 -440 {lab=rx_shunt1_gate}
C {devices/lab_pin.sym} 1300 -440 0 0 {name=l74 sig_type=std_logic lab=rx_shunt1_gate}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l75 sig_type=std_logic lab=vss}
T {Rg 20.1 kohm: 12 x Xgs(off) at 3.3 GHz} 1330 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -500 0 0 {name=M7
W=120
L=0.15
nf=24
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
N 1620 -530 1620 -560 {lab=rx}
C {devices/lab_pin.sym} 1620 -560 0 1 {name=l76 sig_type=std_logic lab=rx}
N 1620 -470 1620 -440 {lab=rx_shunt_mid}
C {devices/lab_pin.sym} 1620 -440 0 1 {name=l77 sig_type=std_logic lab=rx_shunt_mid}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l78 sig_type=std_logic lab=rx_shunt1_gate}
C {devices/lab_pin.sym} 1620 -500 0 1 {name=l79 sig_type=std_logic lab=rx_shunt1_body}
T {W 120: Ron 7.5 ohm at tt. The 15 ohm arm keeps
the off port 35 dB down at every corner} 1660 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2100 -500 0 0 {name=R14
W=0.35
L=41
model=res_high_po
spiceprefix=X
mult=1}
N 2100 -530 2100 -560 {lab=rx_shunt1_body}
C {devices/lab_pin.sym} 2100 -560 0 0 {name=l80 sig_type=std_logic lab=rx_shunt1_body}
N 2100 -470 2100 -440 {lab=vss}
C {devices/lab_pin.sym} 2100 -440 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 -500 0 0 {name=l82 sig_type=std_logic lab=vss}
T {Rb 41.8 kohm: at least 10 x Xj at 3.3 GHz} 2130 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 2300 -500 0 0 {name=D7
model=model__parasitic__diode_pw2dn
area=121.6
perim=45.3
spiceprefix=X
lvs_ignore=open
}
N 2300 -530 2300 -560 {lab=vdd}
C {devices/lab_pin.sym} 2300 -560 0 1 {name=l83 sig_type=std_logic lab=vdd}
N 2300 -470 2300 -440 {lab=rx_shunt1_body}
C {devices/lab_pin.sym} 2300 -440 0 1 {name=l84 sig_type=std_logic lab=rx_shunt1_body}
T {pw2dn: p-well 13.9 x 8.8 um} 2330 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -200 0 0 {name=R15
W=0.35
L=19.2
model=res_high_po
spiceprefix=X
mult=1}
N 1300 -230 1300 -260 {lab=rx_shunt_on}
C {devices/lab_pin.sym} 1300 -260 0 0 {name=l85 sig_type=std_logic lab=rx_shunt_on}
N 1300 -170 1300 -140 {lab=rx_shunt2_gate}
C {devices/lab_pin.sym} 1300 -140 0 0 {name=l86 sig_type=std_logic lab=rx_shunt2_gate}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l87 sig_type=std_logic lab=vss}
T {Rg 20.1 kohm: 12 x Xgs(off) at 3.3 GHz} 1330 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=M8
W=120
L=0.15
nf=24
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
N 1620 -230 1620 -260 {lab=rx_shunt_mid}
C {devices/lab_pin.sym} 1620 -260 0 1 {name=l88 sig_type=std_logic lab=rx_shunt_mid}
N 1620 -170 1620 -140 {lab=vss}
C {devices/lab_pin.sym} 1620 -140 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l90 sig_type=std_logic lab=rx_shunt2_gate}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l91 sig_type=std_logic lab=rx_shunt2_body}
T {W 120: Ron 7.5 ohm at tt. The 15 ohm arm keeps
the off port 35 dB down at every corner} 1660 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2100 -200 0 0 {name=R16
W=0.35
L=41
model=res_high_po
spiceprefix=X
mult=1}
N 2100 -230 2100 -260 {lab=rx_shunt2_body}
C {devices/lab_pin.sym} 2100 -260 0 0 {name=l92 sig_type=std_logic lab=rx_shunt2_body}
N 2100 -170 2100 -140 {lab=vss}
C {devices/lab_pin.sym} 2100 -140 0 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l94 sig_type=std_logic lab=vss}
T {Rb 41.8 kohm: at least 10 x Xj at 3.3 GHz} 2130 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 2300 -200 0 0 {name=D8
model=model__parasitic__diode_pw2dn
area=121.6
perim=45.3
spiceprefix=X
lvs_ignore=open
}
N 2300 -230 2300 -260 {lab=vdd}
C {devices/lab_pin.sym} 2300 -260 0 1 {name=l95 sig_type=std_logic lab=vdd}
N 2300 -170 2300 -140 {lab=rx_shunt2_body}
C {devices/lab_pin.sym} 2300 -140 0 1 {name=l96 sig_type=std_logic lab=rx_shunt2_body}
T {pw2dn: p-well 13.9 x 8.8 um} 2330 -220 0 0 0.25 0.25 {}
T {---- Wire load ----} -400 250 0 0 0.4 0.4 {}
C {devices/capa.sym} -300 400 0 0 {name=C1
m=1
value=15.0f
lvs_ignore=open}
N -300 370 -300 340 {lab=com}
C {devices/lab_pin.sym} -300 340 0 0 {name=l97 sig_type=std_logic lab=com}
N -300 430 -300 460 {lab=vss}
C {devices/lab_pin.sym} -300 460 0 0 {name=l98 sig_type=std_logic lab=vss}
T {100 um of 4 um met3, rounded up} -270 380 0 0 0.25 0.25 {}
C {devices/capa.sym} 300 400 0 0 {name=C2
m=1
value=15.0f
lvs_ignore=open}
N 300 370 300 340 {lab=tx}
C {devices/lab_pin.sym} 300 340 0 0 {name=l99 sig_type=std_logic lab=tx}
N 300 430 300 460 {lab=vss}
C {devices/lab_pin.sym} 300 460 0 0 {name=l100 sig_type=std_logic lab=vss}
T {100 um of 4 um met3, rounded up} 330 380 0 0 0.25 0.25 {}
C {devices/capa.sym} 900 400 0 0 {name=C3
m=1
value=15.0f
lvs_ignore=open}
N 900 370 900 340 {lab=rx}
C {devices/lab_pin.sym} 900 340 0 0 {name=l101 sig_type=std_logic lab=rx}
N 900 430 900 460 {lab=vss}
C {devices/lab_pin.sym} 900 460 0 0 {name=l102 sig_type=std_logic lab=vss}
T {100 um of 4 um met3, rounded up} 930 380 0 0 0.25 0.25 {}
