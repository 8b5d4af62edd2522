v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -800 0 0 {name=p1 lab=D0}
C {devices/ipin.sym} -600 -760 0 0 {name=p2 lab=D1}
C {devices/ipin.sym} -600 -720 0 0 {name=p3 lab=D2}
C {devices/ipin.sym} -600 -680 0 0 {name=p4 lab=D3}
C {devices/ipin.sym} -600 -640 0 0 {name=p5 lab=D4}
C {devices/ipin.sym} -600 -600 0 0 {name=p6 lab=D5}
C {devices/ipin.sym} -600 -560 0 0 {name=p7 lab=D6}
C {devices/ipin.sym} -600 -520 0 0 {name=p8 lab=D7}
C {devices/ipin.sym} -600 -480 0 0 {name=p9 lab=DB0}
C {devices/ipin.sym} -600 -440 0 0 {name=p10 lab=DB1}
C {devices/ipin.sym} -600 -400 0 0 {name=p11 lab=DB2}
C {devices/ipin.sym} -600 -360 0 0 {name=p12 lab=DB3}
C {devices/ipin.sym} -600 -320 0 0 {name=p13 lab=DB4}
C {devices/ipin.sym} -600 -280 0 0 {name=p14 lab=DB5}
C {devices/ipin.sym} -600 -240 0 0 {name=p15 lab=DB6}
C {devices/ipin.sym} -600 -200 0 0 {name=p16 lab=DB7}
C {devices/ipin.sym} -600 -160 0 0 {name=p17 lab=PK0}
C {devices/ipin.sym} -600 -120 0 0 {name=p18 lab=PK1}
C {devices/ipin.sym} -600 -80 0 0 {name=p19 lab=PK2}
C {devices/ipin.sym} -600 -40 0 0 {name=p20 lab=PK3}
C {devices/ipin.sym} -600 0 0 0 {name=p21 lab=PK4}
C {devices/ipin.sym} -600 40 0 0 {name=p22 lab=PK5}
C {devices/ipin.sym} -600 80 0 0 {name=p23 lab=PK6}
C {devices/ipin.sym} -600 120 0 0 {name=p24 lab=PK7}
C {devices/ipin.sym} -600 160 0 0 {name=p25 lab=PKB0}
C {devices/ipin.sym} -600 200 0 0 {name=p26 lab=PKB1}
C {devices/ipin.sym} -600 240 0 0 {name=p27 lab=PKB2}
C {devices/ipin.sym} -600 280 0 0 {name=p28 lab=PKB3}
C {devices/ipin.sym} -600 320 0 0 {name=p29 lab=PKB4}
C {devices/ipin.sym} -600 360 0 0 {name=p30 lab=PKB5}
C {devices/ipin.sym} -600 400 0 0 {name=p31 lab=PKB6}
C {devices/ipin.sym} -600 440 0 0 {name=p32 lab=PKB7}
C {devices/iopin.sym} -600 480 0 0 {name=p33 lab=VREFP}
C {devices/iopin.sym} -600 520 0 0 {name=p34 lab=VREFN}
C {devices/iopin.sym} -600 560 0 0 {name=p35 lab=OUTP}
C {devices/iopin.sym} -600 600 0 0 {name=p36 lab=OUTN}
C {devices/iopin.sym} -600 640 0 0 {name=p37 lab=VDDA}
C {devices/iopin.sym} -600 680 0 0 {name=p38 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MRPN0
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=RP0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSSA}
T {W=4: 0.4 k at VREFN (0.9 k slow)} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MRPP0
W=12
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l5 sig_type=std_logic lab=RP0}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l7 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l8 sig_type=std_logic lab=VDDA}
T {W=12: 0.75 k at VREFP, only 0.6 V of drive} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MRNN0
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 sig_type=std_logic lab=RN0}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=DB0}
C {devices/lab_pin.sym} 520 30 0 0 {name=l11 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MRNP0
W=12
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l13 sig_type=std_logic lab=RN0}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l14 sig_type=std_logic lab=DB0}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l15 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l16 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RUP0
W=0.69
L=331.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l17 sig_type=std_logic lab=RP0}
C {devices/lab_pin.sym} 0 330 0 0 {name=l18 sig_type=std_logic lab=AP0}
C {devices/lab_pin.sym} -20 300 0 0 {name=l19 sig_type=std_logic lab=VSSA}
T {W=0.69 L=331.0: 157.5 k with the switches, WL 228 um2 for 0.14% per side} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 300 0 0 {name=RUN0
W=0.69
L=331.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 270 0 0 {name=l20 sig_type=std_logic lab=RN0}
C {devices/lab_pin.sym} 500 330 0 0 {name=l21 sig_type=std_logic lab=AN0}
C {devices/lab_pin.sym} 480 300 0 0 {name=l22 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=MNSP0
W=6
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 0 0 {name=l23 sig_type=std_logic lab=AP0}
C {devices/lab_pin.sym} -20 500 0 0 {name=l24 sig_type=std_logic lab=PKB0}
C {devices/lab_pin.sym} 20 530 0 0 {name=l25 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 20 500 0 0 {name=l26 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 500 0 0 {name=MPSP0
W=12
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 530 0 0 {name=l27 sig_type=std_logic lab=AP0}
C {devices/lab_pin.sym} 140 500 0 0 {name=l28 sig_type=std_logic lab=PK0}
C {devices/lab_pin.sym} 180 470 0 0 {name=l29 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 180 500 0 0 {name=l30 sig_type=std_logic lab=VDDA}
T {lvt n 6 p 12/0.35: regular devices are nearly off at 0.9 V in the slow corner} 0 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 500 0 0 {name=MNSN0
W=6
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 470 0 0 {name=l31 sig_type=std_logic lab=AN0}
C {devices/lab_pin.sym} 480 500 0 0 {name=l32 sig_type=std_logic lab=PKB0}
C {devices/lab_pin.sym} 520 530 0 0 {name=l33 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 520 500 0 0 {name=l34 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 500 0 0 {name=MPSN0
W=12
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 680 530 0 0 {name=l35 sig_type=std_logic lab=AN0}
C {devices/lab_pin.sym} 640 500 0 0 {name=l36 sig_type=std_logic lab=PK0}
C {devices/lab_pin.sym} 680 470 0 0 {name=l37 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 680 500 0 0 {name=l38 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 700 0 0 {name=MNDMP0
W=6
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 670 0 0 {name=l39 sig_type=std_logic lab=AP0}
C {devices/lab_pin.sym} -20 700 0 0 {name=l40 sig_type=std_logic lab=PK0}
C {devices/lab_pin.sym} 20 730 0 0 {name=l41 sig_type=std_logic lab=AN0}
C {devices/lab_pin.sym} 20 700 0 0 {name=l42 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 700 0 0 {name=MPDMP0
W=12
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 730 0 0 {name=l43 sig_type=std_logic lab=AP0}
C {devices/lab_pin.sym} 140 700 0 0 {name=l44 sig_type=std_logic lab=PKB0}
C {devices/lab_pin.sym} 180 670 0 0 {name=l45 sig_type=std_logic lab=AN0}
C {devices/lab_pin.sym} 180 700 0 0 {name=l46 sig_type=std_logic lab=VDDA}
T {same size as the steering pair so a parked unit sits at VCM} 0 750 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 900 0 0 {name=CWD0
m=1
value=5f}
C {devices/lab_pin.sym} 0 870 0 0 {name=l47 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 0 930 0 0 {name=l48 sig_type=std_logic lab=VSSA}
T {wire estimate 50 um} 30 890 0 0 0.2 0.2 {}
C {devices/capa.sym} 150 900 0 0 {name=CWDB0
m=1
value=5f}
C {devices/lab_pin.sym} 150 870 0 0 {name=l49 sig_type=std_logic lab=DB0}
C {devices/lab_pin.sym} 150 930 0 0 {name=l50 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 300 900 0 0 {name=CWPK0
m=1
value=5f}
C {devices/lab_pin.sym} 300 870 0 0 {name=l51 sig_type=std_logic lab=PK0}
C {devices/lab_pin.sym} 300 930 0 0 {name=l52 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 450 900 0 0 {name=CWPKB0
m=1
value=5f}
C {devices/lab_pin.sym} 450 870 0 0 {name=l53 sig_type=std_logic lab=PKB0}
C {devices/lab_pin.sym} 450 930 0 0 {name=l54 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MRPN1
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l55 sig_type=std_logic lab=RP1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l56 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l57 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l58 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MRPP1
W=12
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l59 sig_type=std_logic lab=RP1}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l60 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l61 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l62 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MRNN1
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l63 sig_type=std_logic lab=RN1}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l64 sig_type=std_logic lab=DB1}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l65 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l66 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=MRNP1
W=12
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -170 0 0 {name=l67 sig_type=std_logic lab=RN1}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l68 sig_type=std_logic lab=DB1}
C {devices/lab_pin.sym} 1720 -230 0 0 {name=l69 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 1720 -200 0 0 {name=l70 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=RUP1
W=0.69
L=331.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l71 sig_type=std_logic lab=RP1}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l72 sig_type=std_logic lab=AP1}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l73 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1700 300 0 0 {name=RUN1
W=0.69
L=331.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l74 sig_type=std_logic lab=RN1}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l75 sig_type=std_logic lab=AN1}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l76 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 500 0 0 {name=MNSP1
W=6
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l77 sig_type=std_logic lab=AP1}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l78 sig_type=std_logic lab=PKB1}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l79 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l80 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 500 0 0 {name=MPSP1
W=12
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 530 0 0 {name=l81 sig_type=std_logic lab=AP1}
C {devices/lab_pin.sym} 1340 500 0 0 {name=l82 sig_type=std_logic lab=PK1}
C {devices/lab_pin.sym} 1380 470 0 0 {name=l83 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l84 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 500 0 0 {name=MNSN1
W=6
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 470 0 0 {name=l85 sig_type=std_logic lab=AN1}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l86 sig_type=std_logic lab=PKB1}
C {devices/lab_pin.sym} 1720 530 0 0 {name=l87 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1720 500 0 0 {name=l88 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 500 0 0 {name=MPSN1
W=12
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 530 0 0 {name=l89 sig_type=std_logic lab=AN1}
C {devices/lab_pin.sym} 1840 500 0 0 {name=l90 sig_type=std_logic lab=PK1}
C {devices/lab_pin.sym} 1880 470 0 0 {name=l91 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1880 500 0 0 {name=l92 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 700 0 0 {name=MNDMP1
W=6
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l93 sig_type=std_logic lab=AP1}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l94 sig_type=std_logic lab=PK1}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l95 sig_type=std_logic lab=AN1}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l96 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 700 0 0 {name=MPDMP1
W=12
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 730 0 0 {name=l97 sig_type=std_logic lab=AP1}
C {devices/lab_pin.sym} 1340 700 0 0 {name=l98 sig_type=std_logic lab=PKB1}
C {devices/lab_pin.sym} 1380 670 0 0 {name=l99 sig_type=std_logic lab=AN1}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l100 sig_type=std_logic lab=VDDA}
C {devices/capa.sym} 1200 900 0 0 {name=CWD1
m=1
value=5f}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l101 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l102 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 1350 900 0 0 {name=CWDB1
m=1
value=5f}
C {devices/lab_pin.sym} 1350 870 0 0 {name=l103 sig_type=std_logic lab=DB1}
C {devices/lab_pin.sym} 1350 930 0 0 {name=l104 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 1500 900 0 0 {name=CWPK1
m=1
value=5f}
C {devices/lab_pin.sym} 1500 870 0 0 {name=l105 sig_type=std_logic lab=PK1}
C {devices/lab_pin.sym} 1500 930 0 0 {name=l106 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 1650 900 0 0 {name=CWPKB1
m=1
value=5f}
C {devices/lab_pin.sym} 1650 870 0 0 {name=l107 sig_type=std_logic lab=PKB1}
C {devices/lab_pin.sym} 1650 930 0 0 {name=l108 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MRPN2
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l109 sig_type=std_logic lab=RP2}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l110 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l111 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l112 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=MRPP2
W=12
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -170 0 0 {name=l113 sig_type=std_logic lab=RP2}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l114 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 2420 -230 0 0 {name=l115 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l116 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2900 0 0 0 {name=MRNN2
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 -30 0 0 {name=l117 sig_type=std_logic lab=RN2}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l118 sig_type=std_logic lab=DB2}
C {devices/lab_pin.sym} 2920 30 0 0 {name=l119 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l120 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -200 0 0 {name=MRNP2
W=12
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 -170 0 0 {name=l121 sig_type=std_logic lab=RN2}
C {devices/lab_pin.sym} 2880 -200 0 0 {name=l122 sig_type=std_logic lab=DB2}
C {devices/lab_pin.sym} 2920 -230 0 0 {name=l123 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 2920 -200 0 0 {name=l124 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/res_high_po.sym} 2400 300 0 0 {name=RUP2
W=0.69
L=331.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l125 sig_type=std_logic lab=RP2}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l126 sig_type=std_logic lab=AP2}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l127 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2900 300 0 0 {name=RUN2
W=0.69
L=331.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2900 270 0 0 {name=l128 sig_type=std_logic lab=RN2}
C {devices/lab_pin.sym} 2900 330 0 0 {name=l129 sig_type=std_logic lab=AN2}
C {devices/lab_pin.sym} 2880 300 0 0 {name=l130 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 500 0 0 {name=MNSP2
W=6
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 470 0 0 {name=l131 sig_type=std_logic lab=AP2}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l132 sig_type=std_logic lab=PKB2}
C {devices/lab_pin.sym} 2420 530 0 0 {name=l133 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2420 500 0 0 {name=l134 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 500 0 0 {name=MPSP2
W=12
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 530 0 0 {name=l135 sig_type=std_logic lab=AP2}
C {devices/lab_pin.sym} 2540 500 0 0 {name=l136 sig_type=std_logic lab=PK2}
C {devices/lab_pin.sym} 2580 470 0 0 {name=l137 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2580 500 0 0 {name=l138 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 500 0 0 {name=MNSN2
W=6
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 470 0 0 {name=l139 sig_type=std_logic lab=AN2}
C {devices/lab_pin.sym} 2880 500 0 0 {name=l140 sig_type=std_logic lab=PKB2}
C {devices/lab_pin.sym} 2920 530 0 0 {name=l141 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2920 500 0 0 {name=l142 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3060 500 0 0 {name=MPSN2
W=12
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 530 0 0 {name=l143 sig_type=std_logic lab=AN2}
C {devices/lab_pin.sym} 3040 500 0 0 {name=l144 sig_type=std_logic lab=PK2}
C {devices/lab_pin.sym} 3080 470 0 0 {name=l145 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 3080 500 0 0 {name=l146 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 700 0 0 {name=MNDMP2
W=6
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 670 0 0 {name=l147 sig_type=std_logic lab=AP2}
C {devices/lab_pin.sym} 2380 700 0 0 {name=l148 sig_type=std_logic lab=PK2}
C {devices/lab_pin.sym} 2420 730 0 0 {name=l149 sig_type=std_logic lab=AN2}
C {devices/lab_pin.sym} 2420 700 0 0 {name=l150 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 700 0 0 {name=MPDMP2
W=12
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 730 0 0 {name=l151 sig_type=std_logic lab=AP2}
C {devices/lab_pin.sym} 2540 700 0 0 {name=l152 sig_type=std_logic lab=PKB2}
C {devices/lab_pin.sym} 2580 670 0 0 {name=l153 sig_type=std_logic lab=AN2}
C {devices/lab_pin.sym} 2580 700 0 0 {name=l154 sig_type=std_logic lab=VDDA}
C {devices/capa.sym} 2400 900 0 0 {name=CWD2
m=1
value=5f}
C {devices/lab_pin.sym} 2400 870 0 0 {name=l155 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 2400 930 0 0 {name=l156 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 2550 900 0 0 {name=CWDB2
m=1
value=5f}
C {devices/lab_pin.sym} 2550 870 0 0 {name=l157 sig_type=std_logic lab=DB2}
C {devices/lab_pin.sym} 2550 930 0 0 {name=l158 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 2700 900 0 0 {name=CWPK2
m=1
value=5f}
C {devices/lab_pin.sym} 2700 870 0 0 {name=l159 sig_type=std_logic lab=PK2}
C {devices/lab_pin.sym} 2700 930 0 0 {name=l160 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 2850 900 0 0 {name=CWPKB2
m=1
value=5f}
C {devices/lab_pin.sym} 2850 870 0 0 {name=l161 sig_type=std_logic lab=PKB2}
C {devices/lab_pin.sym} 2850 930 0 0 {name=l162 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MRPN3
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l163 sig_type=std_logic lab=RP3}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l164 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l165 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l166 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -200 0 0 {name=MRPP3
W=12
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -170 0 0 {name=l167 sig_type=std_logic lab=RP3}
C {devices/lab_pin.sym} 3580 -200 0 0 {name=l168 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 3620 -230 0 0 {name=l169 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 3620 -200 0 0 {name=l170 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 4100 0 0 0 {name=MRNN3
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4120 -30 0 0 {name=l171 sig_type=std_logic lab=RN3}
C {devices/lab_pin.sym} 4080 0 0 0 {name=l172 sig_type=std_logic lab=DB3}
C {devices/lab_pin.sym} 4120 30 0 0 {name=l173 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 4120 0 0 0 {name=l174 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -200 0 0 {name=MRNP3
W=12
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4120 -170 0 0 {name=l175 sig_type=std_logic lab=RN3}
C {devices/lab_pin.sym} 4080 -200 0 0 {name=l176 sig_type=std_logic lab=DB3}
C {devices/lab_pin.sym} 4120 -230 0 0 {name=l177 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 4120 -200 0 0 {name=l178 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/res_high_po.sym} 3600 300 0 0 {name=RUP3
W=0.69
L=331.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3600 270 0 0 {name=l179 sig_type=std_logic lab=RP3}
C {devices/lab_pin.sym} 3600 330 0 0 {name=l180 sig_type=std_logic lab=AP3}
C {devices/lab_pin.sym} 3580 300 0 0 {name=l181 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 4100 300 0 0 {name=RUN3
W=0.69
L=331.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4100 270 0 0 {name=l182 sig_type=std_logic lab=RN3}
C {devices/lab_pin.sym} 4100 330 0 0 {name=l183 sig_type=std_logic lab=AN3}
C {devices/lab_pin.sym} 4080 300 0 0 {name=l184 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 500 0 0 {name=MNSP3
W=6
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 470 0 0 {name=l185 sig_type=std_logic lab=AP3}
C {devices/lab_pin.sym} 3580 500 0 0 {name=l186 sig_type=std_logic lab=PKB3}
C {devices/lab_pin.sym} 3620 530 0 0 {name=l187 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 3620 500 0 0 {name=l188 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3760 500 0 0 {name=MPSP3
W=12
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3780 530 0 0 {name=l189 sig_type=std_logic lab=AP3}
C {devices/lab_pin.sym} 3740 500 0 0 {name=l190 sig_type=std_logic lab=PK3}
C {devices/lab_pin.sym} 3780 470 0 0 {name=l191 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 3780 500 0 0 {name=l192 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4100 500 0 0 {name=MNSN3
W=6
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4120 470 0 0 {name=l193 sig_type=std_logic lab=AN3}
C {devices/lab_pin.sym} 4080 500 0 0 {name=l194 sig_type=std_logic lab=PKB3}
C {devices/lab_pin.sym} 4120 530 0 0 {name=l195 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 4120 500 0 0 {name=l196 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4260 500 0 0 {name=MPSN3
W=12
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4280 530 0 0 {name=l197 sig_type=std_logic lab=AN3}
C {devices/lab_pin.sym} 4240 500 0 0 {name=l198 sig_type=std_logic lab=PK3}
C {devices/lab_pin.sym} 4280 470 0 0 {name=l199 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 4280 500 0 0 {name=l200 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 700 0 0 {name=MNDMP3
W=6
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 670 0 0 {name=l201 sig_type=std_logic lab=AP3}
C {devices/lab_pin.sym} 3580 700 0 0 {name=l202 sig_type=std_logic lab=PK3}
C {devices/lab_pin.sym} 3620 730 0 0 {name=l203 sig_type=std_logic lab=AN3}
C {devices/lab_pin.sym} 3620 700 0 0 {name=l204 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3760 700 0 0 {name=MPDMP3
W=12
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3780 730 0 0 {name=l205 sig_type=std_logic lab=AP3}
C {devices/lab_pin.sym} 3740 700 0 0 {name=l206 sig_type=std_logic lab=PKB3}
C {devices/lab_pin.sym} 3780 670 0 0 {name=l207 sig_type=std_logic lab=AN3}
C {devices/lab_pin.sym} 3780 700 0 0 {name=l208 sig_type=std_logic lab=VDDA}
C {devices/capa.sym} 3600 900 0 0 {name=CWD3
m=1
value=5f}
C {devices/lab_pin.sym} 3600 870 0 0 {name=l209 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 3600 930 0 0 {name=l210 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 3750 900 0 0 {name=CWDB3
m=1
value=5f}
C {devices/lab_pin.sym} 3750 870 0 0 {name=l211 sig_type=std_logic lab=DB3}
C {devices/lab_pin.sym} 3750 930 0 0 {name=l212 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 3900 900 0 0 {name=CWPK3
m=1
value=5f}
C {devices/lab_pin.sym} 3900 870 0 0 {name=l213 sig_type=std_logic lab=PK3}
C {devices/lab_pin.sym} 3900 930 0 0 {name=l214 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 4050 900 0 0 {name=CWPKB3
m=1
value=5f}
C {devices/lab_pin.sym} 4050 870 0 0 {name=l215 sig_type=std_logic lab=PKB3}
C {devices/lab_pin.sym} 4050 930 0 0 {name=l216 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4800 0 0 0 {name=MRPN4
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4820 -30 0 0 {name=l217 sig_type=std_logic lab=RP4}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l218 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 4820 30 0 0 {name=l219 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 4820 0 0 0 {name=l220 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -200 0 0 {name=MRPP4
W=12
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4820 -170 0 0 {name=l221 sig_type=std_logic lab=RP4}
C {devices/lab_pin.sym} 4780 -200 0 0 {name=l222 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 4820 -230 0 0 {name=l223 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 4820 -200 0 0 {name=l224 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 5300 0 0 0 {name=MRNN4
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5320 -30 0 0 {name=l225 sig_type=std_logic lab=RN4}
C {devices/lab_pin.sym} 5280 0 0 0 {name=l226 sig_type=std_logic lab=DB4}
C {devices/lab_pin.sym} 5320 30 0 0 {name=l227 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 5320 0 0 0 {name=l228 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 5300 -200 0 0 {name=MRNP4
W=12
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5320 -170 0 0 {name=l229 sig_type=std_logic lab=RN4}
C {devices/lab_pin.sym} 5280 -200 0 0 {name=l230 sig_type=std_logic lab=DB4}
C {devices/lab_pin.sym} 5320 -230 0 0 {name=l231 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 5320 -200 0 0 {name=l232 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/res_high_po.sym} 4800 300 0 0 {name=RUP4
W=0.69
L=331.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4800 270 0 0 {name=l233 sig_type=std_logic lab=RP4}
C {devices/lab_pin.sym} 4800 330 0 0 {name=l234 sig_type=std_logic lab=AP4}
C {devices/lab_pin.sym} 4780 300 0 0 {name=l235 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 5300 300 0 0 {name=RUN4
W=0.69
L=331.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5300 270 0 0 {name=l236 sig_type=std_logic lab=RN4}
C {devices/lab_pin.sym} 5300 330 0 0 {name=l237 sig_type=std_logic lab=AN4}
C {devices/lab_pin.sym} 5280 300 0 0 {name=l238 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 500 0 0 {name=MNSP4
W=6
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4820 470 0 0 {name=l239 sig_type=std_logic lab=AP4}
C {devices/lab_pin.sym} 4780 500 0 0 {name=l240 sig_type=std_logic lab=PKB4}
C {devices/lab_pin.sym} 4820 530 0 0 {name=l241 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 4820 500 0 0 {name=l242 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4960 500 0 0 {name=MPSP4
W=12
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4980 530 0 0 {name=l243 sig_type=std_logic lab=AP4}
C {devices/lab_pin.sym} 4940 500 0 0 {name=l244 sig_type=std_logic lab=PK4}
C {devices/lab_pin.sym} 4980 470 0 0 {name=l245 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 4980 500 0 0 {name=l246 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5300 500 0 0 {name=MNSN4
W=6
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5320 470 0 0 {name=l247 sig_type=std_logic lab=AN4}
C {devices/lab_pin.sym} 5280 500 0 0 {name=l248 sig_type=std_logic lab=PKB4}
C {devices/lab_pin.sym} 5320 530 0 0 {name=l249 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 5320 500 0 0 {name=l250 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5460 500 0 0 {name=MPSN4
W=12
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5480 530 0 0 {name=l251 sig_type=std_logic lab=AN4}
C {devices/lab_pin.sym} 5440 500 0 0 {name=l252 sig_type=std_logic lab=PK4}
C {devices/lab_pin.sym} 5480 470 0 0 {name=l253 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 5480 500 0 0 {name=l254 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 700 0 0 {name=MNDMP4
W=6
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4820 670 0 0 {name=l255 sig_type=std_logic lab=AP4}
C {devices/lab_pin.sym} 4780 700 0 0 {name=l256 sig_type=std_logic lab=PK4}
C {devices/lab_pin.sym} 4820 730 0 0 {name=l257 sig_type=std_logic lab=AN4}
C {devices/lab_pin.sym} 4820 700 0 0 {name=l258 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4960 700 0 0 {name=MPDMP4
W=12
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4980 730 0 0 {name=l259 sig_type=std_logic lab=AP4}
C {devices/lab_pin.sym} 4940 700 0 0 {name=l260 sig_type=std_logic lab=PKB4}
C {devices/lab_pin.sym} 4980 670 0 0 {name=l261 sig_type=std_logic lab=AN4}
C {devices/lab_pin.sym} 4980 700 0 0 {name=l262 sig_type=std_logic lab=VDDA}
C {devices/capa.sym} 4800 900 0 0 {name=CWD4
m=1
value=5f}
C {devices/lab_pin.sym} 4800 870 0 0 {name=l263 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 4800 930 0 0 {name=l264 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 4950 900 0 0 {name=CWDB4
m=1
value=5f}
C {devices/lab_pin.sym} 4950 870 0 0 {name=l265 sig_type=std_logic lab=DB4}
C {devices/lab_pin.sym} 4950 930 0 0 {name=l266 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 5100 900 0 0 {name=CWPK4
m=1
value=5f}
C {devices/lab_pin.sym} 5100 870 0 0 {name=l267 sig_type=std_logic lab=PK4}
C {devices/lab_pin.sym} 5100 930 0 0 {name=l268 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 5250 900 0 0 {name=CWPKB4
m=1
value=5f}
C {devices/lab_pin.sym} 5250 870 0 0 {name=l269 sig_type=std_logic lab=PKB4}
C {devices/lab_pin.sym} 5250 930 0 0 {name=l270 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 6000 0 0 0 {name=MRPN5
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 6020 -30 0 0 {name=l271 sig_type=std_logic lab=RP5}
C {devices/lab_pin.sym} 5980 0 0 0 {name=l272 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 6020 30 0 0 {name=l273 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 6020 0 0 0 {name=l274 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 6000 -200 0 0 {name=MRPP5
W=12
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 6020 -170 0 0 {name=l275 sig_type=std_logic lab=RP5}
C {devices/lab_pin.sym} 5980 -200 0 0 {name=l276 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 6020 -230 0 0 {name=l277 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 6020 -200 0 0 {name=l278 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 6500 0 0 0 {name=MRNN5
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 6520 -30 0 0 {name=l279 sig_type=std_logic lab=RN5}
C {devices/lab_pin.sym} 6480 0 0 0 {name=l280 sig_type=std_logic lab=DB5}
C {devices/lab_pin.sym} 6520 30 0 0 {name=l281 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 6520 0 0 0 {name=l282 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 6500 -200 0 0 {name=MRNP5
W=12
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 6520 -170 0 0 {name=l283 sig_type=std_logic lab=RN5}
C {devices/lab_pin.sym} 6480 -200 0 0 {name=l284 sig_type=std_logic lab=DB5}
C {devices/lab_pin.sym} 6520 -230 0 0 {name=l285 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 6520 -200 0 0 {name=l286 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/res_high_po.sym} 6000 300 0 0 {name=RUP5
W=0.69
L=331.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6000 270 0 0 {name=l287 sig_type=std_logic lab=RP5}
C {devices/lab_pin.sym} 6000 330 0 0 {name=l288 sig_type=std_logic lab=AP5}
C {devices/lab_pin.sym} 5980 300 0 0 {name=l289 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 6500 300 0 0 {name=RUN5
W=0.69
L=331.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6500 270 0 0 {name=l290 sig_type=std_logic lab=RN5}
C {devices/lab_pin.sym} 6500 330 0 0 {name=l291 sig_type=std_logic lab=AN5}
C {devices/lab_pin.sym} 6480 300 0 0 {name=l292 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6000 500 0 0 {name=MNSP5
W=6
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 6020 470 0 0 {name=l293 sig_type=std_logic lab=AP5}
C {devices/lab_pin.sym} 5980 500 0 0 {name=l294 sig_type=std_logic lab=PKB5}
C {devices/lab_pin.sym} 6020 530 0 0 {name=l295 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 6020 500 0 0 {name=l296 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6160 500 0 0 {name=MPSP5
W=12
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 6180 530 0 0 {name=l297 sig_type=std_logic lab=AP5}
C {devices/lab_pin.sym} 6140 500 0 0 {name=l298 sig_type=std_logic lab=PK5}
C {devices/lab_pin.sym} 6180 470 0 0 {name=l299 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 6180 500 0 0 {name=l300 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6500 500 0 0 {name=MNSN5
W=6
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 6520 470 0 0 {name=l301 sig_type=std_logic lab=AN5}
C {devices/lab_pin.sym} 6480 500 0 0 {name=l302 sig_type=std_logic lab=PKB5}
C {devices/lab_pin.sym} 6520 530 0 0 {name=l303 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 6520 500 0 0 {name=l304 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6660 500 0 0 {name=MPSN5
W=12
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 6680 530 0 0 {name=l305 sig_type=std_logic lab=AN5}
C {devices/lab_pin.sym} 6640 500 0 0 {name=l306 sig_type=std_logic lab=PK5}
C {devices/lab_pin.sym} 6680 470 0 0 {name=l307 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 6680 500 0 0 {name=l308 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6000 700 0 0 {name=MNDMP5
W=6
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 6020 670 0 0 {name=l309 sig_type=std_logic lab=AP5}
C {devices/lab_pin.sym} 5980 700 0 0 {name=l310 sig_type=std_logic lab=PK5}
C {devices/lab_pin.sym} 6020 730 0 0 {name=l311 sig_type=std_logic lab=AN5}
C {devices/lab_pin.sym} 6020 700 0 0 {name=l312 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6160 700 0 0 {name=MPDMP5
W=12
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 6180 730 0 0 {name=l313 sig_type=std_logic lab=AP5}
C {devices/lab_pin.sym} 6140 700 0 0 {name=l314 sig_type=std_logic lab=PKB5}
C {devices/lab_pin.sym} 6180 670 0 0 {name=l315 sig_type=std_logic lab=AN5}
C {devices/lab_pin.sym} 6180 700 0 0 {name=l316 sig_type=std_logic lab=VDDA}
C {devices/capa.sym} 6000 900 0 0 {name=CWD5
m=1
value=5f}
C {devices/lab_pin.sym} 6000 870 0 0 {name=l317 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 6000 930 0 0 {name=l318 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 6150 900 0 0 {name=CWDB5
m=1
value=5f}
C {devices/lab_pin.sym} 6150 870 0 0 {name=l319 sig_type=std_logic lab=DB5}
C {devices/lab_pin.sym} 6150 930 0 0 {name=l320 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 6300 900 0 0 {name=CWPK5
m=1
value=5f}
C {devices/lab_pin.sym} 6300 870 0 0 {name=l321 sig_type=std_logic lab=PK5}
C {devices/lab_pin.sym} 6300 930 0 0 {name=l322 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 6450 900 0 0 {name=CWPKB5
m=1
value=5f}
C {devices/lab_pin.sym} 6450 870 0 0 {name=l323 sig_type=std_logic lab=PKB5}
C {devices/lab_pin.sym} 6450 930 0 0 {name=l324 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 7200 0 0 0 {name=MRPN6
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 7220 -30 0 0 {name=l325 sig_type=std_logic lab=RP6}
C {devices/lab_pin.sym} 7180 0 0 0 {name=l326 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 7220 30 0 0 {name=l327 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 7220 0 0 0 {name=l328 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 7200 -200 0 0 {name=MRPP6
W=12
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 7220 -170 0 0 {name=l329 sig_type=std_logic lab=RP6}
C {devices/lab_pin.sym} 7180 -200 0 0 {name=l330 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 7220 -230 0 0 {name=l331 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 7220 -200 0 0 {name=l332 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 7700 0 0 0 {name=MRNN6
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 7720 -30 0 0 {name=l333 sig_type=std_logic lab=RN6}
C {devices/lab_pin.sym} 7680 0 0 0 {name=l334 sig_type=std_logic lab=DB6}
C {devices/lab_pin.sym} 7720 30 0 0 {name=l335 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 7720 0 0 0 {name=l336 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 7700 -200 0 0 {name=MRNP6
W=12
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 7720 -170 0 0 {name=l337 sig_type=std_logic lab=RN6}
C {devices/lab_pin.sym} 7680 -200 0 0 {name=l338 sig_type=std_logic lab=DB6}
C {devices/lab_pin.sym} 7720 -230 0 0 {name=l339 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 7720 -200 0 0 {name=l340 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/res_high_po.sym} 7200 300 0 0 {name=RUP6
W=0.69
L=331.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 7200 270 0 0 {name=l341 sig_type=std_logic lab=RP6}
C {devices/lab_pin.sym} 7200 330 0 0 {name=l342 sig_type=std_logic lab=AP6}
C {devices/lab_pin.sym} 7180 300 0 0 {name=l343 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 7700 300 0 0 {name=RUN6
W=0.69
L=331.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 7700 270 0 0 {name=l344 sig_type=std_logic lab=RN6}
C {devices/lab_pin.sym} 7700 330 0 0 {name=l345 sig_type=std_logic lab=AN6}
C {devices/lab_pin.sym} 7680 300 0 0 {name=l346 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7200 500 0 0 {name=MNSP6
W=6
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 7220 470 0 0 {name=l347 sig_type=std_logic lab=AP6}
C {devices/lab_pin.sym} 7180 500 0 0 {name=l348 sig_type=std_logic lab=PKB6}
C {devices/lab_pin.sym} 7220 530 0 0 {name=l349 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 7220 500 0 0 {name=l350 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7360 500 0 0 {name=MPSP6
W=12
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 7380 530 0 0 {name=l351 sig_type=std_logic lab=AP6}
C {devices/lab_pin.sym} 7340 500 0 0 {name=l352 sig_type=std_logic lab=PK6}
C {devices/lab_pin.sym} 7380 470 0 0 {name=l353 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 7380 500 0 0 {name=l354 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7700 500 0 0 {name=MNSN6
W=6
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 7720 470 0 0 {name=l355 sig_type=std_logic lab=AN6}
C {devices/lab_pin.sym} 7680 500 0 0 {name=l356 sig_type=std_logic lab=PKB6}
C {devices/lab_pin.sym} 7720 530 0 0 {name=l357 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 7720 500 0 0 {name=l358 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7860 500 0 0 {name=MPSN6
W=12
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 7880 530 0 0 {name=l359 sig_type=std_logic lab=AN6}
C {devices/lab_pin.sym} 7840 500 0 0 {name=l360 sig_type=std_logic lab=PK6}
C {devices/lab_pin.sym} 7880 470 0 0 {name=l361 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 7880 500 0 0 {name=l362 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7200 700 0 0 {name=MNDMP6
W=6
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 7220 670 0 0 {name=l363 sig_type=std_logic lab=AP6}
C {devices/lab_pin.sym} 7180 700 0 0 {name=l364 sig_type=std_logic lab=PK6}
C {devices/lab_pin.sym} 7220 730 0 0 {name=l365 sig_type=std_logic lab=AN6}
C {devices/lab_pin.sym} 7220 700 0 0 {name=l366 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7360 700 0 0 {name=MPDMP6
W=12
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 7380 730 0 0 {name=l367 sig_type=std_logic lab=AP6}
C {devices/lab_pin.sym} 7340 700 0 0 {name=l368 sig_type=std_logic lab=PKB6}
C {devices/lab_pin.sym} 7380 670 0 0 {name=l369 sig_type=std_logic lab=AN6}
C {devices/lab_pin.sym} 7380 700 0 0 {name=l370 sig_type=std_logic lab=VDDA}
C {devices/capa.sym} 7200 900 0 0 {name=CWD6
m=1
value=5f}
C {devices/lab_pin.sym} 7200 870 0 0 {name=l371 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 7200 930 0 0 {name=l372 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 7350 900 0 0 {name=CWDB6
m=1
value=5f}
C {devices/lab_pin.sym} 7350 870 0 0 {name=l373 sig_type=std_logic lab=DB6}
C {devices/lab_pin.sym} 7350 930 0 0 {name=l374 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 7500 900 0 0 {name=CWPK6
m=1
value=5f}
C {devices/lab_pin.sym} 7500 870 0 0 {name=l375 sig_type=std_logic lab=PK6}
C {devices/lab_pin.sym} 7500 930 0 0 {name=l376 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 7650 900 0 0 {name=CWPKB6
m=1
value=5f}
C {devices/lab_pin.sym} 7650 870 0 0 {name=l377 sig_type=std_logic lab=PKB6}
C {devices/lab_pin.sym} 7650 930 0 0 {name=l378 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 8400 0 0 0 {name=MRPN7
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 8420 -30 0 0 {name=l379 sig_type=std_logic lab=RP7}
C {devices/lab_pin.sym} 8380 0 0 0 {name=l380 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} 8420 30 0 0 {name=l381 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 8420 0 0 0 {name=l382 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 8400 -200 0 0 {name=MRPP7
W=12
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 8420 -170 0 0 {name=l383 sig_type=std_logic lab=RP7}
C {devices/lab_pin.sym} 8380 -200 0 0 {name=l384 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} 8420 -230 0 0 {name=l385 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 8420 -200 0 0 {name=l386 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 8900 0 0 0 {name=MRNN7
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 8920 -30 0 0 {name=l387 sig_type=std_logic lab=RN7}
C {devices/lab_pin.sym} 8880 0 0 0 {name=l388 sig_type=std_logic lab=DB7}
C {devices/lab_pin.sym} 8920 30 0 0 {name=l389 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 8920 0 0 0 {name=l390 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 8900 -200 0 0 {name=MRNP7
W=12
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 8920 -170 0 0 {name=l391 sig_type=std_logic lab=RN7}
C {devices/lab_pin.sym} 8880 -200 0 0 {name=l392 sig_type=std_logic lab=DB7}
C {devices/lab_pin.sym} 8920 -230 0 0 {name=l393 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 8920 -200 0 0 {name=l394 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/res_high_po.sym} 8400 300 0 0 {name=RUP7
W=0.69
L=331.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 8400 270 0 0 {name=l395 sig_type=std_logic lab=RP7}
C {devices/lab_pin.sym} 8400 330 0 0 {name=l396 sig_type=std_logic lab=AP7}
C {devices/lab_pin.sym} 8380 300 0 0 {name=l397 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 8900 300 0 0 {name=RUN7
W=0.69
L=331.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 8900 270 0 0 {name=l398 sig_type=std_logic lab=RN7}
C {devices/lab_pin.sym} 8900 330 0 0 {name=l399 sig_type=std_logic lab=AN7}
C {devices/lab_pin.sym} 8880 300 0 0 {name=l400 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8400 500 0 0 {name=MNSP7
W=6
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 8420 470 0 0 {name=l401 sig_type=std_logic lab=AP7}
C {devices/lab_pin.sym} 8380 500 0 0 {name=l402 sig_type=std_logic lab=PKB7}
C {devices/lab_pin.sym} 8420 530 0 0 {name=l403 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 8420 500 0 0 {name=l404 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8560 500 0 0 {name=MPSP7
W=12
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 8580 530 0 0 {name=l405 sig_type=std_logic lab=AP7}
C {devices/lab_pin.sym} 8540 500 0 0 {name=l406 sig_type=std_logic lab=PK7}
C {devices/lab_pin.sym} 8580 470 0 0 {name=l407 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 8580 500 0 0 {name=l408 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8900 500 0 0 {name=MNSN7
W=6
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 8920 470 0 0 {name=l409 sig_type=std_logic lab=AN7}
C {devices/lab_pin.sym} 8880 500 0 0 {name=l410 sig_type=std_logic lab=PKB7}
C {devices/lab_pin.sym} 8920 530 0 0 {name=l411 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 8920 500 0 0 {name=l412 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9060 500 0 0 {name=MPSN7
W=12
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 9080 530 0 0 {name=l413 sig_type=std_logic lab=AN7}
C {devices/lab_pin.sym} 9040 500 0 0 {name=l414 sig_type=std_logic lab=PK7}
C {devices/lab_pin.sym} 9080 470 0 0 {name=l415 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 9080 500 0 0 {name=l416 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8400 700 0 0 {name=MNDMP7
W=6
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 8420 670 0 0 {name=l417 sig_type=std_logic lab=AP7}
C {devices/lab_pin.sym} 8380 700 0 0 {name=l418 sig_type=std_logic lab=PK7}
C {devices/lab_pin.sym} 8420 730 0 0 {name=l419 sig_type=std_logic lab=AN7}
C {devices/lab_pin.sym} 8420 700 0 0 {name=l420 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8560 700 0 0 {name=MPDMP7
W=12
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 8580 730 0 0 {name=l421 sig_type=std_logic lab=AP7}
C {devices/lab_pin.sym} 8540 700 0 0 {name=l422 sig_type=std_logic lab=PKB7}
C {devices/lab_pin.sym} 8580 670 0 0 {name=l423 sig_type=std_logic lab=AN7}
C {devices/lab_pin.sym} 8580 700 0 0 {name=l424 sig_type=std_logic lab=VDDA}
C {devices/capa.sym} 8400 900 0 0 {name=CWD7
m=1
value=5f}
C {devices/lab_pin.sym} 8400 870 0 0 {name=l425 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} 8400 930 0 0 {name=l426 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 8550 900 0 0 {name=CWDB7
m=1
value=5f}
C {devices/lab_pin.sym} 8550 870 0 0 {name=l427 sig_type=std_logic lab=DB7}
C {devices/lab_pin.sym} 8550 930 0 0 {name=l428 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 8700 900 0 0 {name=CWPK7
m=1
value=5f}
C {devices/lab_pin.sym} 8700 870 0 0 {name=l429 sig_type=std_logic lab=PK7}
C {devices/lab_pin.sym} 8700 930 0 0 {name=l430 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 8850 900 0 0 {name=CWPKB7
m=1
value=5f}
C {devices/lab_pin.sym} 8850 870 0 0 {name=l431 sig_type=std_logic lab=PKB7}
C {devices/lab_pin.sym} 8850 930 0 0 {name=l432 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} -400 1300 0 0 {name=CWOUTP
m=1
value=25f}
C {devices/lab_pin.sym} -400 1270 0 0 {name=l433 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -400 1330 0 0 {name=l434 sig_type=std_logic lab=VSSA}
T {wire estimate 250 um across the array} -370 1290 0 0 0.2 0.2 {}
C {devices/capa.sym} -250 1300 0 0 {name=CWOUTN
m=1
value=25f}
C {devices/lab_pin.sym} -250 1270 0 0 {name=l435 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -250 1330 0 0 {name=l436 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} -100 1300 0 0 {name=CWVREFP
m=1
value=25f}
C {devices/lab_pin.sym} -100 1270 0 0 {name=l437 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} -100 1330 0 0 {name=l438 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 50 1300 0 0 {name=CWVREFN
m=1
value=25f}
C {devices/lab_pin.sym} 50 1270 0 0 {name=l439 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 50 1330 0 0 {name=l440 sig_type=std_logic lab=VSSA}
