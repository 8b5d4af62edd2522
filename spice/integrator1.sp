* FIRST INTEGRATOR
.subckt integrator1 VINP VINN S1P S1N X1P X1N VCM IBIAS T0 T1 T2 T3 VDDA VSSA
xota S1P S1N X1P X1N VCM IBIAS VDDA VSSA ota1
xnet VINP VINN S1P S1N X1P X1N T0 T1 T2 T3 VDDA VSSA integrator1_network
.ends integrator1

* Kept apart from the OTA so that a loop testbench can open the output nets.
.subckt integrator1_network VINP VINN S1P S1N X1P X1N T0 T1 T2 T3 VDDA VSSA
xrinp VINP S1P VSSA sky130_fd_pr__res_high_po w=0.69 l=62.58 mult=1 m=1 ; Rin 30 kOhm at tt, 27 C
xrinn VINN S1N VSSA sky130_fd_pr__res_high_po w=0.69 l=62.58 mult=1 m=1
xc1p S1P X1N T0 T1 T2 T3 VDDA VSSA cap_bank1
xc1n S1N X1P T0 T1 T2 T3 VDDA VSSA cap_bank1
.ends integrator1_network
