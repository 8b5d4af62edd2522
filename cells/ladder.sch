v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VREFP}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=T11}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=T10}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=T09}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=T08}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=T07}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=VREFN}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=T11}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSSA}
T {10 kOhm, 10 uA string, taps settle in 1 ns} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 0 0 0 {name=R2 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l4 sig_type=std_logic lab=T11}
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 sig_type=std_logic lab=T10}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=VSSA}
T {same as R1} 280 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=R3 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l7 sig_type=std_logic lab=T10}
C {devices/lab_pin.sym} 640 30 0 1 {name=l8 sig_type=std_logic lab=T09}
C {devices/lab_pin.sym} 620 0 0 0 {name=l9 sig_type=std_logic lab=VSSA}
T {same as R1} 600 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=R4 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l10 sig_type=std_logic lab=T09}
C {devices/lab_pin.sym} 960 30 0 1 {name=l11 sig_type=std_logic lab=T08}
C {devices/lab_pin.sym} 940 0 0 0 {name=l12 sig_type=std_logic lab=VSSA}
T {same as R1} 920 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 0 0 0 {name=R5 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=T08}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l14 sig_type=std_logic lab=T07}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l15 sig_type=std_logic lab=VSSA}
T {same as R1} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R6 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l16 sig_type=std_logic lab=T07}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l17 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=VSSA}
T {same as R1} 1560 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 260 0 0 {name=CW_T11 m=1 value=5f}
C {devices/lab_pin.sym} 0 230 0 1 {name=l19 sig_type=std_logic lab=T11}
C {devices/lab_pin.sym} 0 290 0 1 {name=l20 sig_type=std_logic lab=VSSA}
T {wire estimate} -40 310 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 260 0 0 {name=CW_T10 m=1 value=5f}
C {devices/lab_pin.sym} 320 230 0 1 {name=l21 sig_type=std_logic lab=T10}
C {devices/lab_pin.sym} 320 290 0 1 {name=l22 sig_type=std_logic lab=VSSA}
T {wire estimate} 280 310 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 260 0 0 {name=CW_T09 m=1 value=5f}
C {devices/lab_pin.sym} 640 230 0 1 {name=l23 sig_type=std_logic lab=T09}
C {devices/lab_pin.sym} 640 290 0 1 {name=l24 sig_type=std_logic lab=VSSA}
T {wire estimate} 600 310 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 260 0 0 {name=CW_T08 m=1 value=5f}
C {devices/lab_pin.sym} 960 230 0 1 {name=l25 sig_type=std_logic lab=T08}
C {devices/lab_pin.sym} 960 290 0 1 {name=l26 sig_type=std_logic lab=VSSA}
T {wire estimate} 920 310 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 260 0 0 {name=CW_T07 m=1 value=5f}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l27 sig_type=std_logic lab=T07}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l28 sig_type=std_logic lab=VSSA}
T {wire estimate} 1240 310 0 0 0.2 0.2 {}
