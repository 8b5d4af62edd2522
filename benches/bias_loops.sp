bias block loop gains by double injection: each loop cut once at a gate, both sides keeping their loading

.include spice/bias.sp

* LOADS
.subckt bias_loads VREFP VREFN VCM OTA1 OTA2 C1 C2 C3 C4 C5 C6 C7 VSSA
Xladder VREFP T11 T10 T09 T08 T07 VREFN VSSA ladder
Router1 VREFP SUM 19.69k
Router2 SUM VREFN 19.69k
Rinner1 VREFP SUM 41.5k
Rinner2 SUM VREFN 41.5k
Csum SUM VSSA 5p
XDOTA1 OTA1 OTA1 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XDOTA2 OTA2 OTA2 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XDC1 C1 VSSA comparator_diode
XDC2 C2 VSSA comparator_diode
XDC3 C3 VSSA comparator_diode
XDC4 C4 VSSA comparator_diode
XDC5 C5 VSSA comparator_diode
XDC6 C6 VSSA comparator_diode
XDC7 C7 VSSA comparator_diode
.ends

.subckt comparator_diode IN VSSA
XD IN IN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=64 L=4 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 mult=1 m=1
.ends

* LOOPS
* Each loop is closed through its cut: GATE is the amplifier input on the forward side, RET the node
* that drives it. The cut is made at the top level, so both sides keep their own impedance.
.subckt loop_vi VDDA VSSA GATE RET
Vgap gap VSSA 1.2
Rgap gap VREF 1k
Xcore VREF VHALF VQ NF RET GATE PB PT O1 O2 C1 C2 C3 C4 C5 C6 C7 VDDA VSSA bias_core
Xbufp FBP VHALF VREFP PB NF VREF VDDA VSSA refbuf
Xbufn FBN VQ VREFN PB NF VREF VDDA VSSA refbuf
Xdiv VREFP VREFN FBP FBN CM VSSA bias_divider
Xvcm CM VCM VCM PB VDDA VSSA vcm_buffer
Xload VREFP VREFN VCM O1 O2 C1 C2 C3 C4 C5 C6 C7 VSSA bias_loads
.ends

.subckt loop_p VDDA VSSA GATE RET
Vgap gap VSSA 1.2
Rgap gap VREF 1k
Xcore VREF VHALF VQ NF X X PB PT O1 O2 C1 C2 C3 C4 C5 C6 C7 VDDA VSSA bias_core
Xbufp GATE VHALF VREFP PB NF VREF VDDA VSSA refbuf
Xbufn FBN VQ VREFN PB NF VREF VDDA VSSA refbuf
Xdiv VREFP VREFN RET FBN CM VSSA bias_divider
Xvcm CM VCM VCM PB VDDA VSSA vcm_buffer
Xload VREFP VREFN VCM O1 O2 C1 C2 C3 C4 C5 C6 C7 VSSA bias_loads
.ends

.subckt loop_n VDDA VSSA GATE RET
Vgap gap VSSA 1.2
Rgap gap VREF 1k
Xcore VREF VHALF VQ NF X X PB PT O1 O2 C1 C2 C3 C4 C5 C6 C7 VDDA VSSA bias_core
Xbufp FBP VHALF VREFP PB NF VREF VDDA VSSA refbuf
Xbufn GATE VQ VREFN PB NF VREF VDDA VSSA refbuf
Xdiv VREFP VREFN FBP RET CM VSSA bias_divider
Xvcm CM VCM VCM PB VDDA VSSA vcm_buffer
Xload VREFP VREFN VCM O1 O2 C1 C2 C3 C4 C5 C6 C7 VSSA bias_loads
.ends

* VCM pin buffer with its design load, 0 to 50 pF and 2 uA either way
.subckt loop_vcm VDDA VSSA GATE RET cload=1f iload=0
Vgap gap VSSA 1.2
Rgap gap VREF 1k
Xcore VREF VHALF VQ NF X X PB PT O1 O2 C1 C2 C3 C4 C5 C6 C7 VDDA VSSA bias_core
Xbufp FBP VHALF VREFP PB NF VREF VDDA VSSA refbuf
Xbufn FBN VQ VREFN PB NF VREF VDDA VSSA refbuf
Xdiv VREFP VREFN FBP FBN CM VSSA bias_divider
Xvcm CM GATE RET PB VDDA VSSA vcm_buffer
Cload RET VSSA {cload}
Iload RET VSSA {iload}
Xload VREFP VREFN RET O1 O2 C1 C2 C3 C4 C5 C6 C7 VSSA bias_loads
.ends

