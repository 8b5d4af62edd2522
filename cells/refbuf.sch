v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=SENSE}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=REF}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=PB}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=NF}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=VC}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=VDDA}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MTAIL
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
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {10 uA tail from PB, which tracks VDDA far better than PT} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=MA
W=20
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
W=20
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
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=TAIL}
T {same as MA} 600 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 0 0 0 {name=MLA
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
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 sig_type=std_logic lab=DIODE}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=DIODE}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 sig_type=std_logic lab=VSSA}
T {lvt, so the pair keeps its drain room at 0.3 V input} 920 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 0 0 0 {name=MLB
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
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=DIODE}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CC model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l21 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l22 sig_type=std_logic lab=CZ}
T {Miller, 0.5 pF} 1560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 0 0 0 {name=RZ W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l23 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l24 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l25 sig_type=std_logic lab=VSSA}
T {25 kOhm puts a zero near the output pole for phase margin} 1880 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 0 0 0 {name=MO
W=10
L=0.5
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l26 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l27 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l28 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l29 sig_type=std_logic lab=VSSA}
T {shunt sink, its gm and the loop gain at 300 kHz set the output impedance} 2200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MSRC
W=10
L=1
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l30 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 260 0 0 {name=l31 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 230 0 1 {name=l32 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 260 0 1 {name=l33 sig_type=std_logic lab=VDDA}
T {about 120 uA at tt, W/L 200 for 0.18 V saturation in the 0.42 V above VREFP} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 260 0 0 {name=CL model=cap_mim_m3_1 W=30 L=30 MF=20 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l34 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 320 290 0 1 {name=l35 sig_type=std_logic lab=VSSA}
T {36 pF decoupling for the DAC edges} 280 310 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 260 0 0 {name=CW_OUT
m=1
value=20f}
C {devices/lab_pin.sym} 640 230 0 1 {name=l36 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 640 290 0 1 {name=l37 sig_type=std_logic lab=VSSA}
T {wire estimate} 600 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 260 0 0 {name=MND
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
C {devices/lab_pin.sym} 980 230 0 1 {name=l38 sig_type=std_logic lab=DC}
C {devices/lab_pin.sym} 940 260 0 0 {name=l39 sig_type=std_logic lab=NF}
C {devices/lab_pin.sym} 980 290 0 1 {name=l40 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 980 260 0 1 {name=l41 sig_type=std_logic lab=VSSA}
T {copy of the bias core's degenerated sink, 10 uA} 920 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 260 0 0 {name=RSD W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l42 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l43 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l44 sig_type=std_logic lab=VSSA}
T {as RS in the bias core} 1240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 260 0 0 {name=MNDC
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
C {devices/lab_pin.sym} 1620 230 0 1 {name=l45 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l46 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l47 sig_type=std_logic lab=DC}
C {devices/lab_pin.sym} 1620 260 0 1 {name=l48 sig_type=std_logic lab=VSSA}
T {cascode on VREF, so the sink current does not follow PD and VDDA} 1560 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 260 0 0 {name=MPD
W=10
L=1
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
C {devices/lab_pin.sym} 1940 290 0 1 {name=l49 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1900 260 0 0 {name=l50 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1940 230 0 1 {name=l51 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1940 260 0 1 {name=l52 sig_type=std_logic lab=VDDA}
T {one twentieth of MSRC} 1880 310 0 0 0.2 0.2 {}
C {devices/capa.sym} 2240 260 0 0 {name=CW_PD
m=1
value=5f}
C {devices/lab_pin.sym} 2240 230 0 1 {name=l53 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2240 290 0 1 {name=l54 sig_type=std_logic lab=VSSA}
T {wire estimate} 2200 310 0 0 0.2 0.2 {}
