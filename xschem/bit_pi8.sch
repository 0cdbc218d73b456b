v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
bit_pi8.sch   8 dB switched-pi attenuator bit
------------------------------------------------------------------------------} -700 -1900 0 0 0.35 0.35 {}
C {devices/iopin.sym} -660 -1700 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -660 -1660 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -660 -1620 0 0 {name=p3 lab=att}
C {devices/iopin.sym} -660 -1580 0 0 {name=p4 lab=att_b}
C {devices/iopin.sym} -660 -1540 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -660 -1500 0 0 {name=p6 lab=vss}
C {devices/iopin.sym} -660 -1460 0 0 {name=p7 lab=kick}
C {devices/iopin.sym} -660 -1420 0 0 {name=p8 lab=kick_b}
T {Sizes from the fit of design/fit.py, whole chain at the five sign-off corners
and two crossings, with the passives at their own corners. Ron is about
900 ohm um / W at tt. The capacitors marked as wiring are estimates from the
floorplan of the core (design/sizes.py) and carry lvs_ignore, as do the
well diodes.} -300 -1700 0 0 0.3 0.3 {}
T {---- Bypass ----} -400 -1350 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} -300 -1200 0 0 {name=R1
W=0.35
L=23.2
model=res_high_po
spiceprefix=X
mult=1}
N -300 -1230 -300 -1260 {lab=att_b}
C {devices/lab_pin.sym} -300 -1260 0 0 {name=l1 sig_type=std_logic lab=att_b}
N -300 -1170 -300 -1140 {lab=series_gate}
C {devices/lab_pin.sym} -300 -1140 0 0 {name=l2 sig_type=std_logic lab=series_gate}
C {devices/lab_pin.sym} -320 -1200 0 0 {name=l3 sig_type=std_logic lab=vss}
T {Rg 24.0 kohm: 12 x Xgs(off) at 3.3 GHz} -270 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1200 0 0 {name=M1
W=100
L=0.15
nf=20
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
N 20 -1230 20 -1260 {lab=in}
C {devices/lab_pin.sym} 20 -1260 0 1 {name=l4 sig_type=std_logic lab=in}
N 20 -1170 20 -1140 {lab=out}
C {devices/lab_pin.sym} 20 -1140 0 1 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l6 sig_type=std_logic lab=series_gate}
C {devices/lab_pin.sym} 20 -1200 0 1 {name=l7 sig_type=std_logic lab=series_body}
T {W 100, Ron 9.0 ohm: its Coff sets the phase lead that Cc cancels} 60 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 500 -1200 0 0 {name=R2
W=0.35
L=41
model=res_high_po
spiceprefix=X
mult=1}
N 500 -1230 500 -1260 {lab=series_body}
C {devices/lab_pin.sym} 500 -1260 0 0 {name=l8 sig_type=std_logic lab=series_body}
N 500 -1170 500 -1140 {lab=vss}
C {devices/lab_pin.sym} 500 -1140 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -1200 0 0 {name=l10 sig_type=std_logic lab=vss}
T {Rb 41.8 kohm: at least 10 x Xj at 3.3 GHz} 530 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 700 -1200 0 0 {name=D1
model=model__parasitic__diode_pw2dn
area=105.7
perim=41.7
spiceprefix=X
lvs_ignore=open
}
N 700 -1230 700 -1260 {lab=vdd}
C {devices/lab_pin.sym} 700 -1260 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 700 -1170 700 -1140 {lab=series_body}
C {devices/lab_pin.sym} 700 -1140 0 1 {name=l12 sig_type=std_logic lab=series_body}
T {pw2dn: p-well 12.1 x 8.8 um} 730 -1220 0 0 0.25 0.25 {}
T {---- Series arm ----} 1500 -1350 0 0 0.4 0.4 {}
T {---- Wiring ----} 1300 -1750 0 0 0.4 0.4 {}
C {devices/capa.sym} 1400 -1550 0 0 {name=C1
m=1
value=6.0f
lvs_ignore=open}
N 1400 -1580 1400 -1610 {lab=in}
C {devices/lab_pin.sym} 1400 -1610 0 0 {name=l13 sig_type=std_logic lab=in}
N 1400 -1520 1400 -1490 {lab=vss}
C {devices/lab_pin.sym} 1400 -1490 0 0 {name=l14 sig_type=std_logic lab=vss}
T {Ms and series arm combs} 1430 -1570 0 0 0.25 0.25 {}
C {devices/capa.sym} 1700 -1550 0 0 {name=C2
m=1
value=7.6f
lvs_ignore=open}
N 1700 -1580 1700 -1610 {lab=out}
C {devices/lab_pin.sym} 1700 -1610 0 0 {name=l15 sig_type=std_logic lab=out}
N 1700 -1520 1700 -1490 {lab=vss}
C {devices/lab_pin.sym} 1700 -1490 0 0 {name=l16 sig_type=std_logic lab=vss}
T {Ms and series arm combs} 1730 -1570 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -1200 0 0 {name=R3[2:0]
W=5.73
L=1.197
model=res_high_po
spiceprefix=X
mult=1}
N 1600 -1230 1600 -1260 {lab=in}
C {devices/lab_pin.sym} 1600 -1260 0 0 {name=l17 sig_type=std_logic lab=in}
N 1600 -1170 1600 -1140 {lab=r1_end}
C {devices/lab_pin.sym} 1600 -1140 0 0 {name=l18 sig_type=std_logic lab=r1_end}
C {devices/lab_pin.sym} 1580 -1200 0 0 {name=l19 sig_type=std_logic lab=vss}
T {R1: 3 x 140.6 ohm in parallel, 46.85 ohm} 1630 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2900 -1200 0 0 {name=R4
W=0.35
L=76.3
model=res_high_po
spiceprefix=X
mult=1}
N 2900 -1230 2900 -1260 {lab=vdd}
C {devices/lab_pin.sym} 2900 -1260 0 0 {name=l20 sig_type=std_logic lab=vdd}
N 2900 -1170 2900 -1140 {lab=track_gate}
C {devices/lab_pin.sym} 2900 -1140 0 0 {name=l21 sig_type=std_logic lab=track_gate}
C {devices/lab_pin.sym} 2880 -1200 0 0 {name=l22 sig_type=std_logic lab=vss}
T {Rg 77.0 kohm: 12 x Xgs(off) at 3.3 GHz} 2930 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -1200 0 0 {name=M2
W=31.2
L=0.15
nf=6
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
N 3220 -1230 3220 -1260 {lab=r1_end}
C {devices/lab_pin.sym} 3220 -1260 0 1 {name=l23 sig_type=std_logic lab=r1_end}
N 3220 -1170 3220 -1140 {lab=out}
C {devices/lab_pin.sym} 3220 -1140 0 1 {name=l24 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3180 -1200 0 0 {name=l25 sig_type=std_logic lab=track_gate}
C {devices/lab_pin.sym} 3220 -1200 0 1 {name=l26 sig_type=std_logic lab=track_body}
T {W 31.2, Ron 28.8 ohm: always on, so the
attenuating loss tracks the Ron of the bypass across corners} 3260 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 3700 -1200 0 0 {name=R5
W=0.35
L=77
model=res_high_po
spiceprefix=X
mult=1}
N 3700 -1230 3700 -1260 {lab=track_body}
C {devices/lab_pin.sym} 3700 -1260 0 0 {name=l27 sig_type=std_logic lab=track_body}
N 3700 -1170 3700 -1140 {lab=vss}
C {devices/lab_pin.sym} 3700 -1140 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3680 -1200 0 0 {name=l29 sig_type=std_logic lab=vss}
T {Rb 77.7 kohm: at least 10 x Xj at 3.3 GHz} 3730 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 3900 -1200 0 0 {name=D2
model=model__parasitic__diode_pw2dn
area=51.2
perim=29.3
spiceprefix=X
lvs_ignore=open
}
N 3900 -1230 3900 -1260 {lab=vdd}
C {devices/lab_pin.sym} 3900 -1260 0 1 {name=l30 sig_type=std_logic lab=vdd}
N 3900 -1170 3900 -1140 {lab=track_body}
C {devices/lab_pin.sym} 3900 -1140 0 1 {name=l31 sig_type=std_logic lab=track_body}
T {pw2dn: p-well 5.7 x 8.9 um} 3930 -1220 0 0 0.25 0.25 {}
C {devices/capa.sym} 2000 -1550 0 0 {name=C3
m=1
value=3.6f
lvs_ignore=open}
N 2000 -1580 2000 -1610 {lab=r1_end}
C {devices/lab_pin.sym} 2000 -1610 0 0 {name=l32 sig_type=std_logic lab=r1_end}
N 2000 -1520 2000 -1490 {lab=vss}
C {devices/lab_pin.sym} 2000 -1490 0 0 {name=l33 sig_type=std_logic lab=vss}
T {R1 strap and track comb} 2030 -1570 0 0 0.25 0.25 {}
T {---- Shunt arm, in ----} -400 -650 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 -500 0 0 {name=R6[1:0]
W=5.73
L=2.377
model=res_high_po
spiceprefix=X
mult=1}
N 0 -530 0 -560 {lab=in}
C {devices/lab_pin.sym} 0 -560 0 0 {name=l34 sig_type=std_logic lab=in}
N 0 -470 0 -440 {lab=shunt_in_arm}
C {devices/lab_pin.sym} 0 -440 0 0 {name=l35 sig_type=std_logic lab=shunt_in_arm}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l36 sig_type=std_logic lab=vss}
T {R2: 2 x 207.4 ohm in parallel, 103.70 ohm} 30 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -500 0 0 {name=C4 model=cap_mim_m3_1 W=7.27 L=7.27 MF=1 spiceprefix=X}
N -200 -530 -200 -560 {lab=in}
C {devices/lab_pin.sym} -200 -560 0 0 {name=l37 sig_type=std_logic lab=in}
N -200 -470 -200 -440 {lab=shunt_in_arm}
C {devices/lab_pin.sym} -200 -440 0 0 {name=l38 sig_type=std_logic lab=shunt_in_arm}
T {Cc 110.1 fF: cancels the lead of Ms(off) and of its drawn finger
coupling at 3.55 GHz, tuned on the extracted core} -170 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=R7
W=0.35
L=59.9
model=res_high_po
spiceprefix=X
mult=1}
N 100 -30 100 -60 {lab=att}
C {devices/lab_pin.sym} 100 -60 0 0 {name=l39 sig_type=std_logic lab=att}
N 100 30 100 60 {lab=shunt_in1_gate}
C {devices/lab_pin.sym} 100 60 0 0 {name=l40 sig_type=std_logic lab=shunt_in1_gate}
C {devices/lab_pin.sym} 80 0 0 0 {name=l41 sig_type=std_logic lab=vss}
T {Rg 60.6 kohm: 12 x Xgs(off) at 3.3 GHz} 130 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3
W=39.6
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
N 420 -30 420 -60 {lab=shunt_in_arm}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l42 sig_type=std_logic lab=shunt_in_arm}
N 420 30 420 60 {lab=shunt_in_mid}
C {devices/lab_pin.sym} 420 60 0 1 {name=l43 sig_type=std_logic lab=shunt_in_mid}
C {devices/lab_pin.sym} 380 0 0 0 {name=l44 sig_type=std_logic lab=shunt_in1_gate}
C {devices/lab_pin.sym} 420 0 0 1 {name=l45 sig_type=std_logic lab=shunt_in1_body}
T {W 39.6, Ron 45 ohm for the stack of two (43 % of R2), off in the reference state} 460 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R8
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
N 900 -30 900 -60 {lab=shunt_in1_body}
C {devices/lab_pin.sym} 900 -60 0 0 {name=l46 sig_type=std_logic lab=shunt_in1_body}
N 900 30 900 60 {lab=vss}
C {devices/lab_pin.sym} 900 60 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 0 0 0 {name=l48 sig_type=std_logic lab=vss}
T {Rb 60.7 kohm: at least 10 x Xj at 3.3 GHz} 930 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 1100 0 0 0 {name=D3
model=model__parasitic__diode_pw2dn
area=57.7
perim=30.7
spiceprefix=X
lvs_ignore=open
}
N 1100 -30 1100 -60 {lab=vdd}
C {devices/lab_pin.sym} 1100 -60 0 1 {name=l49 sig_type=std_logic lab=vdd}
N 1100 30 1100 60 {lab=shunt_in1_body}
C {devices/lab_pin.sym} 1100 60 0 1 {name=l50 sig_type=std_logic lab=shunt_in1_body}
T {pw2dn: p-well 6.6 x 8.7 um} 1130 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 100 300 0 0 {name=R9
W=0.35
L=59.9
model=res_high_po
spiceprefix=X
mult=1}
N 100 270 100 240 {lab=att}
C {devices/lab_pin.sym} 100 240 0 0 {name=l51 sig_type=std_logic lab=att}
N 100 330 100 360 {lab=shunt_in2_gate}
C {devices/lab_pin.sym} 100 360 0 0 {name=l52 sig_type=std_logic lab=shunt_in2_gate}
C {devices/lab_pin.sym} 80 300 0 0 {name=l53 sig_type=std_logic lab=vss}
T {Rg 60.6 kohm: 12 x Xgs(off) at 3.3 GHz} 130 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M4
W=39.6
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
N 420 270 420 240 {lab=shunt_in_mid}
C {devices/lab_pin.sym} 420 240 0 1 {name=l54 sig_type=std_logic lab=shunt_in_mid}
N 420 330 420 360 {lab=vss}
C {devices/lab_pin.sym} 420 360 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 300 0 0 {name=l56 sig_type=std_logic lab=shunt_in2_gate}
C {devices/lab_pin.sym} 420 300 0 1 {name=l57 sig_type=std_logic lab=shunt_in2_body}
T {W 39.6, Ron 45 ohm for the stack of two (43 % of R2), off in the reference state} 460 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=R10
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
N 900 270 900 240 {lab=shunt_in2_body}
C {devices/lab_pin.sym} 900 240 0 0 {name=l58 sig_type=std_logic lab=shunt_in2_body}
N 900 330 900 360 {lab=vss}
C {devices/lab_pin.sym} 900 360 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 300 0 0 {name=l60 sig_type=std_logic lab=vss}
T {Rb 60.7 kohm: at least 10 x Xj at 3.3 GHz} 930 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 1100 300 0 0 {name=D4
model=model__parasitic__diode_pw2dn
area=57.7
perim=30.7
spiceprefix=X
lvs_ignore=open
}
N 1100 270 1100 240 {lab=vdd}
C {devices/lab_pin.sym} 1100 240 0 1 {name=l61 sig_type=std_logic lab=vdd}
N 1100 330 1100 360 {lab=shunt_in2_body}
C {devices/lab_pin.sym} 1100 360 0 1 {name=l62 sig_type=std_logic lab=shunt_in2_body}
T {pw2dn: p-well 6.6 x 8.7 um} 1130 280 0 0 0.25 0.25 {}
C {devices/capa.sym} -400 -500 0 0 {name=C5
m=1
value=4.8f
lvs_ignore=open}
N -400 -530 -400 -560 {lab=shunt_in_arm}
C {devices/lab_pin.sym} -400 -560 0 0 {name=l63 sig_type=std_logic lab=shunt_in_arm}
N -400 -470 -400 -440 {lab=vss}
C {devices/lab_pin.sym} -400 -440 0 0 {name=l64 sig_type=std_logic lab=vss}
T {Mp comb and R2, Cc straps} -370 -520 0 0 0.25 0.25 {}
T {---- Shunt arm, out ----} 2600 -650 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 3000 -500 0 0 {name=R11[1:0]
W=5.73
L=2.377
model=res_high_po
spiceprefix=X
mult=1}
N 3000 -530 3000 -560 {lab=out}
C {devices/lab_pin.sym} 3000 -560 0 0 {name=l65 sig_type=std_logic lab=out}
N 3000 -470 3000 -440 {lab=shunt_out_arm}
C {devices/lab_pin.sym} 3000 -440 0 0 {name=l66 sig_type=std_logic lab=shunt_out_arm}
C {devices/lab_pin.sym} 2980 -500 0 0 {name=l67 sig_type=std_logic lab=vss}
T {R2: 2 x 207.4 ohm in parallel, 103.70 ohm} 3030 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -500 0 0 {name=C6 model=cap_mim_m3_1 W=7.27 L=7.27 MF=1 spiceprefix=X}
N 2800 -530 2800 -560 {lab=out}
C {devices/lab_pin.sym} 2800 -560 0 0 {name=l68 sig_type=std_logic lab=out}
N 2800 -470 2800 -440 {lab=shunt_out_arm}
C {devices/lab_pin.sym} 2800 -440 0 0 {name=l69 sig_type=std_logic lab=shunt_out_arm}
T {Cc 110.1 fF: cancels the lead of Ms(off) and of its drawn finger
coupling at 3.55 GHz, tuned on the extracted core} 2830 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 3100 0 0 0 {name=R12
W=0.35
L=59.9
model=res_high_po
spiceprefix=X
mult=1}
N 3100 -30 3100 -60 {lab=att}
C {devices/lab_pin.sym} 3100 -60 0 0 {name=l70 sig_type=std_logic lab=att}
N 3100 30 3100 60 {lab=shunt_out1_gate}
C {devices/lab_pin.sym} 3100 60 0 0 {name=l71 sig_type=std_logic lab=shunt_out1_gate}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l72 sig_type=std_logic lab=vss}
T {Rg 60.6 kohm: 12 x Xgs(off) at 3.3 GHz} 3130 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 0 0 0 {name=M5
W=39.6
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
N 3420 -30 3420 -60 {lab=shunt_out_arm}
C {devices/lab_pin.sym} 3420 -60 0 1 {name=l73 sig_type=std_logic lab=shunt_out_arm}
N 3420 30 3420 60 {lab=shunt_out_mid}
C {devices/lab_pin.sym} 3420 60 0 1 {name=l74 sig_type=std_logic lab=shunt_out_mid}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l75 sig_type=std_logic lab=shunt_out1_gate}
C {devices/lab_pin.sym} 3420 0 0 1 {name=l76 sig_type=std_logic lab=shunt_out1_body}
T {W 39.6, Ron 45 ohm for the stack of two (43 % of R2), off in the reference state} 3460 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 3900 0 0 0 {name=R13
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
N 3900 -30 3900 -60 {lab=shunt_out1_body}
C {devices/lab_pin.sym} 3900 -60 0 0 {name=l77 sig_type=std_logic lab=shunt_out1_body}
N 3900 30 3900 60 {lab=vss}
C {devices/lab_pin.sym} 3900 60 0 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l79 sig_type=std_logic lab=vss}
T {Rb 60.7 kohm: at least 10 x Xj at 3.3 GHz} 3930 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 4100 0 0 0 {name=D5
model=model__parasitic__diode_pw2dn
area=57.7
perim=30.7
spiceprefix=X
lvs_ignore=open
}
N 4100 -30 4100 -60 {lab=vdd}
C {devices/lab_pin.sym} 4100 -60 0 1 {name=l80 sig_type=std_logic lab=vdd}
N 4100 30 4100 60 {lab=shunt_out1_body}
C {devices/lab_pin.sym} 4100 60 0 1 {name=l81 sig_type=std_logic lab=shunt_out1_body}
T {pw2dn: p-well 6.6 x 8.7 um} 4130 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 3100 300 0 0 {name=R14
W=0.35
L=59.9
model=res_high_po
spiceprefix=X
mult=1}
N 3100 270 3100 240 {lab=att}
C {devices/lab_pin.sym} 3100 240 0 0 {name=l82 sig_type=std_logic lab=att}
N 3100 330 3100 360 {lab=shunt_out2_gate}
C {devices/lab_pin.sym} 3100 360 0 0 {name=l83 sig_type=std_logic lab=shunt_out2_gate}
C {devices/lab_pin.sym} 3080 300 0 0 {name=l84 sig_type=std_logic lab=vss}
T {Rg 60.6 kohm: 12 x Xgs(off) at 3.3 GHz} 3130 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 300 0 0 {name=M6
W=39.6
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
N 3420 270 3420 240 {lab=shunt_out_mid}
C {devices/lab_pin.sym} 3420 240 0 1 {name=l85 sig_type=std_logic lab=shunt_out_mid}
N 3420 330 3420 360 {lab=vss}
C {devices/lab_pin.sym} 3420 360 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3380 300 0 0 {name=l87 sig_type=std_logic lab=shunt_out2_gate}
C {devices/lab_pin.sym} 3420 300 0 1 {name=l88 sig_type=std_logic lab=shunt_out2_body}
T {W 39.6, Ron 45 ohm for the stack of two (43 % of R2), off in the reference state} 3460 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 3900 300 0 0 {name=R15
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
N 3900 270 3900 240 {lab=shunt_out2_body}
C {devices/lab_pin.sym} 3900 240 0 0 {name=l89 sig_type=std_logic lab=shunt_out2_body}
N 3900 330 3900 360 {lab=vss}
C {devices/lab_pin.sym} 3900 360 0 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3880 300 0 0 {name=l91 sig_type=std_logic lab=vss}
T {Rb 60.7 kohm: at least 10 x Xj at 3.3 GHz} 3930 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 4100 300 0 0 {name=D6
model=model__parasitic__diode_pw2dn
area=57.7
perim=30.7
spiceprefix=X
lvs_ignore=open
}
N 4100 270 4100 240 {lab=vdd}
C {devices/lab_pin.sym} 4100 240 0 1 {name=l92 sig_type=std_logic lab=vdd}
N 4100 330 4100 360 {lab=shunt_out2_body}
C {devices/lab_pin.sym} 4100 360 0 1 {name=l93 sig_type=std_logic lab=shunt_out2_body}
T {pw2dn: p-well 6.6 x 8.7 um} 4130 280 0 0 0.25 0.25 {}
C {devices/capa.sym} 2600 -500 0 0 {name=C7
m=1
value=4.8f
lvs_ignore=open}
N 2600 -530 2600 -560 {lab=shunt_out_arm}
C {devices/lab_pin.sym} 2600 -560 0 0 {name=l94 sig_type=std_logic lab=shunt_out_arm}
N 2600 -470 2600 -440 {lab=vss}
C {devices/lab_pin.sym} 2600 -440 0 0 {name=l95 sig_type=std_logic lab=vss}
T {Mp comb and R2, Cc straps} 2630 -520 0 0 0.25 0.25 {}
C {devices/capa.sym} 2300 -1550 0 0 {name=C20
m=1
value=21.8f
lvs_ignore=open}
N 2300 -1580 2300 -1610 {lab=in}
C {devices/lab_pin.sym} 2300 -1610 0 0 {name=l200 sig_type=std_logic lab=in}
N 2300 -1520 2300 -1490 {lab=out}
C {devices/lab_pin.sym} 2300 -1490 0 0 {name=l201 sig_type=std_logic lab=out}
T {Ms drain to source, drawn finger stripes} 2330 -1570 0 0 0.25 0.25 {}
T {---- Speed-up switches ----} -400 650 0 0 0.4 0.4 {}
T {Each switched Rg has an n and a p switch across it, which conduct only while the driver's kick pulse
lasts, 1.7 to 4 ns after every edge of att. The switches of the bit share their gate and body
nets, and each net returns to its rail through a resistor, so the switches follow the gate nodes'
RF and stay off at the RF peaks (design notes, 1.16).} -400 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 950 0 0 {name=M11
W=0.42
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
N -380 920 -380 890 {lab=att_b}
C {devices/lab_pin.sym} -380 890 0 1 {name=l301 sig_type=std_logic lab=att_b}
N -380 980 -380 1010 {lab=series_gate}
C {devices/lab_pin.sym} -380 1010 0 1 {name=l302 sig_type=std_logic lab=series_gate}
C {devices/lab_pin.sym} -420 950 0 0 {name=l303 sig_type=std_logic lab=kick_n_gate}
C {devices/lab_pin.sym} -380 950 0 1 {name=l304 sig_type=std_logic lab=kick_n_body}
T {W 0.42: W(M1) / 356, held at the least width, about Rg / 11 at tt. A larger switch
rings the line on the gate edge at ff_cold} -340 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 1250 0 0 {name=M12
W=0.7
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
N -380 1220 -380 1190 {lab=att_b}
C {devices/lab_pin.sym} -380 1190 0 1 {name=l305 sig_type=std_logic lab=att_b}
N -380 1280 -380 1310 {lab=series_gate}
C {devices/lab_pin.sym} -380 1310 0 1 {name=l306 sig_type=std_logic lab=series_gate}
C {devices/lab_pin.sym} -420 1250 0 0 {name=l307 sig_type=std_logic lab=kick_p_gate}
C {devices/lab_pin.sym} -380 1250 0 1 {name=l308 sig_type=std_logic lab=kick_p_body}
T {W 0.7: W(M1) / 142, about Rg / 4 at tt} -340 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 950 0 0 {name=M13
W=0.42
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
N 520 920 520 890 {lab=att}
C {devices/lab_pin.sym} 520 890 0 1 {name=l309 sig_type=std_logic lab=att}
N 520 980 520 1010 {lab=shunt_in1_gate}
C {devices/lab_pin.sym} 520 1010 0 1 {name=l310 sig_type=std_logic lab=shunt_in1_gate}
C {devices/lab_pin.sym} 480 950 0 0 {name=l311 sig_type=std_logic lab=kick_n_gate}
C {devices/lab_pin.sym} 520 950 0 1 {name=l312 sig_type=std_logic lab=kick_n_body}
T {W 0.42: W(M3) / 356, held at the least width, about Rg / 28 at tt. A larger switch
rings the line on the gate edge at ff_cold} 560 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1250 0 0 {name=M14
W=0.42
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
N 520 1220 520 1190 {lab=att}
C {devices/lab_pin.sym} 520 1190 0 1 {name=l313 sig_type=std_logic lab=att}
N 520 1280 520 1310 {lab=shunt_in1_gate}
C {devices/lab_pin.sym} 520 1310 0 1 {name=l314 sig_type=std_logic lab=shunt_in1_gate}
C {devices/lab_pin.sym} 480 1250 0 0 {name=l315 sig_type=std_logic lab=kick_p_gate}
C {devices/lab_pin.sym} 520 1250 0 1 {name=l316 sig_type=std_logic lab=kick_p_body}
T {W 0.42: W(M3) / 142, held at the least width, about Rg / 7 at tt} 560 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 950 0 0 {name=M15
W=0.42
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
N 1420 920 1420 890 {lab=att}
C {devices/lab_pin.sym} 1420 890 0 1 {name=l317 sig_type=std_logic lab=att}
N 1420 980 1420 1010 {lab=shunt_in2_gate}
C {devices/lab_pin.sym} 1420 1010 0 1 {name=l318 sig_type=std_logic lab=shunt_in2_gate}
C {devices/lab_pin.sym} 1380 950 0 0 {name=l319 sig_type=std_logic lab=kick_n_gate}
C {devices/lab_pin.sym} 1420 950 0 1 {name=l320 sig_type=std_logic lab=kick_n_body}
T {W 0.42: W(M4) / 356, held at the least width, about Rg / 28 at tt. A larger switch
rings the line on the gate edge at ff_cold} 1460 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1250 0 0 {name=M16
W=0.42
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
N 1420 1220 1420 1190 {lab=att}
C {devices/lab_pin.sym} 1420 1190 0 1 {name=l321 sig_type=std_logic lab=att}
N 1420 1280 1420 1310 {lab=shunt_in2_gate}
C {devices/lab_pin.sym} 1420 1310 0 1 {name=l322 sig_type=std_logic lab=shunt_in2_gate}
C {devices/lab_pin.sym} 1380 1250 0 0 {name=l323 sig_type=std_logic lab=kick_p_gate}
C {devices/lab_pin.sym} 1420 1250 0 1 {name=l324 sig_type=std_logic lab=kick_p_body}
T {W 0.42: W(M4) / 142, held at the least width, about Rg / 7 at tt} 1460 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 950 0 0 {name=M17
W=0.42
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
N 2320 920 2320 890 {lab=att}
C {devices/lab_pin.sym} 2320 890 0 1 {name=l325 sig_type=std_logic lab=att}
N 2320 980 2320 1010 {lab=shunt_out1_gate}
C {devices/lab_pin.sym} 2320 1010 0 1 {name=l326 sig_type=std_logic lab=shunt_out1_gate}
C {devices/lab_pin.sym} 2280 950 0 0 {name=l327 sig_type=std_logic lab=kick_n_gate}
C {devices/lab_pin.sym} 2320 950 0 1 {name=l328 sig_type=std_logic lab=kick_n_body}
T {W 0.42: W(M5) / 356, held at the least width, about Rg / 28 at tt. A larger switch
rings the line on the gate edge at ff_cold} 2360 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1250 0 0 {name=M18
W=0.42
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
N 2320 1220 2320 1190 {lab=att}
C {devices/lab_pin.sym} 2320 1190 0 1 {name=l329 sig_type=std_logic lab=att}
N 2320 1280 2320 1310 {lab=shunt_out1_gate}
C {devices/lab_pin.sym} 2320 1310 0 1 {name=l330 sig_type=std_logic lab=shunt_out1_gate}
C {devices/lab_pin.sym} 2280 1250 0 0 {name=l331 sig_type=std_logic lab=kick_p_gate}
C {devices/lab_pin.sym} 2320 1250 0 1 {name=l332 sig_type=std_logic lab=kick_p_body}
T {W 0.42: W(M5) / 142, held at the least width, about Rg / 7 at tt} 2360 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 950 0 0 {name=M19
W=0.42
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
N 3220 920 3220 890 {lab=att}
C {devices/lab_pin.sym} 3220 890 0 1 {name=l333 sig_type=std_logic lab=att}
N 3220 980 3220 1010 {lab=shunt_out2_gate}
C {devices/lab_pin.sym} 3220 1010 0 1 {name=l334 sig_type=std_logic lab=shunt_out2_gate}
C {devices/lab_pin.sym} 3180 950 0 0 {name=l335 sig_type=std_logic lab=kick_n_gate}
C {devices/lab_pin.sym} 3220 950 0 1 {name=l336 sig_type=std_logic lab=kick_n_body}
T {W 0.42: W(M6) / 356, held at the least width, about Rg / 28 at tt. A larger switch
rings the line on the gate edge at ff_cold} 3260 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1250 0 0 {name=M20
W=0.42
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
N 3220 1220 3220 1190 {lab=att}
C {devices/lab_pin.sym} 3220 1190 0 1 {name=l337 sig_type=std_logic lab=att}
N 3220 1280 3220 1310 {lab=shunt_out2_gate}
C {devices/lab_pin.sym} 3220 1310 0 1 {name=l338 sig_type=std_logic lab=shunt_out2_gate}
C {devices/lab_pin.sym} 3180 1250 0 0 {name=l339 sig_type=std_logic lab=kick_p_gate}
C {devices/lab_pin.sym} 3220 1250 0 1 {name=l340 sig_type=std_logic lab=kick_p_body}
T {W 0.42: W(M6) / 142, held at the least width, about Rg / 7 at tt} 3260 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -400 1600 0 0 {name=R21
W=0.35
L=28.7
model=res_high_po
spiceprefix=X
mult=1}
N -400 1570 -400 1540 {lab=kick}
C {devices/lab_pin.sym} -400 1540 0 0 {name=l341 sig_type=std_logic lab=kick}
N -400 1630 -400 1660 {lab=kick_n_gate}
C {devices/lab_pin.sym} -400 1660 0 0 {name=l342 sig_type=std_logic lab=kick_n_gate}
C {devices/lab_pin.sym} -420 1600 0 0 {name=l343 sig_type=std_logic lab=vss}
T {29.5 kohm: about 3 x the reactance of the n switches' gates at 3.3 GHz} -370 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 500 1600 0 0 {name=R22
W=0.35
L=25.6
model=res_high_po
spiceprefix=X
mult=1}
N 500 1570 500 1540 {lab=kick_b}
C {devices/lab_pin.sym} 500 1540 0 0 {name=l344 sig_type=std_logic lab=kick_b}
N 500 1630 500 1660 {lab=kick_p_gate}
C {devices/lab_pin.sym} 500 1660 0 0 {name=l345 sig_type=std_logic lab=kick_p_gate}
C {devices/lab_pin.sym} 480 1600 0 0 {name=l346 sig_type=std_logic lab=vss}
T {26.4 kohm: about 3 x the reactance of the p switches' gates at 3.3 GHz} 530 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1600 0 0 {name=R23
W=0.35
L=28.7
model=res_high_po
spiceprefix=X
mult=1}
N 1400 1570 1400 1540 {lab=kick_n_body}
C {devices/lab_pin.sym} 1400 1540 0 0 {name=l347 sig_type=std_logic lab=kick_n_body}
N 1400 1630 1400 1660 {lab=vss}
C {devices/lab_pin.sym} 1400 1660 0 0 {name=l348 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l349 sig_type=std_logic lab=vss}
T {29.5 kohm: about 3 x the reactance of the n switches' bodies at 3.3 GHz} 1430 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2300 1600 0 0 {name=R24
W=0.35
L=25.6
model=res_high_po
spiceprefix=X
mult=1}
N 2300 1570 2300 1540 {lab=vdd}
C {devices/lab_pin.sym} 2300 1540 0 0 {name=l350 sig_type=std_logic lab=vdd}
N 2300 1630 2300 1660 {lab=kick_p_body}
C {devices/lab_pin.sym} 2300 1660 0 0 {name=l351 sig_type=std_logic lab=kick_p_body}
C {devices/lab_pin.sym} 2280 1600 0 0 {name=l352 sig_type=std_logic lab=vss}
T {26.4 kohm: about 3 x the reactance of the p switches' bodies at 3.3 GHz} 2330 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 3200 1600 0 0 {name=D11
model=model__parasitic__diode_pw2dn
area=45
perim=60
spiceprefix=X
lvs_ignore=open
}
N 3200 1570 3200 1540 {lab=vdd}
C {devices/lab_pin.sym} 3200 1540 0 1 {name=l353 sig_type=std_logic lab=vdd}
N 3200 1630 3200 1660 {lab=kick_n_body}
C {devices/lab_pin.sym} 3200 1660 0 1 {name=l354 sig_type=std_logic lab=kick_n_body}
T {pw2dn: 5 p-wells of 3 x 3 um} 3230 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 4100 1600 0 0 {name=D12
model=model__parasitic__diode_ps2dn
area=60
perim=70
spiceprefix=X
lvs_ignore=open
}
N 4100 1570 4100 1540 {lab=kick_p_body}
C {devices/lab_pin.sym} 4100 1540 0 1 {name=l355 sig_type=std_logic lab=kick_p_body}
N 4100 1630 4100 1660 {lab=vss}
C {devices/lab_pin.sym} 4100 1660 0 1 {name=l356 sig_type=std_logic lab=vss}
T {ps2dn: 5 n-wells of 3 x 4 um to the substrate. The kit
has no model of that junction, and ps2dn is the nearest} 4130 1580 0 0 0.25 0.25 {}
T {---- Wiring of the switch nets ----} -400 1850 0 0 0.4 0.4 {}
C {devices/capa.sym} -400 2050 0 0 {name=C21
m=1
value=5.0f
lvs_ignore=open}
N -400 2020 -400 1990 {lab=kick_n_gate}
C {devices/lab_pin.sym} -400 1990 0 0 {name=l401 sig_type=std_logic lab=kick_n_gate}
N -400 2080 -400 2110 {lab=vss}
C {devices/lab_pin.sym} -400 2110 0 0 {name=l402 sig_type=std_logic lab=vss}
T {kick_n_gate: 59 um of met1 across the bit} -370 2030 0 0 0.25 0.25 {}
C {devices/capa.sym} 500 2050 0 0 {name=C22
m=1
value=5.0f
lvs_ignore=open}
N 500 2020 500 1990 {lab=kick_p_gate}
C {devices/lab_pin.sym} 500 1990 0 0 {name=l403 sig_type=std_logic lab=kick_p_gate}
N 500 2080 500 2110 {lab=vss}
C {devices/lab_pin.sym} 500 2110 0 0 {name=l404 sig_type=std_logic lab=vss}
T {kick_p_gate: 59 um of met1 across the bit} 530 2030 0 0 0.25 0.25 {}
C {devices/capa.sym} 1400 2050 0 0 {name=C23
m=1
value=5.0f
lvs_ignore=open}
N 1400 2020 1400 1990 {lab=kick_n_body}
C {devices/lab_pin.sym} 1400 1990 0 0 {name=l405 sig_type=std_logic lab=kick_n_body}
N 1400 2080 1400 2110 {lab=vss}
C {devices/lab_pin.sym} 1400 2110 0 0 {name=l406 sig_type=std_logic lab=vss}
T {kick_n_body: 59 um of met1 across the bit} 1430 2030 0 0 0.25 0.25 {}
C {devices/capa.sym} 2300 2050 0 0 {name=C24
m=1
value=5.0f
lvs_ignore=open}
N 2300 2020 2300 1990 {lab=kick_p_body}
C {devices/lab_pin.sym} 2300 1990 0 0 {name=l407 sig_type=std_logic lab=kick_p_body}
N 2300 2080 2300 2110 {lab=vss}
C {devices/lab_pin.sym} 2300 2110 0 0 {name=l408 sig_type=std_logic lab=vss}
T {kick_p_body: 59 um of met1 across the bit} 2330 2030 0 0 0.25 0.25 {}
