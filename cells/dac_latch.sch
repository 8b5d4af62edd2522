v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -800 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -600 -760 0 0 {name=p2 lab=CK}
C {devices/ipin.sym} -600 -720 0 0 {name=p3 lab=CKB}
C {devices/opin.sym} -600 -680 0 0 {name=p4 lab=Q}
C {devices/opin.sym} -600 -640 0 0 {name=p5 lab=QB}
C {devices/iopin.sym} -600 -600 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} -600 -560 0 0 {name=p7 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNM1
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 160 0 0 0 {name=MPM1
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 30 0 0 {name=l5 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l7 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=VDDA}
T {n 0.5 p 1: minimum logic sizes} 0 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=MPM2
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l10 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l11 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l12 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MNM2
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 0 0 {name=l13 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 380 60 0 0 {name=l14 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 420 90 0 0 {name=l15 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 420 60 0 0 {name=l16 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 700 -60 0 0 {name=MPM3
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l17 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l18 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 720 -90 0 0 {name=l19 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 720 -60 0 0 {name=l20 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 700 60 0 0 {name=MNM3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 30 0 0 {name=l21 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 680 60 0 0 {name=l22 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 720 90 0 0 {name=l23 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 720 60 0 0 {name=l24 sig_type=std_logic lab=VSSA}
T {keeper, minimum width} 760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNM4
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l25 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 980 0 0 0 {name=l26 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l27 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l28 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1160 0 0 0 {name=MPM4
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 30 0 0 {name=l29 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l30 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1180 -30 0 0 {name=l31 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l32 sig_type=std_logic lab=VDDA}
T {as the input gate} 1000 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNS1
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 0 {name=l33 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 20 430 0 0 {name=l35 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 20 400 0 0 {name=l36 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 160 400 0 0 {name=MPS1
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 430 0 0 {name=l37 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 140 400 0 0 {name=l38 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 180 370 0 0 {name=l39 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 180 400 0 0 {name=l40 sig_type=std_logic lab=VDDA}
T {same sizes as the master} 0 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 340 0 0 {name=MPS2
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 370 0 0 {name=l41 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 380 340 0 0 {name=l42 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 420 310 0 0 {name=l43 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 420 340 0 0 {name=l44 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 460 0 0 {name=MNS2
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 430 0 0 {name=l45 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 380 460 0 0 {name=l46 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 420 490 0 0 {name=l47 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 420 460 0 0 {name=l48 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 700 340 0 0 {name=MPS3
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 370 0 0 {name=l49 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 680 340 0 0 {name=l50 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 720 310 0 0 {name=l51 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 720 340 0 0 {name=l52 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 700 460 0 0 {name=MNS3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 430 0 0 {name=l53 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 680 460 0 0 {name=l54 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 720 490 0 0 {name=l55 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 720 460 0 0 {name=l56 sig_type=std_logic lab=VSSA}
T {keeper, minimum width} 760 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MNS4
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l57 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 980 400 0 0 {name=l58 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l59 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l60 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1160 400 0 0 {name=MPS4
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 430 0 0 {name=l61 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 1140 400 0 0 {name=l62 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1180 370 0 0 {name=l63 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l64 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPQ
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 830 0 0 {name=l65 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 20 770 0 0 {name=l67 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 800 0 0 {name=l68 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 920 0 0 {name=MNQ
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 890 0 0 {name=l69 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -20 920 0 0 {name=l70 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 20 950 0 0 {name=l71 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 920 0 0 {name=l72 sig_type=std_logic lab=VSSA}
T {n 1 p 2: drives both DACs and CODE, about 100 fF} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MPQB
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 830 0 0 {name=l73 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 380 800 0 0 {name=l74 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 420 770 0 0 {name=l75 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 420 800 0 0 {name=l76 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 920 0 0 {name=MNQB
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 890 0 0 {name=l77 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 380 920 0 0 {name=l78 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 420 950 0 0 {name=l79 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 420 920 0 0 {name=l80 sig_type=std_logic lab=VSSA}
