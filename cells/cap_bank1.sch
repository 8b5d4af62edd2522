v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=T0}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=T1}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=T2}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=T3}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VDDA}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CFIX model=cap_mim_m3_1 W=10.81 L=91.98 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=B}
T {19 units, 2.657 pF at code 6 with the switched part} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CU0 model=cap_mim_m3_1 W=2.416 L=20.56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l3 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 400 30 0 0 {name=l4 sig_type=std_logic lab=B}
T {unit 106 fF, each cap has the perimeter to area of its cap_bank2 twin} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MN0 W=0.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l5 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 780 0 0 0 {name=l6 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 820 30 0 1 {name=l7 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 820 0 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {scaled with the unit count} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MP0 W=1.2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l9 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {twice MN0 for the PMOS mobility} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MNS0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l13 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l14 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l15 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l16 sig_type=std_logic lab=VSSA}
T {minimum, shorts an idle unit so its plate never floats} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MPS0 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l17 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l19 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {minimum, pairs with MNS0} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MIN0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l21 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 20 330 0 1 {name=l23 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 300 0 1 {name=l24 sig_type=std_logic lab=VSSA}
T {minimum, bit inverter} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MIP0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 1 {name=l25 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 380 300 0 0 {name=l26 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 420 270 0 1 {name=l27 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 420 300 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {minimum, pairs with MIN0} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CU1 model=cap_mim_m3_1 W=3.451 L=29.37 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 0 {name=l29 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 800 330 0 0 {name=l30 sig_type=std_logic lab=B}
T {2 units} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l31 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l32 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l33 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l34 sig_type=std_logic lab=VSSA}
T {scaled with the unit count} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 300 0 0 {name=MP1 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l35 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l36 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l37 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l38 sig_type=std_logic lab=VDDA}
T {twice MN1 for the PMOS mobility} 1660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 300 0 0 {name=MNS1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l39 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l40 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l41 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l42 sig_type=std_logic lab=VSSA}
T {minimum, shorts an idle unit so its plate never floats} 2060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MPS1 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l43 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l44 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 20 570 0 1 {name=l45 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 600 0 1 {name=l46 sig_type=std_logic lab=VDDA}
T {minimum, pairs with MNS1} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MIN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l47 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l48 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 420 630 0 1 {name=l49 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 420 600 0 1 {name=l50 sig_type=std_logic lab=VSSA}
T {minimum, bit inverter} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MIP1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 1 {name=l51 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 780 600 0 0 {name=l52 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 820 570 0 1 {name=l53 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 820 600 0 1 {name=l54 sig_type=std_logic lab=VDDA}
T {minimum, pairs with MIN1} 860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=CU2 model=cap_mim_m3_1 W=4.914 L=41.82 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l55 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l56 sig_type=std_logic lab=B}
T {4 units} 1260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 0 {name=MN2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l57 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l58 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l59 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l60 sig_type=std_logic lab=VSSA}
T {scaled with the unit count} 1660 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 600 0 0 {name=MP2 W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l61 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l62 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l63 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l64 sig_type=std_logic lab=VDDA}
T {twice MN2 for the PMOS mobility} 2060 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MNS2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l65 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} -20 900 0 0 {name=l66 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 20 930 0 1 {name=l67 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 900 0 1 {name=l68 sig_type=std_logic lab=VSSA}
T {minimum, shorts an idle unit so its plate never floats} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=MPS2 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 1 {name=l69 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 380 900 0 0 {name=l70 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 420 870 0 1 {name=l71 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 420 900 0 1 {name=l72 sig_type=std_logic lab=VDDA}
T {minimum, pairs with MNS2} 460 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MIN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l73 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 780 900 0 0 {name=l74 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 820 930 0 1 {name=l75 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 820 900 0 1 {name=l76 sig_type=std_logic lab=VSSA}
T {minimum, bit inverter} 860 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MIP2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l77 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l78 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l79 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l80 sig_type=std_logic lab=VDDA}
T {minimum, pairs with MIN2} 1260 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 900 0 0 {name=CU3 model=cap_mim_m3_1 W=6.984 L=59.43 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l81 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l82 sig_type=std_logic lab=B}
T {8 units} 1660 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 900 0 0 {name=MN3 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l83 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l84 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l85 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l86 sig_type=std_logic lab=VSSA}
T {on switch, lvt for the 0.9 V summing node} 2060 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MP3 W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l87 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l88 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l89 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l90 sig_type=std_logic lab=VDDA}
T {twice MN3 for the PMOS mobility} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=MNS3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l91 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l92 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l93 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l94 sig_type=std_logic lab=VSSA}
T {minimum, shorts an idle unit so its plate never floats} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1200 0 0 {name=MPS3 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l95 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l96 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l97 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l98 sig_type=std_logic lab=VDDA}
T {minimum, pairs with MNS3} 860 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MIN3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l99 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l100 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l101 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l102 sig_type=std_logic lab=VSSA}
T {minimum, bit inverter} 1260 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MIP3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l103 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l104 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l105 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l106 sig_type=std_logic lab=VDDA}
T {minimum, pairs with MIN3} 1660 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1200 0 0 {name=CWA m=1 value=10f}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=l107 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=l108 sig_type=std_logic lab=VSSA}
T {wire estimate, 100 um} 2060 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1500 0 0 {name=CWB m=1 value=10f}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l109 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l110 sig_type=std_logic lab=VSSA}
T {wire estimate, 100 um} 60 1540 0 0 0.2 0.2 {}
