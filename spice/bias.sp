* Bias block: VREF/2 reference currents, VREFP and VREFN buffers, VCM

.subckt bias VREF VREFP VREFN VCM IB_OTA1 IB_OTA2 IB_C1 IB_C2 IB_C3 IB_C4 IB_C5 IB_C6 IB_C7 VDDA VSSA
Xcore VREF VHALF X X PB PT IB_OTA1 IB_OTA2 IB_C1 IB_C2 IB_C3 IB_C4 IB_C5 IB_C6 IB_C7 VDDA VSSA bias_core
Xbufp FB VHALF VREFP PB PT VDDA VSSA refbuf     $ senses VREFP/2 from the divider
Xbufn VREFN VHALF VREFN PB PT VDDA VSSA refbuf  $ unity feedback
Xdiv VREFP VREFN FB VCM VSSA bias_divider
.ends
