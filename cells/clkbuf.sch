v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=CLKIN}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=CK}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=CKB}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=VDDA}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1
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
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLKIN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSSA}
T {small pin load} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=MP1
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 340 30 0 1 {name=l5 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=CLKIN}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l7 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=VDDA}
T {small pin load} 280 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MN2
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=VSSA}
T {taper of 4} 600 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=MP2
W=8
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 1 {name=l13 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l15 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {taper of 4} 920 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MN3
W=8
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
spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 sig_type=std_logic lab=VSSA}
T {CK side, taper of 2} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MP3
W=16
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l21 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 sig_type=std_logic lab=VDDA}
T {CK side, taper of 2} 1560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNT
W=8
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
spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 290 0 1 {name=l27 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=VSSA}
T {always-on pass gate matches inverter 3 delay} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 260 0 0 {name=MPT
W=16
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 340 290 0 1 {name=l29 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 300 260 0 0 {name=l30 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 340 230 0 1 {name=l31 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 340 260 0 1 {name=l32 sig_type=std_logic lab=VDDA}
T {always-on pass gate matches inverter 3 delay} 280 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 0 {name=MN4
W=24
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
spiceprefix=X}
C {devices/lab_pin.sym} 660 230 0 1 {name=l33 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 620 260 0 0 {name=l34 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 660 290 0 1 {name=l35 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 660 260 0 1 {name=l36 sig_type=std_logic lab=VSSA}
T {drives 300 fF under 200 ps at slow} 600 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 260 0 0 {name=MP4
W=60
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 980 290 0 1 {name=l37 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 940 260 0 0 {name=l38 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 980 230 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 980 260 0 1 {name=l40 sig_type=std_logic lab=VDDA}
T {drives 300 fF under 200 ps at slow} 920 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 260 0 0 {name=MN5
W=24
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
spiceprefix=X}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l41 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l42 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 1300 290 0 1 {name=l43 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1300 260 0 1 {name=l44 sig_type=std_logic lab=VSSA}
T {drives 300 fF under 200 ps at slow} 1240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 260 0 0 {name=MP5
W=60
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l45 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l46 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l47 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1620 260 0 1 {name=l48 sig_type=std_logic lab=VDDA}
T {drives 300 fF under 200 ps at slow} 1560 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MN6
W=3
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
spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l49 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} -20 520 0 0 {name=l50 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 20 550 0 1 {name=l51 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 520 0 1 {name=l52 sig_type=std_logic lab=VSSA}
T {weak cross pair pulls the edges together} -40 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 520 0 0 {name=MP6
W=6
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 340 550 0 1 {name=l53 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 300 520 0 0 {name=l54 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 340 490 0 1 {name=l55 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 340 520 0 1 {name=l56 sig_type=std_logic lab=VDDA}
T {weak cross pair pulls the edges together} 280 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 520 0 0 {name=MN7
W=3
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
spiceprefix=X}
C {devices/lab_pin.sym} 660 490 0 1 {name=l57 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 620 520 0 0 {name=l58 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 660 550 0 1 {name=l59 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 660 520 0 1 {name=l60 sig_type=std_logic lab=VSSA}
T {weak cross pair pulls the edges together} 600 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 520 0 0 {name=MP7
W=6
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 980 550 0 1 {name=l61 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 940 520 0 0 {name=l62 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 980 490 0 1 {name=l63 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 980 520 0 1 {name=l64 sig_type=std_logic lab=VDDA}
T {weak cross pair pulls the edges together} 920 570 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 520 0 0 {name=CW_CK m=1 value=40f}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l65 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l66 sig_type=std_logic lab=VSSA}
T {wire estimate, 400 um tree} 1240 570 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 520 0 0 {name=CW_CKB m=1 value=40f}
C {devices/lab_pin.sym} 1600 490 0 1 {name=l67 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1600 550 0 1 {name=l68 sig_type=std_logic lab=VSSA}
T {wire estimate, 400 um tree} 1560 570 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 780 0 0 {name=CW_N2 m=1 value=2f}
C {devices/lab_pin.sym} 0 750 0 1 {name=l69 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 0 810 0 1 {name=l70 sig_type=std_logic lab=VSSA}
T {wire estimate} -40 830 0 0 0.2 0.2 {}