Vdd vdda 0 {vdd}
* Each loop twice: _v cut by a series voltage source, _i by a shunt current source (loop_cut.inc)
Xvi_v vdda 0 g_vi_v r_vi_v loop_vi
Xvi_i vdda 0 g_vi_i r_vi_i loop_vi
Xp_v vdda 0 g_p_v r_p_v loop_p
Xp_i vdda 0 g_p_i r_p_i loop_p
Xn_v vdda 0 g_n_v r_n_v loop_n
Xn_i vdda 0 g_n_i r_n_i loop_n
Xsource_0p_v vdda 0 g_source_0p_v r_source_0p_v loop_vcm cload=1f iload=2u
Xsource_0p_i vdda 0 g_source_0p_i r_source_0p_i loop_vcm cload=1f iload=2u
Xsource_50p_v vdda 0 g_source_50p_v r_source_50p_v loop_vcm cload=50p iload=2u
Xsource_50p_i vdda 0 g_source_50p_i r_source_50p_i loop_vcm cload=50p iload=2u
Xsink_0p_v vdda 0 g_sink_0p_v r_sink_0p_v loop_vcm cload=1f iload=-2u
Xsink_0p_i vdda 0 g_sink_0p_i r_sink_0p_i loop_vcm cload=1f iload=-2u
Xsink_50p_v vdda 0 g_sink_50p_v r_sink_50p_v loop_vcm cload=50p iload=-2u
Xsink_50p_i vdda 0 g_sink_50p_i r_sink_50p_i loop_vcm cload=50p iload=-2u
Xcut_vi_v g_vi_v r_vi_v voltage_cut
Xcut_vi_i g_vi_i r_vi_i current_cut
Xcut_p_v g_p_v r_p_v voltage_cut
Xcut_p_i g_p_i r_p_i current_cut
Xcut_n_v g_n_v r_n_v voltage_cut
Xcut_n_i g_n_i r_n_i current_cut
Xcut_source_0p_v g_source_0p_v r_source_0p_v voltage_cut
Xcut_source_0p_i g_source_0p_i r_source_0p_i current_cut
Xcut_source_50p_v g_source_50p_v r_source_50p_v voltage_cut
Xcut_source_50p_i g_source_50p_i r_source_50p_i current_cut
Xcut_sink_0p_v g_sink_0p_v r_sink_0p_v voltage_cut
Xcut_sink_0p_i g_sink_0p_i r_sink_0p_i current_cut
Xcut_sink_50p_v g_sink_50p_v r_sink_50p_v voltage_cut
Xcut_sink_50p_i g_sink_50p_i r_sink_50p_i current_cut

.save v(g_vi_v) v(r_vi_v) i(v.xcut_vi_i.vgate) i(v.xcut_vi_i.vret)
+ v(g_p_v) v(r_p_v) i(v.xcut_p_i.vgate) i(v.xcut_p_i.vret)
+ v(g_n_v) v(r_n_v) i(v.xcut_n_i.vgate) i(v.xcut_n_i.vret)
+ v(g_source_0p_v) v(r_source_0p_v) i(v.xcut_source_0p_i.vgate) i(v.xcut_source_0p_i.vret)
+ v(g_source_50p_v) v(r_source_50p_v) i(v.xcut_source_50p_i.vgate) i(v.xcut_source_50p_i.vret)
+ v(g_sink_0p_v) v(r_sink_0p_v) i(v.xcut_sink_0p_i.vgate) i(v.xcut_sink_0p_i.vret)
+ v(g_sink_50p_v) v(r_sink_50p_v) i(v.xcut_sink_50p_i.vgate) i(v.xcut_sink_50p_i.vret)

.control
set loops = ( vi p n source_0p source_50p sink_0p sink_50p )
ac dec 100 1 1g
.endc
.include benches/loop_cut.inc
.end
