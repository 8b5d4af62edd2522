v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VREFP}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VREFN}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=FBP}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=FBN}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=VCM}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RF1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=FBP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSSA}
T {200 kOhm, senses VREFP/2} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 0 0 0 {name=RF2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l4 sig_type=std_logic lab=FBP}
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=VSSA}
T {matched to RF1} 280 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=RN1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l7 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 640 30 0 1 {name=l8 sig_type=std_logic lab=FBN}
C {devices/lab_pin.sym} 620 0 0 0 {name=l9 sig_type=std_logic lab=VSSA}
T {senses VREFN/2, same factor as VREFP} 600 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=RN2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l10 sig_type=std_logic lab=FBN}
C {devices/lab_pin.sym} 960 30 0 1 {name=l11 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 940 0 0 0 {name=l12 sig_type=std_logic lab=VSSA}
T {matched to RN1} 920 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 0 0 0 {name=RC1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l14 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l15 sig_type=std_logic lab=VSSA}
T {100 kOhm, 3 uA} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RC2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l16 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l17 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=VSSA}
T {matched to RC1} 1560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 0 0 0 {name=CCM model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l19 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l20 sig_type=std_logic lab=VSSA}
T {holds VCM, 50 kOhm source} 1880 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 2240 0 0 0 {name=CW_VCM
m=1
value=10f}
C {devices/lab_pin.sym} 2240 -30 0 1 {name=l21 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2240 30 0 1 {name=l22 sig_type=std_logic lab=VSSA}
T {wire estimate} 2200 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 260 0 0 {name=CW_FBP
m=1
value=2f}
C {devices/lab_pin.sym} 0 230 0 1 {name=l23 sig_type=std_logic lab=FBP}
C {devices/lab_pin.sym} 0 290 0 1 {name=l24 sig_type=std_logic lab=VSSA}
T {wire estimate} -40 310 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 260 0 0 {name=CW_FBN
m=1
value=2f}
C {devices/lab_pin.sym} 320 230 0 1 {name=l25 sig_type=std_logic lab=FBN}
C {devices/lab_pin.sym} 320 290 0 1 {name=l26 sig_type=std_logic lab=VSSA}
T {wire estimate} 280 310 0 0 0.2 0.2 {}
