v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
bit_t1.sch   1 dB switched-T attenuator bit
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
L=22.7
model=res_high_po
spiceprefix=X
mult=1}
N -300 -1230 -300 -1260 {lab=att_b}
C {devices/lab_pin.sym} -300 -1260 0 0 {name=l1 sig_type=std_logic lab=att_b}
N -300 -1170 -300 -1140 {lab=series_gate}
C {devices/lab_pin.sym} -300 -1140 0 0 {name=l2 sig_type=std_logic lab=series_gate}
C {devices/lab_pin.sym} -320 -1200 0 0 {name=l3 sig_type=std_logic lab=vss}
T {Rg 23.5 kohm: 12 x Xgs(off) at 3.3 GHz} -270 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1200 0 0 {name=M1
W=102.2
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
T {W 102.2, Ron 8.8 ohm: its Coff sets the phase lead that Cc cancels} 60 -1220 0 0 0.25 0.25 {}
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
area=107.0
perim=41.9
spiceprefix=X
lvs_ignore=open
}
N 700 -1230 700 -1260 {lab=vdd}
C {devices/lab_pin.sym} 700 -1260 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 700 -1170 700 -1140 {lab=series_body}
C {devices/lab_pin.sym} 700 -1140 0 1 {name=l12 sig_type=std_logic lab=series_body}
T {pw2dn: p-well 12.1 x 8.9 um} 730 -1220 0 0 0.25 0.25 {}
T {---- Series arm ----} 1500 -1350 0 0 0.4 0.4 {}
T {---- Wiring ----} 1300 -1750 0 0 0.4 0.4 {}
C {devices/capa.sym} 1400 -1550 0 0 {name=C1
m=1
value=12.1f
lvs_ignore=open}
N 1400 -1580 1400 -1610 {lab=in}
C {devices/lab_pin.sym} 1400 -1610 0 0 {name=l13 sig_type=std_logic lab=in}
N 1400 -1520 1400 -1490 {lab=vss}
C {devices/lab_pin.sym} 1400 -1490 0 0 {name=l14 sig_type=std_logic lab=vss}
T {Ms and series arm combs} 1430 -1570 0 0 0.25 0.25 {}
C {devices/capa.sym} 1700 -1550 0 0 {name=C2
m=1
value=12.1f
lvs_ignore=open}
N 1700 -1580 1700 -1610 {lab=out}
C {devices/lab_pin.sym} 1700 -1610 0 0 {name=l15 sig_type=std_logic lab=out}
N 1700 -1520 1700 -1490 {lab=vss}
C {devices/lab_pin.sym} 1700 -1490 0 0 {name=l16 sig_type=std_logic lab=vss}
T {Ms and series arm combs} 1730 -1570 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2900 -1200 0 0 {name=R3
W=0.35
L=7.1
model=res_high_po
spiceprefix=X
mult=1}
N 2900 -1230 2900 -1260 {lab=vdd}
C {devices/lab_pin.sym} 2900 -1260 0 0 {name=l17 sig_type=std_logic lab=vdd}
N 2900 -1170 2900 -1140 {lab=track_in_gate}
C {devices/lab_pin.sym} 2900 -1140 0 0 {name=l18 sig_type=std_logic lab=track_in_gate}
C {devices/lab_pin.sym} 2880 -1200 0 0 {name=l19 sig_type=std_logic lab=vss}
T {Rg 8.0 kohm: 12 x Xgs(off) at 3.3 GHz} 2930 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -1200 0 0 {name=M2
W=301.1
L=0.15
nf=60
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
N 3220 -1230 3220 -1260 {lab=in}
C {devices/lab_pin.sym} 3220 -1260 0 1 {name=l20 sig_type=std_logic lab=in}
N 3220 -1170 3220 -1140 {lab=mid}
C {devices/lab_pin.sym} 3220 -1140 0 1 {name=l21 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 3180 -1200 0 0 {name=l22 sig_type=std_logic lab=track_in_gate}
C {devices/lab_pin.sym} 3220 -1200 0 1 {name=l23 sig_type=std_logic lab=track_in_body}
T {W 301.1, Ron 3.0 ohm: R1 alone, always on,
so the attenuating loss tracks the Ron of the bypass across corners} 3260 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 3700 -1200 0 0 {name=R4
W=0.35
L=41
model=res_high_po
spiceprefix=X
mult=1}
N 3700 -1230 3700 -1260 {lab=track_in_body}
C {devices/lab_pin.sym} 3700 -1260 0 0 {name=l24 sig_type=std_logic lab=track_in_body}
N 3700 -1170 3700 -1140 {lab=vss}
C {devices/lab_pin.sym} 3700 -1140 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3680 -1200 0 0 {name=l26 sig_type=std_logic lab=vss}
T {Rb 41.8 kohm: at least 10 x Xj at 3.3 GHz} 3730 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 3900 -1200 0 0 {name=D2
model=model__parasitic__diode_pw2dn
area=307.6
perim=71.4
spiceprefix=X
lvs_ignore=open
}
N 3900 -1230 3900 -1260 {lab=vdd}
C {devices/lab_pin.sym} 3900 -1260 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 3900 -1170 3900 -1140 {lab=track_in_body}
C {devices/lab_pin.sym} 3900 -1140 0 1 {name=l28 sig_type=std_logic lab=track_in_body}
T {pw2dn: p-well 21.2 x 14.5 um} 3930 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2900 -900 0 0 {name=R5
W=0.35
L=7.1
model=res_high_po
spiceprefix=X
mult=1}
N 2900 -930 2900 -960 {lab=vdd}
C {devices/lab_pin.sym} 2900 -960 0 0 {name=l29 sig_type=std_logic lab=vdd}
N 2900 -870 2900 -840 {lab=track_out_gate}
C {devices/lab_pin.sym} 2900 -840 0 0 {name=l30 sig_type=std_logic lab=track_out_gate}
C {devices/lab_pin.sym} 2880 -900 0 0 {name=l31 sig_type=std_logic lab=vss}
T {Rg 8.0 kohm: 12 x Xgs(off) at 3.3 GHz} 2930 -920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -900 0 0 {name=M3
W=301.1
L=0.15
nf=60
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
N 3220 -930 3220 -960 {lab=mid}
C {devices/lab_pin.sym} 3220 -960 0 1 {name=l32 sig_type=std_logic lab=mid}
N 3220 -870 3220 -840 {lab=out}
C {devices/lab_pin.sym} 3220 -840 0 1 {name=l33 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3180 -900 0 0 {name=l34 sig_type=std_logic lab=track_out_gate}
C {devices/lab_pin.sym} 3220 -900 0 1 {name=l35 sig_type=std_logic lab=track_out_body}
T {W 301.1, Ron 3.0 ohm: R1 alone, always on,
so the attenuating loss tracks the Ron of the bypass across corners} 3260 -920 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 3700 -900 0 0 {name=R6
W=0.35
L=41
model=res_high_po
spiceprefix=X
mult=1}
N 3700 -930 3700 -960 {lab=track_out_body}
C {devices/lab_pin.sym} 3700 -960 0 0 {name=l36 sig_type=std_logic lab=track_out_body}
N 3700 -870 3700 -840 {lab=vss}
C {devices/lab_pin.sym} 3700 -840 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3680 -900 0 0 {name=l38 sig_type=std_logic lab=vss}
T {Rb 41.8 kohm: at least 10 x Xj at 3.3 GHz} 3730 -920 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 3900 -900 0 0 {name=D3
model=model__parasitic__diode_pw2dn
area=307.6
perim=71.4
spiceprefix=X
lvs_ignore=open
}
N 3900 -930 3900 -960 {lab=vdd}
C {devices/lab_pin.sym} 3900 -960 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 3900 -870 3900 -840 {lab=track_out_body}
C {devices/lab_pin.sym} 3900 -840 0 1 {name=l40 sig_type=std_logic lab=track_out_body}
T {pw2dn: p-well 21.2 x 14.5 um} 3930 -920 0 0 0.25 0.25 {}
T {---- Shunt arm ----} -400 -150 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R7[1:0]
W=5.73
L=6.049
model=res_high_po
spiceprefix=X
mult=1}
N 0 -30 0 -60 {lab=mid}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l41 sig_type=std_logic lab=mid}
N 0 30 0 60 {lab=shunt_arm}
C {devices/lab_pin.sym} 0 60 0 0 {name=l42 sig_type=std_logic lab=shunt_arm}
C {devices/lab_pin.sym} -20 0 0 0 {name=l43 sig_type=std_logic lab=vss}
T {R2: 2 x 415.4 ohm in parallel, 207.69 ohm} 30 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 0 0 0 {name=C3 model=cap_mim_m3_1 W=6.13 L=6.13 MF=1 spiceprefix=X}
N -200 -30 -200 -60 {lab=mid}
C {devices/lab_pin.sym} -200 -60 0 0 {name=l44 sig_type=std_logic lab=mid}
N -200 30 -200 60 {lab=shunt_arm}
C {devices/lab_pin.sym} -200 60 0 0 {name=l45 sig_type=std_logic lab=shunt_arm}
T {Cc 78.9 fF: cancels the lead of Ms(off) at 3.55 GHz} -170 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 100 500 0 0 {name=R8
W=0.35
L=119.5
model=res_high_po
spiceprefix=X
mult=1}
N 100 470 100 440 {lab=att}
C {devices/lab_pin.sym} 100 440 0 0 {name=l46 sig_type=std_logic lab=att}
N 100 530 100 560 {lab=shunt1_gate}
C {devices/lab_pin.sym} 100 560 0 0 {name=l47 sig_type=std_logic lab=shunt1_gate}
C {devices/lab_pin.sym} 80 500 0 0 {name=l48 sig_type=std_logic lab=vss}
T {Rg 120.1 kohm: 12 x Xgs(off) at 3.3 GHz} 130 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=M4
W=20
L=0.15
nf=4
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
N 420 470 420 440 {lab=shunt_arm}
C {devices/lab_pin.sym} 420 440 0 1 {name=l49 sig_type=std_logic lab=shunt_arm}
N 420 530 420 560 {lab=shunt_mid}
C {devices/lab_pin.sym} 420 560 0 1 {name=l50 sig_type=std_logic lab=shunt_mid}
C {devices/lab_pin.sym} 380 500 0 0 {name=l51 sig_type=std_logic lab=shunt1_gate}
C {devices/lab_pin.sym} 420 500 0 1 {name=l52 sig_type=std_logic lab=shunt1_body}
T {W 20 at the fit's floor, Ron 90 ohm for the stack of two (43 % of R2),
off in the reference state} 460 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 900 500 0 0 {name=R9
W=0.35
L=120
model=res_high_po
spiceprefix=X
mult=1}
N 900 470 900 440 {lab=shunt1_body}
C {devices/lab_pin.sym} 900 440 0 0 {name=l53 sig_type=std_logic lab=shunt1_body}
N 900 530 900 560 {lab=vss}
C {devices/lab_pin.sym} 900 560 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 500 0 0 {name=l55 sig_type=std_logic lab=vss}
T {Rb 120.6 kohm: at least 10 x Xj at 3.3 GHz} 930 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 1100 500 0 0 {name=D4
model=model__parasitic__diode_pw2dn
area=42.1
perim=27.1
spiceprefix=X
lvs_ignore=open
}
N 1100 470 1100 440 {lab=vdd}
C {devices/lab_pin.sym} 1100 440 0 1 {name=l56 sig_type=std_logic lab=vdd}
N 1100 530 1100 560 {lab=shunt1_body}
C {devices/lab_pin.sym} 1100 560 0 1 {name=l57 sig_type=std_logic lab=shunt1_body}
T {pw2dn: p-well 4.8 x 8.8 um} 1130 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 100 800 0 0 {name=R10
W=0.35
L=119.5
model=res_high_po
spiceprefix=X
mult=1}
N 100 770 100 740 {lab=att}
C {devices/lab_pin.sym} 100 740 0 0 {name=l58 sig_type=std_logic lab=att}
N 100 830 100 860 {lab=shunt2_gate}
C {devices/lab_pin.sym} 100 860 0 0 {name=l59 sig_type=std_logic lab=shunt2_gate}
C {devices/lab_pin.sym} 80 800 0 0 {name=l60 sig_type=std_logic lab=vss}
T {Rg 120.1 kohm: 12 x Xgs(off) at 3.3 GHz} 130 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M5
W=20
L=0.15
nf=4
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
N 420 770 420 740 {lab=shunt_mid}
C {devices/lab_pin.sym} 420 740 0 1 {name=l61 sig_type=std_logic lab=shunt_mid}
N 420 830 420 860 {lab=vss}
C {devices/lab_pin.sym} 420 860 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 800 0 0 {name=l63 sig_type=std_logic lab=shunt2_gate}
C {devices/lab_pin.sym} 420 800 0 1 {name=l64 sig_type=std_logic lab=shunt2_body}
T {W 20 at the fit's floor, Ron 90 ohm for the stack of two (43 % of R2),
off in the reference state} 460 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 900 800 0 0 {name=R11
W=0.35
L=120
model=res_high_po
spiceprefix=X
mult=1}
N 900 770 900 740 {lab=shunt2_body}
C {devices/lab_pin.sym} 900 740 0 0 {name=l65 sig_type=std_logic lab=shunt2_body}
N 900 830 900 860 {lab=vss}
C {devices/lab_pin.sym} 900 860 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 800 0 0 {name=l67 sig_type=std_logic lab=vss}
T {Rb 120.6 kohm: at least 10 x Xj at 3.3 GHz} 930 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 1100 800 0 0 {name=D5
model=model__parasitic__diode_pw2dn
area=42.1
perim=27.1
spiceprefix=X
lvs_ignore=open
}
N 1100 770 1100 740 {lab=vdd}
C {devices/lab_pin.sym} 1100 740 0 1 {name=l68 sig_type=std_logic lab=vdd}
N 1100 830 1100 860 {lab=shunt2_body}
C {devices/lab_pin.sym} 1100 860 0 1 {name=l69 sig_type=std_logic lab=shunt2_body}
T {pw2dn: p-well 4.8 x 8.8 um} 1130 780 0 0 0.25 0.25 {}
C {devices/capa.sym} -400 0 0 0 {name=C4
m=1
value=4.4f
lvs_ignore=open}
N -400 -30 -400 -60 {lab=shunt_arm}
C {devices/lab_pin.sym} -400 -60 0 0 {name=l70 sig_type=std_logic lab=shunt_arm}
N -400 30 -400 60 {lab=vss}
C {devices/lab_pin.sym} -400 60 0 0 {name=l71 sig_type=std_logic lab=vss}
T {Mp comb and R2, Cc straps} -370 -20 0 0 0.25 0.25 {}
C {devices/capa.sym} 2000 -1550 0 0 {name=C5
m=1
value=17.0f
lvs_ignore=open}
N 2000 -1580 2000 -1610 {lab=mid}
C {devices/lab_pin.sym} 2000 -1610 0 0 {name=l72 sig_type=std_logic lab=mid}
N 2000 -1520 2000 -1490 {lab=vss}
C {devices/lab_pin.sym} 2000 -1490 0 0 {name=l73 sig_type=std_logic lab=vss}
T {track combs and arm strap} 2030 -1570 0 0 0.25 0.25 {}
C {devices/capa.sym} 2300 -1550 0 0 {name=C20
m=1
value=21.9f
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
W=0.72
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
T {W 0.72: W(M1) / 142, about Rg / 4 at tt} -340 1230 0 0 0.25 0.25 {}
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
N 520 980 520 1010 {lab=shunt1_gate}
C {devices/lab_pin.sym} 520 1010 0 1 {name=l310 sig_type=std_logic lab=shunt1_gate}
C {devices/lab_pin.sym} 480 950 0 0 {name=l311 sig_type=std_logic lab=kick_n_gate}
C {devices/lab_pin.sym} 520 950 0 1 {name=l312 sig_type=std_logic lab=kick_n_body}
T {W 0.42: W(M4) / 356, held at the least width, about Rg / 55 at tt. A larger switch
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
N 520 1280 520 1310 {lab=shunt1_gate}
C {devices/lab_pin.sym} 520 1310 0 1 {name=l314 sig_type=std_logic lab=shunt1_gate}
C {devices/lab_pin.sym} 480 1250 0 0 {name=l315 sig_type=std_logic lab=kick_p_gate}
C {devices/lab_pin.sym} 520 1250 0 1 {name=l316 sig_type=std_logic lab=kick_p_body}
T {W 0.42: W(M4) / 142, held at the least width, about Rg / 13 at tt} 560 1230 0 0 0.25 0.25 {}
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
N 1420 980 1420 1010 {lab=shunt2_gate}
C {devices/lab_pin.sym} 1420 1010 0 1 {name=l318 sig_type=std_logic lab=shunt2_gate}
C {devices/lab_pin.sym} 1380 950 0 0 {name=l319 sig_type=std_logic lab=kick_n_gate}
C {devices/lab_pin.sym} 1420 950 0 1 {name=l320 sig_type=std_logic lab=kick_n_body}
T {W 0.42: W(M5) / 356, held at the least width, about Rg / 55 at tt. A larger switch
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
N 1420 1280 1420 1310 {lab=shunt2_gate}
C {devices/lab_pin.sym} 1420 1310 0 1 {name=l322 sig_type=std_logic lab=shunt2_gate}
C {devices/lab_pin.sym} 1380 1250 0 0 {name=l323 sig_type=std_logic lab=kick_p_gate}
C {devices/lab_pin.sym} 1420 1250 0 1 {name=l324 sig_type=std_logic lab=kick_p_body}
T {W 0.42: W(M5) / 142, held at the least width, about Rg / 13 at tt} 1460 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -400 1600 0 0 {name=R21
W=0.35
L=43.6
model=res_high_po
spiceprefix=X
mult=1}
N -400 1570 -400 1540 {lab=kick}
C {devices/lab_pin.sym} -400 1540 0 0 {name=l325 sig_type=std_logic lab=kick}
N -400 1630 -400 1660 {lab=kick_n_gate}
C {devices/lab_pin.sym} -400 1660 0 0 {name=l326 sig_type=std_logic lab=kick_n_gate}
C {devices/lab_pin.sym} -420 1600 0 0 {name=l327 sig_type=std_logic lab=vss}
T {44.4 kohm: about 3 x the reactance of the n switches' gates at 3.3 GHz} -370 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 500 1600 0 0 {name=R22
W=0.35
L=36.9
model=res_high_po
spiceprefix=X
mult=1}
N 500 1570 500 1540 {lab=kick_b}
C {devices/lab_pin.sym} 500 1540 0 0 {name=l328 sig_type=std_logic lab=kick_b}
N 500 1630 500 1660 {lab=kick_p_gate}
C {devices/lab_pin.sym} 500 1660 0 0 {name=l329 sig_type=std_logic lab=kick_p_gate}
C {devices/lab_pin.sym} 480 1600 0 0 {name=l330 sig_type=std_logic lab=vss}
T {37.7 kohm: about 3 x the reactance of the p switches' gates at 3.3 GHz} 530 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1600 0 0 {name=R23
W=0.35
L=43.6
model=res_high_po
spiceprefix=X
mult=1}
N 1400 1570 1400 1540 {lab=kick_n_body}
C {devices/lab_pin.sym} 1400 1540 0 0 {name=l331 sig_type=std_logic lab=kick_n_body}
N 1400 1630 1400 1660 {lab=vss}
C {devices/lab_pin.sym} 1400 1660 0 0 {name=l332 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l333 sig_type=std_logic lab=vss}
T {44.4 kohm: about 3 x the reactance of the n switches' bodies at 3.3 GHz} 1430 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2300 1600 0 0 {name=R24
W=0.35
L=36.9
model=res_high_po
spiceprefix=X
mult=1}
N 2300 1570 2300 1540 {lab=vdd}
C {devices/lab_pin.sym} 2300 1540 0 0 {name=l334 sig_type=std_logic lab=vdd}
N 2300 1630 2300 1660 {lab=kick_p_body}
C {devices/lab_pin.sym} 2300 1660 0 0 {name=l335 sig_type=std_logic lab=kick_p_body}
C {devices/lab_pin.sym} 2280 1600 0 0 {name=l336 sig_type=std_logic lab=vss}
T {37.7 kohm: about 3 x the reactance of the p switches' bodies at 3.3 GHz} 2330 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 3200 1600 0 0 {name=D11
model=model__parasitic__diode_pw2dn
area=27
perim=36
spiceprefix=X
lvs_ignore=open
}
N 3200 1570 3200 1540 {lab=vdd}
C {devices/lab_pin.sym} 3200 1540 0 1 {name=l337 sig_type=std_logic lab=vdd}
N 3200 1630 3200 1660 {lab=kick_n_body}
C {devices/lab_pin.sym} 3200 1660 0 1 {name=l338 sig_type=std_logic lab=kick_n_body}
T {pw2dn: 3 p-wells of 3 x 3 um} 3230 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 4100 1600 0 0 {name=D12
model=model__parasitic__diode_ps2dn
area=36
perim=42
spiceprefix=X
lvs_ignore=open
}
N 4100 1570 4100 1540 {lab=kick_p_body}
C {devices/lab_pin.sym} 4100 1540 0 1 {name=l339 sig_type=std_logic lab=kick_p_body}
N 4100 1630 4100 1660 {lab=vss}
C {devices/lab_pin.sym} 4100 1660 0 1 {name=l340 sig_type=std_logic lab=vss}
T {ps2dn: 3 n-wells of 3 x 4 um to the substrate. The kit
has no model of that junction, and ps2dn is the nearest} 4130 1580 0 0 0.25 0.25 {}
T {---- Wiring of the switch nets ----} -400 1850 0 0 0.4 0.4 {}
C {devices/capa.sym} -400 2050 0 0 {name=C21
m=1
value=6.8f
lvs_ignore=open}
N -400 2020 -400 1990 {lab=kick_n_gate}
C {devices/lab_pin.sym} -400 1990 0 0 {name=l401 sig_type=std_logic lab=kick_n_gate}
N -400 2080 -400 2110 {lab=vss}
C {devices/lab_pin.sym} -400 2110 0 0 {name=l402 sig_type=std_logic lab=vss}
T {kick_n_gate: 80 um of met1 across the bit} -370 2030 0 0 0.25 0.25 {}
C {devices/capa.sym} 500 2050 0 0 {name=C22
m=1
value=6.8f
lvs_ignore=open}
N 500 2020 500 1990 {lab=kick_p_gate}
C {devices/lab_pin.sym} 500 1990 0 0 {name=l403 sig_type=std_logic lab=kick_p_gate}
N 500 2080 500 2110 {lab=vss}
C {devices/lab_pin.sym} 500 2110 0 0 {name=l404 sig_type=std_logic lab=vss}
T {kick_p_gate: 80 um of met1 across the bit} 530 2030 0 0 0.25 0.25 {}
C {devices/capa.sym} 1400 2050 0 0 {name=C23
m=1
value=6.8f
lvs_ignore=open}
N 1400 2020 1400 1990 {lab=kick_n_body}
C {devices/lab_pin.sym} 1400 1990 0 0 {name=l405 sig_type=std_logic lab=kick_n_body}
N 1400 2080 1400 2110 {lab=vss}
C {devices/lab_pin.sym} 1400 2110 0 0 {name=l406 sig_type=std_logic lab=vss}
T {kick_n_body: 80 um of met1 across the bit} 1430 2030 0 0 0.25 0.25 {}
C {devices/capa.sym} 2300 2050 0 0 {name=C24
m=1
value=6.8f
lvs_ignore=open}
N 2300 2020 2300 1990 {lab=kick_p_body}
C {devices/lab_pin.sym} 2300 1990 0 0 {name=l407 sig_type=std_logic lab=kick_p_body}
N 2300 2080 2300 2110 {lab=vss}
C {devices/lab_pin.sym} 2300 2110 0 0 {name=l408 sig_type=std_logic lab=vss}
T {kick_p_body: 80 um of met1 across the bit} 2330 2030 0 0 0.25 0.25 {}
