.subckt bias VREF VREFP VREFN VCM IB_OTA1 IB_OTA2 IB_C1 IB_C2 IB_C3 IB_C4 IB_C5 IB_C6 IB_C7 VDDA VSSA
Xcore VREF VHALF VQ NF X X PB PT IB_OTA1 IB_OTA2 IB_C1 IB_C2 IB_C3 IB_C4 IB_C5 IB_C6 IB_C7 VDDA VSSA bias_core
Xbufp FBP VHALF VREFP PB NF VREF VDDA VSSA refbuf
Xbufn FBN VQ VREFN PB NF VREF VDDA VSSA refbuf
Xdiv VREFP VREFN FBP FBN VCM VSSA bias_divider
.ends
