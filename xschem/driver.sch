v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
driver.sch   Complementary gate drive for one control pin
------------------------------------------------------------------------------} -700 -1900 0 0 0.35 0.35 {}
C {devices/iopin.sym} -660 -1700 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -660 -1660 0 0 {name=p2 lab=att}
C {devices/iopin.sym} -660 -1620 0 0 {name=p3 lab=att_b}
C {devices/iopin.sym} -660 -1580 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -660 -1540 0 0 {name=p5 lab=vss}
T {---- First inverter ----} -300 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -400 0 0 {name=M1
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
N -180 -430 -180 -460 {lab=vdd}
C {devices/lab_pin.sym} -180 -460 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -180 -370 -180 -340 {lab=att_b}
C {devices/lab_pin.sym} -180 -340 0 1 {name=l2 sig_type=std_logic lab=att_b}
C {devices/lab_pin.sym} -220 -400 0 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -180 -400 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {W 18 nf 4: 212 ohm on at tt. The same load
settles 2.3 ns later than from an ideal edge} -140 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=M2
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
N -180 -230 -180 -260 {lab=att_b}
C {devices/lab_pin.sym} -180 -260 0 1 {name=l5 sig_type=std_logic lab=att_b}
N -180 -170 -180 -140 {lab=vss}
C {devices/lab_pin.sym} -180 -140 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l7 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {W 6 nf 2: 153 ohm on at tt. A 3 pF gate load behind 1 kohm
settles 1.5 ns later than from an ideal edge} -140 -220 0 0 0.25 0.25 {}
T {---- Second inverter ----} 500 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M3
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
N 620 -430 620 -460 {lab=vdd}
C {devices/lab_pin.sym} 620 -460 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 620 -370 620 -340 {lab=att}
C {devices/lab_pin.sym} 620 -340 0 1 {name=l10 sig_type=std_logic lab=att}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l11 sig_type=std_logic lab=att_b}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {W 18 nf 4: 212 ohm on at tt. The same load
settles 2.3 ns later than from an ideal edge} 660 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M4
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
N 620 -230 620 -260 {lab=att}
C {devices/lab_pin.sym} 620 -260 0 1 {name=l13 sig_type=std_logic lab=att}
N 620 -170 620 -140 {lab=vss}
C {devices/lab_pin.sym} 620 -140 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l15 sig_type=std_logic lab=att_b}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {W 6 nf 2: 153 ohm on at tt. A 3 pF gate load behind 1 kohm
settles 1.5 ns later than from an ideal edge} 660 -220 0 0 0.25 0.25 {}
