* SECOND INTEGRATOR
.subckt integrator2 X1P X1N S2P S2N X2P X2N VCM IBIAS T0 T1 T2 T3 VDDA VSSA
xota S2P S2N X2P X2N VCM IBIAS VDDA VSSA ota2
xnet X1P X1N S2P S2N X2P X2N T0 T1 T2 T3 VDDA VSSA integrator2_network
.ends integrator2

* Kept apart from the OTA so that a loop testbench can open the output nets.
.subckt integrator2_network X1P X1N S2P S2N X2P X2N T0 T1 T2 T3 VDDA VSSA
* R2 34.79 kOhm and Rz 35.99 kOhm at tt, 27 C place the NTF poles at 0.5 and +-1.3 rad
* (out-of-band gain 2.64) with Ru1, C1, C2 and Ru2 unchanged, for about 4 dB more in-band
* margin than poles at +-1 rad.
xr2p X1P S2P VSSA sky130_fd_pr__res_high_po w=0.35 l=34.00 mult=1 m=1 ; R2 34.79 kOhm
xr2n X1N S2N VSSA sky130_fd_pr__res_high_po w=0.35 l=34.00 mult=1 m=1

* C2 on the summing node, Rz on the output side
xc2p S2P zp T0 T1 T2 T3 VDDA VSSA cap_bank2
xc2n S2N zn T0 T1 T2 T3 VDDA VSSA cap_bank2
xrzp zp X2N VSSA sky130_fd_pr__res_high_po w=0.35 l=35.21 mult=1 m=1 ; Rz 35.99 kOhm
xrzn zn X2P VSSA sky130_fd_pr__res_high_po w=0.35 l=35.21 mult=1 m=1
.ends integrator2_network
