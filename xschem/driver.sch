v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
driver.sch   Gate drive with a late bypass edge and kick pulses
------------------------------------------------------------------------------} -700 -1900 0 0 0.35 0.35 {}
C {devices/iopin.sym} -660 -1700 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -660 -1660 0 0 {name=p2 lab=att}
C {devices/iopin.sym} -660 -1620 0 0 {name=p3 lab=att_b}
C {devices/iopin.sym} -660 -1580 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -660 -1540 0 0 {name=p5 lab=vss}
C {devices/iopin.sym} -660 -1500 0 0 {name=p6 lab=kick}
C {devices/iopin.sym} -660 -1460 0 0 {name=p7 lab=kick_b}
C {devices/iopin.sym} -660 -1420 0 0 {name=p8 lab=delayed}
C {devices/iopin.sym} -660 -1380 0 0 {name=p9 lab=late}
T {att rises with in at once and falls only D after in falls (att = in OR in delayed), so a bit
reaches bypass after the bits that attenuate on the same change have arrived. kick is high
for a few ns after every edge of att and closes the bits' speed-up switches across Rg.} -300 -1700 0 0 0.25 0.25 {}
T {---- Input ----} -300 -1450 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -1250 0 0 {name=M1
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
N -180 -1280 -180 -1310 {lab=vdd}
C {devices/lab_pin.sym} -180 -1310 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -180 -1220 -180 -1190 {lab=in_b}
C {devices/lab_pin.sym} -180 -1190 0 1 {name=l2 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} -220 -1250 0 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -180 -1250 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {W 2: drives the delay resistor only} -140 -1270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -1000 0 0 {name=M2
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
N -180 -1030 -180 -1060 {lab=in_b}
C {devices/lab_pin.sym} -180 -1060 0 1 {name=l5 sig_type=std_logic lab=in_b}
N -180 -970 -180 -940 {lab=vss}
C {devices/lab_pin.sym} -180 -940 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -220 -1000 0 0 {name=l7 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -180 -1000 0 1 {name=l8 sig_type=std_logic lab=vss}
T {W 1} -140 -1020 0 0 0.25 0.25 {}
T {---- Bypass delay D ----} 700 -1450 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 800 -1250 0 0 {name=R1
W=0.35
L=31.9
model=res_high_po
spiceprefix=X
mult=1}
N 800 -1280 800 -1310 {lab=in_b}
C {devices/lab_pin.sym} 800 -1310 0 0 {name=l9 sig_type=std_logic lab=in_b}
N 800 -1220 800 -1190 {lab=hold}
C {devices/lab_pin.sym} 800 -1190 0 0 {name=l10 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 780 -1250 0 0 {name=l11 sig_type=std_logic lab=vss}
T {32.7 kohm into the gate of M3: D is 6.8 ns at ss_hot and 4.0 ns
at ff_cold, past the attenuating bits' approach to 0.25 dB} 830 -1270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -1250 0 0 {name=M3
W=8
L=4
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
N 1520 -1280 1520 -1310 {lab=vss}
C {devices/lab_pin.sym} 1520 -1310 0 1 {name=l12 sig_type=std_logic lab=vss}
N 1520 -1220 1520 -1190 {lab=vss}
C {devices/lab_pin.sym} 1520 -1190 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -1250 0 0 {name=l14 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1520 -1250 0 1 {name=l15 sig_type=std_logic lab=vss}
T {W 8 L 4, about 270 fF: the switches' own gate oxide, so D
moves with the gate charge it must cover} 1560 -1270 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -1250 0 0 {name=M4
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
N 2420 -1280 2420 -1310 {lab=vdd}
C {devices/lab_pin.sym} 2420 -1310 0 1 {name=l16 sig_type=std_logic lab=vdd}
N 2420 -1220 2420 -1190 {lab=delayed}
C {devices/lab_pin.sym} 2420 -1190 0 1 {name=l17 sig_type=std_logic lab=delayed}
C {devices/lab_pin.sym} 2380 -1250 0 0 {name=l18 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2420 -1250 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {W 2: threshold of D} 2460 -1270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -1000 0 0 {name=M5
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
N 2420 -1030 2420 -1060 {lab=delayed}
C {devices/lab_pin.sym} 2420 -1060 0 1 {name=l20 sig_type=std_logic lab=delayed}
N 2420 -970 2420 -940 {lab=vss}
C {devices/lab_pin.sym} 2420 -940 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 -1000 0 0 {name=l22 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2420 -1000 0 1 {name=l23 sig_type=std_logic lab=vss}
T {W 1} 2460 -1020 0 0 0.25 0.25 {}
T {---- Output ----} -300 -650 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -450 0 0 {name=M6
W=36
L=0.15
nf=8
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
N -180 -480 -180 -510 {lab=vdd}
C {devices/lab_pin.sym} -180 -510 0 1 {name=l24 sig_type=std_logic lab=vdd}
N -180 -420 -180 -390 {lab=nor_mid}
C {devices/lab_pin.sym} -180 -390 0 1 {name=l25 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} -220 -450 0 0 {name=l26 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -180 -450 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {W 36 nf 8, two in series: 212 ohm at tt for att_b,
as the single inverter had} -140 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -150 0 0 {name=M7
W=36
L=0.15
nf=8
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
N -180 -180 -180 -210 {lab=nor_mid}
C {devices/lab_pin.sym} -180 -210 0 1 {name=l28 sig_type=std_logic lab=nor_mid}
N -180 -120 -180 -90 {lab=att_b}
C {devices/lab_pin.sym} -180 -90 0 1 {name=l29 sig_type=std_logic lab=att_b}
C {devices/lab_pin.sym} -220 -150 0 0 {name=l30 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {W 36 nf 8} -140 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=M8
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
N 620 -180 620 -210 {lab=att_b}
C {devices/lab_pin.sym} 620 -210 0 1 {name=l32 sig_type=std_logic lab=att_b}
N 620 -120 620 -90 {lab=vss}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l34 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l35 sig_type=std_logic lab=vss}
T {W 6 nf 2: 153 ohm at tt} 660 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -150 0 0 {name=M9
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
N 1420 -180 1420 -210 {lab=att_b}
C {devices/lab_pin.sym} 1420 -210 0 1 {name=l36 sig_type=std_logic lab=att_b}
N 1420 -120 1420 -90 {lab=vss}
C {devices/lab_pin.sym} 1420 -90 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l38 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l39 sig_type=std_logic lab=vss}
T {W 6 nf 2} 1460 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -450 0 0 {name=M10
W=72
L=0.15
nf=16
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
N 2420 -480 2420 -510 {lab=vdd}
C {devices/lab_pin.sym} 2420 -510 0 1 {name=l40 sig_type=std_logic lab=vdd}
N 2420 -420 2420 -390 {lab=att}
C {devices/lab_pin.sym} 2420 -390 0 1 {name=l41 sig_type=std_logic lab=att}
C {devices/lab_pin.sym} 2380 -450 0 0 {name=l42 sig_type=std_logic lab=att_b}
C {devices/lab_pin.sym} 2420 -450 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {W 72 nf 16: 53 ohm at tt. att charges the shunt gates through
the switches, 2.4 pF in the 0.5 dB bit} 2460 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -200 0 0 {name=M11
W=24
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
N 2420 -230 2420 -260 {lab=att}
C {devices/lab_pin.sym} 2420 -260 0 1 {name=l44 sig_type=std_logic lab=att}
N 2420 -170 2420 -140 {lab=vss}
C {devices/lab_pin.sym} 2420 -140 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l46 sig_type=std_logic lab=att_b}
C {devices/lab_pin.sym} 2420 -200 0 1 {name=l47 sig_type=std_logic lab=vss}
T {W 24 nf 8: 38 ohm at tt} 2460 -220 0 0 0.25 0.25 {}
T {---- Kick pulse ----} -300 150 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} -200 350 0 0 {name=R2
W=0.35
L=13.8
model=res_high_po
spiceprefix=X
mult=1}
N -200 320 -200 290 {lab=att_b}
C {devices/lab_pin.sym} -200 290 0 0 {name=l48 sig_type=std_logic lab=att_b}
N -200 380 -200 410 {lab=echo}
C {devices/lab_pin.sym} -200 410 0 0 {name=l49 sig_type=std_logic lab=echo}
C {devices/lab_pin.sym} -220 350 0 0 {name=l50 sig_type=std_logic lab=vss}
T {14.7 kohm into the gate of M12: kick lasts 2.7 to 3.2 ns at ss_hot
and 1.7 to 2.5 ns at ff_cold, while the gates cross most of their swing} -170 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 350 0 0 {name=M12
W=8
L=4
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
N 620 320 620 290 {lab=vss}
C {devices/lab_pin.sym} 620 290 0 1 {name=l51 sig_type=std_logic lab=vss}
N 620 380 620 410 {lab=vss}
C {devices/lab_pin.sym} 620 410 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 350 0 0 {name=l53 sig_type=std_logic lab=echo}
C {devices/lab_pin.sym} 620 350 0 1 {name=l54 sig_type=std_logic lab=vss}
T {W 8 L 4, as M3} 660 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 350 0 0 {name=M13
W=4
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
N 1420 320 1420 290 {lab=vdd}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l55 sig_type=std_logic lab=vdd}
N 1420 380 1420 410 {lab=trail}
C {devices/lab_pin.sym} 1420 410 0 1 {name=l56 sig_type=std_logic lab=trail}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l57 sig_type=std_logic lab=echo}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {W 4 against W 1: a threshold near vdd / 2 shortens
the kick after a rising att} 1460 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=M14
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
N 1420 570 1420 540 {lab=trail}
C {devices/lab_pin.sym} 1420 540 0 1 {name=l59 sig_type=std_logic lab=trail}
N 1420 630 1420 660 {lab=vss}
C {devices/lab_pin.sym} 1420 660 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l61 sig_type=std_logic lab=echo}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l62 sig_type=std_logic lab=vss}
T {W 1} 1460 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 350 0 0 {name=M15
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
N 2420 320 2420 290 {lab=vdd}
C {devices/lab_pin.sym} 2420 290 0 1 {name=l63 sig_type=std_logic lab=vdd}
N 2420 380 2420 410 {lab=trail_b}
C {devices/lab_pin.sym} 2420 410 0 1 {name=l64 sig_type=std_logic lab=trail_b}
C {devices/lab_pin.sym} 2380 350 0 0 {name=l65 sig_type=std_logic lab=trail}
C {devices/lab_pin.sym} 2420 350 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {W 2} 2460 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=M16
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
N 2420 570 2420 540 {lab=trail_b}
C {devices/lab_pin.sym} 2420 540 0 1 {name=l67 sig_type=std_logic lab=trail_b}
N 2420 630 2420 660 {lab=vss}
C {devices/lab_pin.sym} 2420 660 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l69 sig_type=std_logic lab=trail}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l70 sig_type=std_logic lab=vss}
T {W 1} 2460 580 0 0 0.25 0.25 {}
T {---- kick = att XOR trail ----} -300 850 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 1050 0 0 {name=M17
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
N -180 1020 -180 990 {lab=vdd}
C {devices/lab_pin.sym} -180 990 0 1 {name=l71 sig_type=std_logic lab=vdd}
N -180 1080 -180 1110 {lab=xor_p1}
C {devices/lab_pin.sym} -180 1110 0 1 {name=l72 sig_type=std_logic lab=xor_p1}
C {devices/lab_pin.sym} -220 1050 0 0 {name=l73 sig_type=std_logic lab=att_b}
C {devices/lab_pin.sym} -180 1050 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {W 2} -140 1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 1350 0 0 {name=M18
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
N -180 1320 -180 1290 {lab=xor_p1}
C {devices/lab_pin.sym} -180 1290 0 1 {name=l75 sig_type=std_logic lab=xor_p1}
N -180 1380 -180 1410 {lab=kick}
C {devices/lab_pin.sym} -180 1410 0 1 {name=l76 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} -220 1350 0 0 {name=l77 sig_type=std_logic lab=trail}
C {devices/lab_pin.sym} -180 1350 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {W 2} -140 1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1050 0 0 {name=M19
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
N 620 1020 620 990 {lab=vdd}
C {devices/lab_pin.sym} 620 990 0 1 {name=l79 sig_type=std_logic lab=vdd}
N 620 1080 620 1110 {lab=xor_p2}
C {devices/lab_pin.sym} 620 1110 0 1 {name=l80 sig_type=std_logic lab=xor_p2}
C {devices/lab_pin.sym} 580 1050 0 0 {name=l81 sig_type=std_logic lab=att}
C {devices/lab_pin.sym} 620 1050 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {W 2} 660 1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1350 0 0 {name=M20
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
N 620 1320 620 1290 {lab=xor_p2}
C {devices/lab_pin.sym} 620 1290 0 1 {name=l83 sig_type=std_logic lab=xor_p2}
N 620 1380 620 1410 {lab=kick}
C {devices/lab_pin.sym} 620 1410 0 1 {name=l84 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 580 1350 0 0 {name=l85 sig_type=std_logic lab=trail_b}
C {devices/lab_pin.sym} 620 1350 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {W 2} 660 1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1050 0 0 {name=M21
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
N 1420 1020 1420 990 {lab=kick}
C {devices/lab_pin.sym} 1420 990 0 1 {name=l87 sig_type=std_logic lab=kick}
N 1420 1080 1420 1110 {lab=xor_n1}
C {devices/lab_pin.sym} 1420 1110 0 1 {name=l88 sig_type=std_logic lab=xor_n1}
C {devices/lab_pin.sym} 1380 1050 0 0 {name=l89 sig_type=std_logic lab=att}
C {devices/lab_pin.sym} 1420 1050 0 1 {name=l90 sig_type=std_logic lab=vss}
T {W 1} 1460 1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1350 0 0 {name=M22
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
N 1420 1320 1420 1290 {lab=xor_n1}
C {devices/lab_pin.sym} 1420 1290 0 1 {name=l91 sig_type=std_logic lab=xor_n1}
N 1420 1380 1420 1410 {lab=vss}
C {devices/lab_pin.sym} 1420 1410 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 1350 0 0 {name=l93 sig_type=std_logic lab=trail}
C {devices/lab_pin.sym} 1420 1350 0 1 {name=l94 sig_type=std_logic lab=vss}
T {W 1} 1460 1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1050 0 0 {name=M23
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
N 2220 1020 2220 990 {lab=kick}
C {devices/lab_pin.sym} 2220 990 0 1 {name=l95 sig_type=std_logic lab=kick}
N 2220 1080 2220 1110 {lab=xor_n2}
C {devices/lab_pin.sym} 2220 1110 0 1 {name=l96 sig_type=std_logic lab=xor_n2}
C {devices/lab_pin.sym} 2180 1050 0 0 {name=l97 sig_type=std_logic lab=att_b}
C {devices/lab_pin.sym} 2220 1050 0 1 {name=l98 sig_type=std_logic lab=vss}
T {W 1} 2260 1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1350 0 0 {name=M24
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
N 2220 1320 2220 1290 {lab=xor_n2}
C {devices/lab_pin.sym} 2220 1290 0 1 {name=l99 sig_type=std_logic lab=xor_n2}
N 2220 1380 2220 1410 {lab=vss}
C {devices/lab_pin.sym} 2220 1410 0 1 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 1350 0 0 {name=l101 sig_type=std_logic lab=trail_b}
C {devices/lab_pin.sym} 2220 1350 0 1 {name=l102 sig_type=std_logic lab=vss}
T {W 1} 2260 1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1050 0 0 {name=M25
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
N 3020 1020 3020 990 {lab=vdd}
C {devices/lab_pin.sym} 3020 990 0 1 {name=l103 sig_type=std_logic lab=vdd}
N 3020 1080 3020 1110 {lab=kick_b}
C {devices/lab_pin.sym} 3020 1110 0 1 {name=l104 sig_type=std_logic lab=kick_b}
C {devices/lab_pin.sym} 2980 1050 0 0 {name=l105 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 3020 1050 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {W 2: kick_b for the p switches} 3060 1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1300 0 0 {name=M26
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
N 3020 1270 3020 1240 {lab=kick_b}
C {devices/lab_pin.sym} 3020 1240 0 1 {name=l107 sig_type=std_logic lab=kick_b}
N 3020 1330 3020 1360 {lab=vss}
C {devices/lab_pin.sym} 3020 1360 0 1 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2980 1300 0 0 {name=l109 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 3020 1300 0 1 {name=l110 sig_type=std_logic lab=vss}
T {W 1} 3060 1280 0 0 0.25 0.25 {}
