v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -800 0 0 {name=p1 lab=D1}
C {devices/ipin.sym} -600 -760 0 0 {name=p2 lab=D2}
C {devices/ipin.sym} -600 -720 0 0 {name=p3 lab=D3}
C {devices/ipin.sym} -600 -680 0 0 {name=p4 lab=D4}
C {devices/ipin.sym} -600 -640 0 0 {name=p5 lab=D5}
C {devices/ipin.sym} -600 -600 0 0 {name=p6 lab=D6}
C {devices/ipin.sym} -600 -560 0 0 {name=p7 lab=D7}
C {devices/ipin.sym} -600 -520 0 0 {name=p8 lab=DB1}
C {devices/ipin.sym} -600 -480 0 0 {name=p9 lab=DB2}
C {devices/ipin.sym} -600 -440 0 0 {name=p10 lab=DB3}
C {devices/ipin.sym} -600 -400 0 0 {name=p11 lab=DB4}
C {devices/ipin.sym} -600 -360 0 0 {name=p12 lab=DB5}
C {devices/ipin.sym} -600 -320 0 0 {name=p13 lab=DB6}
C {devices/ipin.sym} -600 -280 0 0 {name=p14 lab=DB7}
C {devices/iopin.sym} -600 -240 0 0 {name=p15 lab=VREFP}
C {devices/iopin.sym} -600 -200 0 0 {name=p16 lab=VREFN}
C {devices/iopin.sym} -600 -160 0 0 {name=p17 lab=OUTP}
C {devices/iopin.sym} -600 -120 0 0 {name=p18 lab=OUTN}
C {devices/iopin.sym} -600 -80 0 0 {name=p19 lab=VDDA}
C {devices/iopin.sym} -600 -40 0 0 {name=p20 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MRPN1
W=12
L=0.15
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l1 sig_type=std_logic lab=RP1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l2 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l3 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l4 sig_type=std_logic lab=VSSA}
T {lvt W=12: 0.16 k at VREFN, 0.06% of the unit, so the VDDA gate level hardly moves it} 1260 -10 0 0 0.2 0.2 {}
T {W=12, well on VREFP: gate at VSSA and body on VREFP, nothing from VDDA} 1260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MRPP1
W=12
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l5 sig_type=std_logic lab=RP1}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l6 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l7 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l8 sig_type=std_logic lab=VREFP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 0 0 0 {name=MRNN1
W=12
L=0.15
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l9 sig_type=std_logic lab=RN1}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l10 sig_type=std_logic lab=DB1}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l11 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l12 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=MRNP1
W=12
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -170 0 0 {name=l13 sig_type=std_logic lab=RN1}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l14 sig_type=std_logic lab=DB1}
C {devices/lab_pin.sym} 1720 -230 0 0 {name=l15 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 1720 -200 0 0 {name=l16 sig_type=std_logic lab=VREFP}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=RUP1
W=0.35
L=290.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l17 sig_type=std_logic lab=RP1}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l18 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l19 sig_type=std_logic lab=VSSA}
T {W=0.35 L=290.4: 290.5 k with the switch, 0.2% is enough after first-order shaping} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 300 0 0 {name=RUN1
W=0.35
L=290.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l20 sig_type=std_logic lab=RN1}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l21 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l22 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 1200 500 0 0 {name=CWD1
m=1
value=5f}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l23 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l24 sig_type=std_logic lab=VSSA}
T {wire estimate 50 um} 1230 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 1350 500 0 0 {name=CWDB1
m=1
value=5f}
C {devices/lab_pin.sym} 1350 470 0 0 {name=l25 sig_type=std_logic lab=DB1}
C {devices/lab_pin.sym} 1350 530 0 0 {name=l26 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=MRPN2
W=12
L=0.15
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l27 sig_type=std_logic lab=RP2}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l28 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l29 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l30 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=MRPP2
W=12
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -170 0 0 {name=l31 sig_type=std_logic lab=RP2}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l32 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 2420 -230 0 0 {name=l33 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l34 sig_type=std_logic lab=VREFP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 0 0 0 {name=MRNN2
W=12
L=0.15
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 -30 0 0 {name=l35 sig_type=std_logic lab=RN2}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l36 sig_type=std_logic lab=DB2}
C {devices/lab_pin.sym} 2920 30 0 0 {name=l37 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l38 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -200 0 0 {name=MRNP2
W=12
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 -170 0 0 {name=l39 sig_type=std_logic lab=RN2}
C {devices/lab_pin.sym} 2880 -200 0 0 {name=l40 sig_type=std_logic lab=DB2}
C {devices/lab_pin.sym} 2920 -230 0 0 {name=l41 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 2920 -200 0 0 {name=l42 sig_type=std_logic lab=VREFP}
C {sky130_fd_pr/res_high_po.sym} 2400 300 0 0 {name=RUP2
W=0.35
L=290.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l43 sig_type=std_logic lab=RP2}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l44 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l45 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2900 300 0 0 {name=RUN2
W=0.35
L=290.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2900 270 0 0 {name=l46 sig_type=std_logic lab=RN2}
C {devices/lab_pin.sym} 2900 330 0 0 {name=l47 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2880 300 0 0 {name=l48 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 2400 500 0 0 {name=CWD2
m=1
value=5f}
C {devices/lab_pin.sym} 2400 470 0 0 {name=l49 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 2400 530 0 0 {name=l50 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 2550 500 0 0 {name=CWDB2
m=1
value=5f}
C {devices/lab_pin.sym} 2550 470 0 0 {name=l51 sig_type=std_logic lab=DB2}
C {devices/lab_pin.sym} 2550 530 0 0 {name=l52 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 0 0 0 {name=MRPN3
W=12
L=0.15
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l53 sig_type=std_logic lab=RP3}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l54 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l55 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l56 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -200 0 0 {name=MRPP3
W=12
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -170 0 0 {name=l57 sig_type=std_logic lab=RP3}
C {devices/lab_pin.sym} 3580 -200 0 0 {name=l58 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 3620 -230 0 0 {name=l59 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 3620 -200 0 0 {name=l60 sig_type=std_logic lab=VREFP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4100 0 0 0 {name=MRNN3
W=12
L=0.15
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4120 -30 0 0 {name=l61 sig_type=std_logic lab=RN3}
C {devices/lab_pin.sym} 4080 0 0 0 {name=l62 sig_type=std_logic lab=DB3}
C {devices/lab_pin.sym} 4120 30 0 0 {name=l63 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 4120 0 0 0 {name=l64 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -200 0 0 {name=MRNP3
W=12
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4120 -170 0 0 {name=l65 sig_type=std_logic lab=RN3}
C {devices/lab_pin.sym} 4080 -200 0 0 {name=l66 sig_type=std_logic lab=DB3}
C {devices/lab_pin.sym} 4120 -230 0 0 {name=l67 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 4120 -200 0 0 {name=l68 sig_type=std_logic lab=VREFP}
C {sky130_fd_pr/res_high_po.sym} 3600 300 0 0 {name=RUP3
W=0.35
L=290.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3600 270 0 0 {name=l69 sig_type=std_logic lab=RP3}
C {devices/lab_pin.sym} 3600 330 0 0 {name=l70 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 3580 300 0 0 {name=l71 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 4100 300 0 0 {name=RUN3
W=0.35
L=290.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4100 270 0 0 {name=l72 sig_type=std_logic lab=RN3}
C {devices/lab_pin.sym} 4100 330 0 0 {name=l73 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 4080 300 0 0 {name=l74 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 3600 500 0 0 {name=CWD3
m=1
value=5f}
C {devices/lab_pin.sym} 3600 470 0 0 {name=l75 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 3600 530 0 0 {name=l76 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 3750 500 0 0 {name=CWDB3
m=1
value=5f}
C {devices/lab_pin.sym} 3750 470 0 0 {name=l77 sig_type=std_logic lab=DB3}
C {devices/lab_pin.sym} 3750 530 0 0 {name=l78 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 0 0 0 {name=MRPN4
W=12
L=0.15
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4820 -30 0 0 {name=l79 sig_type=std_logic lab=RP4}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l80 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 4820 30 0 0 {name=l81 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 4820 0 0 0 {name=l82 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -200 0 0 {name=MRPP4
W=12
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4820 -170 0 0 {name=l83 sig_type=std_logic lab=RP4}
C {devices/lab_pin.sym} 4780 -200 0 0 {name=l84 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 4820 -230 0 0 {name=l85 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 4820 -200 0 0 {name=l86 sig_type=std_logic lab=VREFP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5300 0 0 0 {name=MRNN4
W=12
L=0.15
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5320 -30 0 0 {name=l87 sig_type=std_logic lab=RN4}
C {devices/lab_pin.sym} 5280 0 0 0 {name=l88 sig_type=std_logic lab=DB4}
C {devices/lab_pin.sym} 5320 30 0 0 {name=l89 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 5320 0 0 0 {name=l90 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 5300 -200 0 0 {name=MRNP4
W=12
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5320 -170 0 0 {name=l91 sig_type=std_logic lab=RN4}
C {devices/lab_pin.sym} 5280 -200 0 0 {name=l92 sig_type=std_logic lab=DB4}
C {devices/lab_pin.sym} 5320 -230 0 0 {name=l93 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 5320 -200 0 0 {name=l94 sig_type=std_logic lab=VREFP}
C {sky130_fd_pr/res_high_po.sym} 4800 300 0 0 {name=RUP4
W=0.35
L=290.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4800 270 0 0 {name=l95 sig_type=std_logic lab=RP4}
C {devices/lab_pin.sym} 4800 330 0 0 {name=l96 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 4780 300 0 0 {name=l97 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 5300 300 0 0 {name=RUN4
W=0.35
L=290.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5300 270 0 0 {name=l98 sig_type=std_logic lab=RN4}
C {devices/lab_pin.sym} 5300 330 0 0 {name=l99 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 5280 300 0 0 {name=l100 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 4800 500 0 0 {name=CWD4
m=1
value=5f}
C {devices/lab_pin.sym} 4800 470 0 0 {name=l101 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 4800 530 0 0 {name=l102 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 4950 500 0 0 {name=CWDB4
m=1
value=5f}
C {devices/lab_pin.sym} 4950 470 0 0 {name=l103 sig_type=std_logic lab=DB4}
C {devices/lab_pin.sym} 4950 530 0 0 {name=l104 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6000 0 0 0 {name=MRPN5
W=12
L=0.15
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 6020 -30 0 0 {name=l105 sig_type=std_logic lab=RP5}
C {devices/lab_pin.sym} 5980 0 0 0 {name=l106 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 6020 30 0 0 {name=l107 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 6020 0 0 0 {name=l108 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 6000 -200 0 0 {name=MRPP5
W=12
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 6020 -170 0 0 {name=l109 sig_type=std_logic lab=RP5}
C {devices/lab_pin.sym} 5980 -200 0 0 {name=l110 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 6020 -230 0 0 {name=l111 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 6020 -200 0 0 {name=l112 sig_type=std_logic lab=VREFP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6500 0 0 0 {name=MRNN5
W=12
L=0.15
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 6520 -30 0 0 {name=l113 sig_type=std_logic lab=RN5}
C {devices/lab_pin.sym} 6480 0 0 0 {name=l114 sig_type=std_logic lab=DB5}
C {devices/lab_pin.sym} 6520 30 0 0 {name=l115 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 6520 0 0 0 {name=l116 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 6500 -200 0 0 {name=MRNP5
W=12
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 6520 -170 0 0 {name=l117 sig_type=std_logic lab=RN5}
C {devices/lab_pin.sym} 6480 -200 0 0 {name=l118 sig_type=std_logic lab=DB5}
C {devices/lab_pin.sym} 6520 -230 0 0 {name=l119 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 6520 -200 0 0 {name=l120 sig_type=std_logic lab=VREFP}
C {sky130_fd_pr/res_high_po.sym} 6000 300 0 0 {name=RUP5
W=0.35
L=290.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6000 270 0 0 {name=l121 sig_type=std_logic lab=RP5}
C {devices/lab_pin.sym} 6000 330 0 0 {name=l122 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 5980 300 0 0 {name=l123 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 6500 300 0 0 {name=RUN5
W=0.35
L=290.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6500 270 0 0 {name=l124 sig_type=std_logic lab=RN5}
C {devices/lab_pin.sym} 6500 330 0 0 {name=l125 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 6480 300 0 0 {name=l126 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 6000 500 0 0 {name=CWD5
m=1
value=5f}
C {devices/lab_pin.sym} 6000 470 0 0 {name=l127 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 6000 530 0 0 {name=l128 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 6150 500 0 0 {name=CWDB5
m=1
value=5f}
C {devices/lab_pin.sym} 6150 470 0 0 {name=l129 sig_type=std_logic lab=DB5}
C {devices/lab_pin.sym} 6150 530 0 0 {name=l130 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7200 0 0 0 {name=MRPN6
W=12
L=0.15
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 7220 -30 0 0 {name=l131 sig_type=std_logic lab=RP6}
C {devices/lab_pin.sym} 7180 0 0 0 {name=l132 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 7220 30 0 0 {name=l133 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 7220 0 0 0 {name=l134 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 7200 -200 0 0 {name=MRPP6
W=12
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 7220 -170 0 0 {name=l135 sig_type=std_logic lab=RP6}
C {devices/lab_pin.sym} 7180 -200 0 0 {name=l136 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 7220 -230 0 0 {name=l137 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 7220 -200 0 0 {name=l138 sig_type=std_logic lab=VREFP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7700 0 0 0 {name=MRNN6
W=12
L=0.15
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 7720 -30 0 0 {name=l139 sig_type=std_logic lab=RN6}
C {devices/lab_pin.sym} 7680 0 0 0 {name=l140 sig_type=std_logic lab=DB6}
C {devices/lab_pin.sym} 7720 30 0 0 {name=l141 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 7720 0 0 0 {name=l142 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 7700 -200 0 0 {name=MRNP6
W=12
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 7720 -170 0 0 {name=l143 sig_type=std_logic lab=RN6}
C {devices/lab_pin.sym} 7680 -200 0 0 {name=l144 sig_type=std_logic lab=DB6}
C {devices/lab_pin.sym} 7720 -230 0 0 {name=l145 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 7720 -200 0 0 {name=l146 sig_type=std_logic lab=VREFP}
C {sky130_fd_pr/res_high_po.sym} 7200 300 0 0 {name=RUP6
W=0.35
L=290.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 7200 270 0 0 {name=l147 sig_type=std_logic lab=RP6}
C {devices/lab_pin.sym} 7200 330 0 0 {name=l148 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 7180 300 0 0 {name=l149 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 7700 300 0 0 {name=RUN6
W=0.35
L=290.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 7700 270 0 0 {name=l150 sig_type=std_logic lab=RN6}
C {devices/lab_pin.sym} 7700 330 0 0 {name=l151 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 7680 300 0 0 {name=l152 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 7200 500 0 0 {name=CWD6
m=1
value=5f}
C {devices/lab_pin.sym} 7200 470 0 0 {name=l153 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 7200 530 0 0 {name=l154 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 7350 500 0 0 {name=CWDB6
m=1
value=5f}
C {devices/lab_pin.sym} 7350 470 0 0 {name=l155 sig_type=std_logic lab=DB6}
C {devices/lab_pin.sym} 7350 530 0 0 {name=l156 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8400 0 0 0 {name=MRPN7
W=12
L=0.15
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 8420 -30 0 0 {name=l157 sig_type=std_logic lab=RP7}
C {devices/lab_pin.sym} 8380 0 0 0 {name=l158 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} 8420 30 0 0 {name=l159 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 8420 0 0 0 {name=l160 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 8400 -200 0 0 {name=MRPP7
W=12
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 8420 -170 0 0 {name=l161 sig_type=std_logic lab=RP7}
C {devices/lab_pin.sym} 8380 -200 0 0 {name=l162 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} 8420 -230 0 0 {name=l163 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 8420 -200 0 0 {name=l164 sig_type=std_logic lab=VREFP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8900 0 0 0 {name=MRNN7
W=12
L=0.15
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 8920 -30 0 0 {name=l165 sig_type=std_logic lab=RN7}
C {devices/lab_pin.sym} 8880 0 0 0 {name=l166 sig_type=std_logic lab=DB7}
C {devices/lab_pin.sym} 8920 30 0 0 {name=l167 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 8920 0 0 0 {name=l168 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 8900 -200 0 0 {name=MRNP7
W=12
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 8920 -170 0 0 {name=l169 sig_type=std_logic lab=RN7}
C {devices/lab_pin.sym} 8880 -200 0 0 {name=l170 sig_type=std_logic lab=DB7}
C {devices/lab_pin.sym} 8920 -230 0 0 {name=l171 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 8920 -200 0 0 {name=l172 sig_type=std_logic lab=VREFP}
C {sky130_fd_pr/res_high_po.sym} 8400 300 0 0 {name=RUP7
W=0.35
L=290.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 8400 270 0 0 {name=l173 sig_type=std_logic lab=RP7}
C {devices/lab_pin.sym} 8400 330 0 0 {name=l174 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 8380 300 0 0 {name=l175 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 8900 300 0 0 {name=RUN7
W=0.35
L=290.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 8900 270 0 0 {name=l176 sig_type=std_logic lab=RN7}
C {devices/lab_pin.sym} 8900 330 0 0 {name=l177 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 8880 300 0 0 {name=l178 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 8400 500 0 0 {name=CWD7
m=1
value=5f}
C {devices/lab_pin.sym} 8400 470 0 0 {name=l179 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} 8400 530 0 0 {name=l180 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 8550 500 0 0 {name=CWDB7
m=1
value=5f}
C {devices/lab_pin.sym} 8550 470 0 0 {name=l181 sig_type=std_logic lab=DB7}
C {devices/lab_pin.sym} 8550 530 0 0 {name=l182 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} -400 900 0 0 {name=CWOUTP
m=1
value=20f}
C {devices/lab_pin.sym} -400 870 0 0 {name=l183 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -400 930 0 0 {name=l184 sig_type=std_logic lab=VSSA}
T {wire estimate 200 um across the array} -370 890 0 0 0.2 0.2 {}
C {devices/capa.sym} -250 900 0 0 {name=CWOUTN
m=1
value=20f}
C {devices/lab_pin.sym} -250 870 0 0 {name=l185 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -250 930 0 0 {name=l186 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} -100 900 0 0 {name=CWVREFP
m=1
value=20f}
C {devices/lab_pin.sym} -100 870 0 0 {name=l187 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} -100 930 0 0 {name=l188 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 50 900 0 0 {name=CWVREFN
m=1
value=20f}
C {devices/lab_pin.sym} 50 870 0 0 {name=l189 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 50 930 0 0 {name=l190 sig_type=std_logic lab=VSSA}
