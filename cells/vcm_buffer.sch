v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The pin is sensed through FB so that a bench can break the loop at the gate of M1.} 100 300 0 0 0.3 0.3 {}
T {The output stage sits on VSSA and its source on PB, which tracks VDDA,
so supply ripple reaches the pin only through the output conductance.} 100 340 0 0 0.3 0.3 {}
C {devices/ipin.sym} 620 -100 0 1 {name=p5 lab=IN}
C {devices/ipin.sym} 200 -100 0 0 {name=p4 lab=FB}
C {devices/opin.sym} 860 -100 0 0 {name=p6 lab=OUT}
C {devices/ipin.sym} 100 -300 0 0 {name=p3 lab=PB}
C {devices/iopin.sym} 100 -400 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 100 200 0 0 {name=p2 lab=VSSA}
N 100 -400 410 -400 {lab=VDDA}
N 410 -400 720 -400 {lab=VDDA}
N 100 200 320 200 {lab=VSSA}
N 320 200 500 200 {lab=VSSA}
N 500 200 720 200 {lab=VSSA}
N 720 200 800 200 {lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 390 -300 0 0 {name=MT
W=1.6
L=4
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
T {1 uA tail, a fifth of the PB unit} 430 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 410 -300 0 1 {name=l1 sig_type=std_logic lab=VDDA}
N 100 -300 350 -300 {lab=PB}
N 350 -300 370 -300 {lab=PB}
N 410 -400 410 -330 {lab=VDDA}
N 410 -270 410 -200 {lab=TAIL}
N 320 -200 410 -200 {lab=TAIL}
N 410 -200 500 -200 {lab=TAIL}
N 320 -200 320 -130 {lab=TAIL}
N 500 -200 500 -130 {lab=TAIL}
C {devices/lab_pin.sym} 410 -200 0 1 {name=l2 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=M1
W=40
L=0.5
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
T {wide and short, so the tail keeps
0.28 V at slow, 1.62 V, -20 C} 130 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l3 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -100 0 1 {name=M2
W=40
L=0.5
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
T {matched to M1} 540 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 -100 0 1 {name=l4 sig_type=std_logic lab=TAIL}
N 200 -100 280 -100 {lab=FB}
N 540 -100 620 -100 {lab=IN}
N 320 -70 320 0 {lab=D1}
N 320 0 320 30 {lab=D1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l5 sig_type=std_logic lab=D1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 60 0 1 {name=ML1
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
T {0.5 uA a side, long for matching} 220 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 60 0 0 {name=l6 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 60 0 0 {name=ML2
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 500 60 0 1 {name=l7 sig_type=std_logic lab=VSSA}
N 360 60 410 60 {lab=D1}
N 410 60 460 60 {lab=D1}
N 410 60 410 0 {lab=D1}
N 410 0 320 0 {lab=D1}
N 320 90 320 200 {lab=VSSA}
N 500 90 500 200 {lab=VSSA}
N 500 -70 500 -20 {lab=Y}
N 500 -20 500 30 {lab=Y}
C {devices/lab_pin.sym} 500 -20 0 0 {name=l8 sig_type=std_logic lab=Y}
N 500 -20 560 -20 {lab=Y}
N 560 -20 560 120 {lab=Y}
N 560 120 680 120 {lab=Y}
C {sky130_fd_pr/cap_mim_m3_1.sym} 590 -20 1 0 {name=CC model=cap_mim_m3_1 W=37 L=37 MF=1 spiceprefix=X}
T {3 pF Miller} 570 -60 0 0 0.2 0.2 {}
N 620 -20 640 -20 {lab=CZ}
C {devices/lab_pin.sym} 630 -20 0 1 {name=l9 sig_type=std_logic lab=CZ}
C {sky130_fd_pr/res_high_po.sym} 670 -20 1 0 {name=RZ W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
T {45 kOhm, left-half-plane zero
below the output pole at 50 pF} 740 0 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 670 -40 0 0 {name=l10 sig_type=std_logic lab=VSSA}
N 700 -20 720 -20 {lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -300 0 0 {name=MS
W=8
L=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
T {20 uA source, four PB units} 740 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l11 sig_type=std_logic lab=VDDA}
N 350 -300 350 -360 {lab=PB}
N 350 -360 640 -360 {lab=PB}
N 640 -360 640 -300 {lab=PB}
N 640 -300 680 -300 {lab=PB}
N 720 -400 720 -330 {lab=VDDA}
N 720 -270 720 -100 {lab=OUT}
N 720 -100 720 -20 {lab=OUT}
N 720 -20 720 90 {lab=OUT}
N 720 -100 800 -100 {lab=OUT}
N 800 -100 860 -100 {lab=OUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 120 0 0 {name=MO
W=1
L=2
nf=1
mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
T {20 uA at the mirror's current
density, so no systematic offset} 740 158 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 120 0 1 {name=l12 sig_type=std_logic lab=VSSA}
N 720 150 720 200 {lab=VSSA}
C {devices/capa.sym} 800 60 0 0 {name=CW_OUT
m=1
value=20f}
T {wire estimate} 820 60 0 0 0.2 0.2 {}
N 800 -100 800 30 {lab=OUT}
N 800 90 800 200 {lab=VSSA}
