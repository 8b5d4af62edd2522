v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=VREF}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=VHALF}
C {devices/opin.sym} -400 -340 0 0 {name=p18 lab=VQ}
C {devices/opin.sym} -400 -300 0 0 {name=p19 lab=NF}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=X}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=XS}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=PB}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=PT}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=IB_OTA1}
C {devices/opin.sym} -400 -120 0 0 {name=p8 lab=IB_OTA2}
C {devices/opin.sym} -400 -80 0 0 {name=p9 lab=IB_C1}
C {devices/opin.sym} -400 -40 0 0 {name=p10 lab=IB_C2}
C {devices/opin.sym} -400 0 0 0 {name=p11 lab=IB_C3}
C {devices/opin.sym} -400 40 0 0 {name=p12 lab=IB_C4}
C {devices/opin.sym} -400 80 0 0 {name=p13 lab=IB_C5}
C {devices/opin.sym} -400 120 0 0 {name=p14 lab=IB_C6}
C {devices/opin.sym} -400 160 0 0 {name=p15 lab=IB_C7}
C {devices/iopin.sym} -400 200 0 0 {name=p16 lab=VDDA}
C {devices/iopin.sym} -400 240 0 0 {name=p17 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPT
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
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {tail master, 2 uA at 1.8 V} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 0 0 0 {name=RPT W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} 320 30 0 1 {name=l6 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 300 0 0 0 {name=l7 sig_type=std_logic lab=VSSA}
T {550 kOhm from the supply, so no start-up circuit} 280 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=RH1 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l8 sig_type=std_logic lab=VH3}
C {devices/lab_pin.sym} 640 30 0 1 {name=l9 sig_type=std_logic lab=VHALF}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=VSSA}
T {four 300 kOhm segments, 1 uA from VREF} 600 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=RH2 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l11 sig_type=std_logic lab=VHALF}
C {devices/lab_pin.sym} 960 30 0 1 {name=l12 sig_type=std_logic lab=VQ}
C {devices/lab_pin.sym} 940 0 0 0 {name=l13 sig_type=std_logic lab=VSSA}
T {RH2 and RH3 match RH1, VQ = VREF/4 for the VREFN driver} 920 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 0 0 0 {name=CH model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l14 sig_type=std_logic lab=VHALF}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=VSSA}
T {5.4 pF, 1.6 us with the divider, keeps the drivers' input coupling off VHALF} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MTAIL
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
C {devices/lab_pin.sym} 1620 30 0 1 {name=l16 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l17 sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l18 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l19 sig_type=std_logic lab=VDDA}
T {2 uA tail, mirror of PT} 1560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MA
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
C {devices/lab_pin.sym} 20 290 0 1 {name=l20 sig_type=std_logic lab=DIODE}
C {devices/lab_pin.sym} -20 260 0 0 {name=l21 sig_type=std_logic lab=VHALF}
C {devices/lab_pin.sym} 20 230 0 1 {name=l22 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 260 0 1 {name=l23 sig_type=std_logic lab=TAIL}
T {weak inversion, 1 mV offset sigma} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 260 0 0 {name=MB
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
C {devices/lab_pin.sym} 340 290 0 1 {name=l24 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 300 260 0 0 {name=l25 sig_type=std_logic lab=XS}
C {devices/lab_pin.sym} 340 230 0 1 {name=l26 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 340 260 0 1 {name=l27 sig_type=std_logic lab=TAIL}
T {same as MA} 280 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 0 {name=MLA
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
C {devices/lab_pin.sym} 660 230 0 1 {name=l28 sig_type=std_logic lab=DIODE}
C {devices/lab_pin.sym} 620 260 0 0 {name=l29 sig_type=std_logic lab=DIODE}
C {devices/lab_pin.sym} 660 290 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 660 260 0 1 {name=l31 sig_type=std_logic lab=VSSA}
T {long load for gain and match} 600 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 260 0 0 {name=MLB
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
C {devices/lab_pin.sym} 980 230 0 1 {name=l32 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 940 260 0 0 {name=l33 sig_type=std_logic lab=DIODE}
C {devices/lab_pin.sym} 980 290 0 1 {name=l34 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 980 260 0 1 {name=l35 sig_type=std_logic lab=VSSA}
T {same as MLA} 920 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 260 0 0 {name=CY model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l36 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l37 sig_type=std_logic lab=VSSA}
T {dominant pole of the V-to-I loop} 1240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 260 0 0 {name=MT
W=8
L=1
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
C {devices/lab_pin.sym} 1620 230 0 1 {name=l38 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l39 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l40 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1620 260 0 1 {name=l41 sig_type=std_logic lab=VSSA}
T {lvt keeps Y inside the pair range} 1560 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=RS W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 490 0 1 {name=l42 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 0 550 0 1 {name=l43 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -20 520 0 0 {name=l44 sig_type=std_logic lab=VSSA}
T {10 kOhm degeneration, stage gain near 4} -40 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 520 0 0 {name=MD
W=8
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 340 550 0 1 {name=l45 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 300 520 0 0 {name=l46 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 340 490 0 1 {name=l47 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 340 520 0 1 {name=l48 sig_type=std_logic lab=VDDA}
T {master diode, two 5 uA units} 280 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 520 0 0 {name=MX
W=8
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 660 550 0 1 {name=l49 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 620 520 0 0 {name=l50 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 660 490 0 1 {name=l51 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 660 520 0 1 {name=l52 sig_type=std_logic lab=VDDA}
T {two units into RB} 600 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 520 0 0 {name=RB W=1 L=187 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 490 0 1 {name=l53 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 960 550 0 1 {name=l54 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 940 520 0 0 {name=l55 sig_type=std_logic lab=VSSA}
T {60 kOhm, 10 uA = VREF/2/RB} 920 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 520 0 0 {name=MIB_OTA1
W=8
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1300 550 0 1 {name=l56 sig_type=std_logic lab=IB_OTA1}
C {devices/lab_pin.sym} 1260 520 0 0 {name=l57 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1300 490 0 1 {name=l58 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1300 520 0 1 {name=l59 sig_type=std_logic lab=VDDA}
T {10 uA, own instance for mismatch} 1240 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 520 0 0 {name=MIB_OTA2
W=8
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l60 sig_type=std_logic lab=IB_OTA2}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l61 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1620 490 0 1 {name=l62 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1620 520 0 1 {name=l63 sig_type=std_logic lab=VDDA}
T {10 uA, own instance for mismatch} 1560 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=MIB_C1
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
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l64 sig_type=std_logic lab=IB_C1}
C {devices/lab_pin.sym} -20 780 0 0 {name=l65 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 750 0 1 {name=l66 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 780 0 1 {name=l67 sig_type=std_logic lab=VDDA}
T {5 uA, own instance for mismatch} -40 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 780 0 0 {name=MIB_C2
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
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 340 810 0 1 {name=l68 sig_type=std_logic lab=IB_C2}
C {devices/lab_pin.sym} 300 780 0 0 {name=l69 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 340 750 0 1 {name=l70 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 340 780 0 1 {name=l71 sig_type=std_logic lab=VDDA}
T {5 uA, own instance for mismatch} 280 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 780 0 0 {name=MIB_C3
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
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 660 810 0 1 {name=l72 sig_type=std_logic lab=IB_C3}
C {devices/lab_pin.sym} 620 780 0 0 {name=l73 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 660 750 0 1 {name=l74 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 660 780 0 1 {name=l75 sig_type=std_logic lab=VDDA}
T {5 uA, own instance for mismatch} 600 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 780 0 0 {name=MIB_C4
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
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 980 810 0 1 {name=l76 sig_type=std_logic lab=IB_C4}
C {devices/lab_pin.sym} 940 780 0 0 {name=l77 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 980 750 0 1 {name=l78 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 980 780 0 1 {name=l79 sig_type=std_logic lab=VDDA}
T {5 uA, own instance for mismatch} 920 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 780 0 0 {name=MIB_C5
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
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1300 810 0 1 {name=l80 sig_type=std_logic lab=IB_C5}
C {devices/lab_pin.sym} 1260 780 0 0 {name=l81 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1300 750 0 1 {name=l82 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1300 780 0 1 {name=l83 sig_type=std_logic lab=VDDA}
T {5 uA, own instance for mismatch} 1240 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 780 0 0 {name=MIB_C6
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
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1620 810 0 1 {name=l84 sig_type=std_logic lab=IB_C6}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l85 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l86 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1620 780 0 1 {name=l87 sig_type=std_logic lab=VDDA}
T {5 uA, own instance for mismatch} 1560 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=MIB_C7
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
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l88 sig_type=std_logic lab=IB_C7}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l89 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l90 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l91 sig_type=std_logic lab=VDDA}
T {5 uA, own instance for mismatch} -40 1090 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 1040 0 0 {name=CW_PB m=1 value=20f}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l92 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l93 sig_type=std_logic lab=VSSA}
T {wire estimate} 280 1090 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 1040 0 0 {name=CW_PT m=1 value=5f}
C {devices/lab_pin.sym} 640 1010 0 1 {name=l94 sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} 640 1070 0 1 {name=l95 sig_type=std_logic lab=VSSA}
T {wire estimate} 600 1090 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 1040 0 0 {name=CW_VHALF m=1 value=10f}
C {devices/lab_pin.sym} 960 1010 0 1 {name=l96 sig_type=std_logic lab=VHALF}
C {devices/lab_pin.sym} 960 1070 0 1 {name=l97 sig_type=std_logic lab=VSSA}
T {wire estimate} 920 1090 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 1040 0 0 {name=CW_X m=1 value=2f}
C {devices/lab_pin.sym} 1280 1010 0 1 {name=l98 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1280 1070 0 1 {name=l99 sig_type=std_logic lab=VSSA}
T {wire estimate} 1240 1090 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1040 0 0 {name=CW_IB_OTA1 m=1 value=10f}
C {devices/lab_pin.sym} 1600 1010 0 1 {name=l100 sig_type=std_logic lab=IB_OTA1}
C {devices/lab_pin.sym} 1600 1070 0 1 {name=l101 sig_type=std_logic lab=VSSA}
T {wire estimate} 1560 1090 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1300 0 0 {name=CW_IB_OTA2 m=1 value=10f}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l102 sig_type=std_logic lab=IB_OTA2}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l103 sig_type=std_logic lab=VSSA}
T {wire estimate} -40 1350 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 1300 0 0 {name=CW_IB_C1 m=1 value=10f}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l104 sig_type=std_logic lab=IB_C1}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l105 sig_type=std_logic lab=VSSA}
T {wire estimate} 280 1350 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 1300 0 0 {name=CW_IB_C2 m=1 value=10f}
C {devices/lab_pin.sym} 640 1270 0 1 {name=l106 sig_type=std_logic lab=IB_C2}
C {devices/lab_pin.sym} 640 1330 0 1 {name=l107 sig_type=std_logic lab=VSSA}
T {wire estimate} 600 1350 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 1300 0 0 {name=CW_IB_C3 m=1 value=10f}
C {devices/lab_pin.sym} 960 1270 0 1 {name=l108 sig_type=std_logic lab=IB_C3}
C {devices/lab_pin.sym} 960 1330 0 1 {name=l109 sig_type=std_logic lab=VSSA}
T {wire estimate} 920 1350 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 1300 0 0 {name=CW_IB_C4 m=1 value=10f}
C {devices/lab_pin.sym} 1280 1270 0 1 {name=l110 sig_type=std_logic lab=IB_C4}
C {devices/lab_pin.sym} 1280 1330 0 1 {name=l111 sig_type=std_logic lab=VSSA}
T {wire estimate} 1240 1350 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1300 0 0 {name=CW_IB_C5 m=1 value=10f}
C {devices/lab_pin.sym} 1600 1270 0 1 {name=l112 sig_type=std_logic lab=IB_C5}
C {devices/lab_pin.sym} 1600 1330 0 1 {name=l113 sig_type=std_logic lab=VSSA}
T {wire estimate} 1560 1350 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1560 0 0 {name=CW_IB_C6 m=1 value=10f}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l114 sig_type=std_logic lab=IB_C6}
C {devices/lab_pin.sym} 0 1590 0 1 {name=l115 sig_type=std_logic lab=VSSA}
T {wire estimate} -40 1610 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 1560 0 0 {name=CW_IB_C7 m=1 value=10f}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l116 sig_type=std_logic lab=IB_C7}
C {devices/lab_pin.sym} 320 1590 0 1 {name=l117 sig_type=std_logic lab=VSSA}
T {wire estimate} 280 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 -260 0 0 {name=RH3 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -290 0 1 {name=l118 sig_type=std_logic lab=VQ}
C {devices/lab_pin.sym} 960 -230 0 1 {name=l119 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 940 -260 0 0 {name=l120 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 -260 0 0 {name=CQ model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -290 0 1 {name=l121 sig_type=std_logic lab=VQ}
C {devices/lab_pin.sym} 1280 -230 0 1 {name=l122 sig_type=std_logic lab=VSSA}
T {same as CH} 1240 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 -260 0 0 {name=CW_VQ
m=1
value=10f}
C {devices/lab_pin.sym} 1600 -290 0 1 {name=l123 sig_type=std_logic lab=VQ}
C {devices/lab_pin.sym} 1600 -230 0 1 {name=l124 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 640 -260 0 0 {name=RH4 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 -290 0 1 {name=l125 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 640 -230 0 1 {name=l126 sig_type=std_logic lab=VH3}
C {devices/lab_pin.sym} 620 -260 0 0 {name=l127 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1920 -260 0 0 {name=RNF W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 -290 0 1 {name=l128 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1920 -230 0 1 {name=l129 sig_type=std_logic lab=NF}
C {devices/lab_pin.sym} 1900 -260 0 0 {name=l130 sig_type=std_logic lab=VSSA}
T {NG filtered for the reference drivers' pull-up, 60 kHz with CNF} 1880 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 -260 0 0 {name=CNF model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -290 0 1 {name=l131 sig_type=std_logic lab=NF}
C {devices/lab_pin.sym} 2240 -230 0 1 {name=l132 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 2560 -260 0 0 {name=CW_NF
m=1
value=20f}
C {devices/lab_pin.sym} 2560 -290 0 1 {name=l133 sig_type=std_logic lab=NF}
C {devices/lab_pin.sym} 2560 -230 0 1 {name=l134 sig_type=std_logic lab=VSSA}
T {wire estimate, to both drivers} 2520 -210 0 0 0.2 0.2 {}
