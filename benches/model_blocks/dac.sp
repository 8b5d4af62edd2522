model_blocks dac: unit currents of both DAC cores on the bias block's references
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/bias.sp

* SUPPLY, REFERENCES AND BIAS
vdda vdda 0 {vdd}
vgap gap 0 1.2
rgap gap vref 1k                              $ bandgap output impedance
xbias vref vrefp vrefn vcm ib1 ib2 ibc1 ibc2 ibc3 ibc4 ibc5 ibc6 ibc7 vdda 0 bias
xdota1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdota2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xladder vrefp t11 t10 t09 t08 t07 vrefn 0 ladder
cwrefp vrefp 0 50f                            $ reference rails to both DACs and the ladder, 500 um
cwrefn vrefn 0 50f

* SUMMING NODES HELD AT VCM
eo1p o1p_hold 0 vcm 0 1
eo1n o1n_hold 0 vcm 0 1
vo1p o1p_hold o1p 0
vo1n o1n_hold o1n 0
eo2p o2p_hold 0 vcm 0 1
eo2n o2n_hold 0 vcm 0 1
vo2p o2p_hold o2p 0
vo2n o2n_hold o2n 0

* HELD LATCH LEVELS, one step of vstep a point
* Steps 0 to 15: outer unit floor(step/2) alone in use, data high on odd steps, every other unit
* parked, inner code 4. Steps 16 to 23: outer units parked, inner units 1 to step - 16 high.
vstep step 0 0
.subckt outer_gates step D DB PK PKB unit=0
b1 d 0 v = {vdd}*(v(step) < 15.5)*(v(step) - 2*floor(v(step)/2 + 0.01) > 0.5)
b2 db 0 v = {vdd} - v(d)
b3 pk 0 v = {vdd}*((v(step) > 15.5) + (v(step) < 15.5)*(abs(floor(v(step)/2 + 0.01) - unit) > 0.5))
b4 pkb 0 v = {vdd} - v(pk)
r1 d D 1k
r2 db DB 1k
r3 pk PK 1k
r4 pkb PKB 1k
.ends
.subckt inner_gates step D DB unit=1
b1 d 0 v = {vdd}*((v(step) < 15.5)*(unit < 4.5) + (v(step) > 15.5)*(v(step) - 16 > unit - 0.5))
b2 db 0 v = {vdd} - v(d)
r1 d D 1k
r2 db DB 1k
.ends
xg0 step d0 db0 pk0 pkb0 outer_gates unit=0
xg1 step d1 db1 pk1 pkb1 outer_gates unit=1
xg2 step d2 db2 pk2 pkb2 outer_gates unit=2
xg3 step d3 db3 pk3 pkb3 outer_gates unit=3
xg4 step d4 db4 pk4 pkb4 outer_gates unit=4
xg5 step d5 db5 pk5 pkb5 outer_gates unit=5
xg6 step d6 db6 pk6 pkb6 outer_gates unit=6
xg7 step d7 db7 pk7 pkb7 outer_gates unit=7
xh1 step e1 eb1 inner_gates unit=1
xh2 step e2 eb2 inner_gates unit=2
xh3 step e3 eb3 inner_gates unit=3
xh4 step e4 eb4 inner_gates unit=4
xh5 step e5 eb5 inner_gates unit=5
xh6 step e6 eb6 inner_gates unit=6
xh7 step e7 eb7 inner_gates unit=7

* CORES
xouter d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7
+ pk0 pk1 pk2 pk3 pk4 pk5 pk6 pk7 pkb0 pkb1 pkb2 pkb3 pkb4 pkb5 pkb6 pkb7
+ vrefp vrefn o1p o1n vdda 0 dac_core
xinner e1 e2 e3 e4 e5 e6 e7 eb1 eb2 eb3 eb4 eb5 eb6 eb7 vrefp vrefn o2p o2n vdda 0 dac2_core

.nodeset v(vrefp)=1.2 v(vrefn)=0.6 v(vcm)=0.9

.control
* Tight tolerances, because unit errors of 0.01 % are differences of currents near 10 uA.
option reltol = 1e-6
option vntol = 1e-10
option abstol = 1e-15
dc vstep 0 23 1
let outer = i(vo1p) - i(vo1n)
let inner = i(vo2p) - i(vo2n)
let span = v(vrefp) - v(vrefn)
set wr_singlescale
wrdata dac.dat outer inner span
echo "done = 1"
.endc
.end
