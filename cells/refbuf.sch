v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=SENSE}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=VHALF}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=PB}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=PT}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MTAIL
W=4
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
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {2 uA tail, mirror of PT} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=MA
W=10
L=2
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
C {devices/lab_pin.sym} 340 30 0 1 {name=l5 sig_type=std_logic lab=DIODE}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=TAIL}
T {weak inversion, 1 mV offset sigma} 280 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=MB
W=10
L=2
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
C {devices/lab_pin.sym} 660 30 0 1 {name=l9 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=VHALF}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=TAIL}
T {same as MA} 600 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MLA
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 sig_type=std_logic lab=DIODE}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=DIODE}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 sig_type=std_logic lab=VSSA}
T {long load for gain and match} 920 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MLB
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=DIODE}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 sig_type=std_logic lab=VSSA}
T {same as MLA} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MO
W=40
L=1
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
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l21 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l23 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 sig_type=std_logic lab=VSSA}
T {output sink, 20 to 90 uA, wide to keep Y low} 1560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MSRC
W=4
L=2
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l25 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {60 uA source, short for less PB load} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 260 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l29 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 320 290 0 1 {name=l30 sig_type=std_logic lab=OUT}
T {Miller, 4 pF} 280 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 260 0 0 {name=CL model=cap_mim_m3_1 W=30 L=30 MF=20 spiceprefix=X}
C {devices/lab_pin.sym} 640 230 0 1 {name=l31 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 640 290 0 1 {name=l32 sig_type=std_logic lab=VSSA}
T {40 pF decoupling for the DAC edges} 600 310 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 260 0 0 {name=CW_OUT m=1 value=20f}
C {devices/lab_pin.sym} 960 230 0 1 {name=l33 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 960 290 0 1 {name=l34 sig_type=std_logic lab=VSSA}
T {wire estimate} 920 310 0 0 0.2 0.2 {}
