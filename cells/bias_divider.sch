v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference taps: VREFP/2 and VREFN/2 for the two reference drivers, the midpoint for VCM} -120 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -120 -220 0 1 {name=p1 lab=VREFP}
C {devices/iopin.sym} 680 -220 0 1 {name=p2 lab=VREFN}
C {devices/opin.sym} 240 -80 0 0 {name=p3 lab=FBP}
C {devices/opin.sym} 1040 -80 0 0 {name=p4 lab=FBN}
C {devices/opin.sym} 640 -80 0 0 {name=p5 lab=VCM}
C {devices/iopin.sym} -120 100 0 1 {name=p6 lab=VSSA}
N -120 -220 0 -220 {lab=VREFP}
N 0 -220 120 -220 {lab=VREFP}
N 120 -220 400 -220 {lab=VREFP}
N 680 -220 800 -220 {lab=VREFN}
N 800 -220 920 -220 {lab=VREFN}
N -120 100 0 100 {lab=VSSA}
N 0 100 200 100 {lab=VSSA}
N 200 100 520 100 {lab=VSSA}
N 520 100 600 100 {lab=VSSA}
N 600 100 800 100 {lab=VSSA}
N 800 100 1000 100 {lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 0 -150 0 0 {name=RF1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l1 sig_type=std_logic lab=VSSA}
T {200 kOhm, 3 uA at most} -200 -190 0 0 0.2 0.2 {}
N 0 -220 0 -180 {lab=VREFP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -150 2 0 {name=CFP model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
T {117 fF: RF1 CFP = RF2 times the tap's load
(refbuf gate 73 fF, resistor ends, wire),
so the tap is a flat half at all frequencies} 20 -320 0 0 0.2 0.2 {}
N 120 -220 120 -180 {lab=VREFP}
N 0 -120 0 -80 {lab=FBP}
N 0 -80 0 -30 {lab=FBP}
N 120 -120 120 -80 {lab=FBP}
N 0 -80 120 -80 {lab=FBP}
N 120 -80 200 -80 {lab=FBP}
N 200 -80 240 -80 {lab=FBP}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RF2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VSSA}
T {matched to RF1} -160 20 0 0 0.2 0.2 {}
N 0 30 0 100 {lab=VSSA}
C {devices/capa.sym} 200 -50 0 0 {name=CW_FBP
m=1
value=2f}
T {wire estimate} 210 -40 0 0 0.2 0.2 {}
N 200 -20 200 100 {lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 400 -150 0 0 {name=RC1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l3 sig_type=std_logic lab=VSSA}
T {100 kOhm, 3 uA} 420 -270 0 0 0.2 0.2 {}
N 400 -220 400 -180 {lab=VREFP}
N 400 -120 400 -80 {lab=VCM}
N 400 -80 400 -30 {lab=VCM}
N 400 -80 520 -80 {lab=VCM}
N 520 -80 600 -80 {lab=VCM}
N 600 -80 640 -80 {lab=VCM}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RC2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l4 sig_type=std_logic lab=VSSA}
T {matched to RC1} 260 20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 30 0 1 {name=l5 sig_type=std_logic lab=VREFN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -50 0 0 {name=CCM model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
T {holds VCM, 50 kOhm source} 480 30 0 0 0.2 0.2 {}
N 520 -20 520 100 {lab=VSSA}
C {devices/capa.sym} 600 -50 0 0 {name=CW_VCM
m=1
value=10f}
T {wire estimate} 610 -40 0 0 0.2 0.2 {}
N 600 -20 600 100 {lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 800 -150 0 0 {name=RN1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l6 sig_type=std_logic lab=VSSA}
T {senses VREFN/2, same factor as VREFP} 760 -320 0 0 0.2 0.2 {}
N 800 -220 800 -180 {lab=VREFN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -150 2 0 {name=CFN model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
T {CFN as CFP} 760 -290 0 0 0.2 0.2 {}
N 920 -220 920 -180 {lab=VREFN}
N 800 -120 800 -80 {lab=FBN}
N 800 -80 800 -30 {lab=FBN}
N 920 -120 920 -80 {lab=FBN}
N 800 -80 920 -80 {lab=FBN}
N 920 -80 1000 -80 {lab=FBN}
N 1000 -80 1040 -80 {lab=FBN}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RN2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l7 sig_type=std_logic lab=VSSA}
T {matched to RN1} 660 20 0 0 0.2 0.2 {}
N 800 30 800 100 {lab=VSSA}
C {devices/capa.sym} 1000 -50 0 0 {name=CW_FBN
m=1
value=2f}
T {wire estimate} 1010 -40 0 0 0.2 0.2 {}
N 1000 -20 1000 100 {lab=VSSA}
