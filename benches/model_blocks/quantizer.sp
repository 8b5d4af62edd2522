model_blocks quantizer: trip points of the seven comparators on the real ladder, rising and falling
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/bias.sp
.param tclk = 48.828125n

* SUPPLIES AND BIAS
vdd vdda 0 {vdd}
vddc vddc 0 {vdd}
vgap gap 0 1.2
rgap gap vref 1k                              $ bandgap output impedance
xbias vref vrefp vrefn vcm ota1 ota2 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdda 0 bias
xdota1 ota1 ota1 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdota2 ota2 ota2 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
rdac1 vrefp sum 19.69k                        $ both DACs' reference load
rdac2 sum vrefn 19.69k
@LADDER@

* CLOCK through clkbuf, loaded by the eight data latch pairs
vclk clksrc 0 pulse(0 {vdd} {tclk/2} 200p 200p {tclk/2-200p} {tclk})
rclk clksrc clkin 100
xclk clkin ck ckb vddc 0 clkbuf
xl1 d1 ck ckb l1 lb1 vdda 0 dac_latch
xl2 d2 ck ckb l2 lb2 vdda 0 dac_latch
xl3 d3 ck ckb l3 lb3 vdda 0 dac_latch
xl4 d4 ck ckb l4 lb4 vdda 0 dac_latch
xl5 d5 ck ckb l5 lb5 vdda 0 dac_latch
xl6 d6 ck ckb l6 lb6 vdda 0 dac_latch
xl7 d7 ck ckb l7 lb7 vdda 0 dac_latch
xl8 d1 ck ckb l8 lb8 vdda 0 dac_latch
* The eight park latch pairs are left out, because their switching adds 60% to the time of the run. Their
* clock pins are 2.9 fF (CK) and 2.6 fF (CKB) each in a small-signal run at tt, either clock level.
cckpark ck 0 23f
cckbpark ckb 0 21f

* INPUT SEARCH, then a staircase up and down
* Bench-only. After decision k (k = 1 to @SEARCH_STEPS@) each input moves by @SEARCH_START@ V / 2^(k-1)
* against that decision, 5 ns to 16 ns after the rising edge. From then on the common staircase vstair
* adds to the value found, in 1 mV steps up and then down, each level set 20 ns after an edge.
vwin win 0 pulse(0 1 {tclk/2 + 5n} 1n 1n 9n {tclk})
vstair stair 0 pwl(@STAIRCASE@)
.subckt drive VCM INP INN Q WIN STAIR thr=0
bstep acc 0 i = -1e-12*(v(Q) > {vdd/2} ? -1 : 1)*v(WIN)*@SEARCH_START@*pow(2, -floor((time - {tclk/2})/{tclk}))
+ *(time < {(@SEARCH_STEPS@ + 0.5)*tclk})/10e-9
cacc acc 0 1p
racc acc 0 1g
bdiff d 0 v = {thr} + v(acc) + v(STAIR)
bp sp 0 v = v(VCM) + v(d)/2
bn sn 0 v = v(VCM) - v(d)/2
rp sp INP 1k
rn sn INN 1k
cwp INP 0 3f                                  $ share of the input bus wire
cwn INN 0 3f
.ends
xd1 vcm inp1 inn1 d1 win stair drive thr=-0.6
xd2 vcm inp2 inn2 d2 win stair drive thr=-0.4
xd3 vcm inp3 inn3 d3 win stair drive thr=-0.2
xd4 vcm inp4 inn4 d4 win stair drive thr=0
xd5 vcm inp5 inn5 d5 win stair drive thr=0.2
xd6 vcm inp6 inn6 d6 win stair drive thr=0.4
xd7 vcm inp7 inn7 d7 win stair drive thr=0.6

* COMPARATORS, each loaded by its latch pair
* The ladder and the threshold inputs of each comparator are wired as in the quantizer's own netlist.
@COMPARATORS@

.save v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(inp1) v(inn1) v(inp2) v(inn2) v(inp3) v(inn3)
+ v(inp4) v(inn4) v(inp5) v(inn5) v(inp6) v(inn6) v(inp7) v(inn7) v(vrefp) v(vrefn) v(t07) v(t08) v(t09)
+ v(t10) v(t11)

.control
tran 5n @STOP@
let taps = vector(7)
let taps[0] = v(vrefn)[0] - v(vrefp)[0]
let taps[1] = v(t07)[0] - v(t11)[0]
let taps[2] = v(t08)[0] - v(t10)[0]
let taps[3] = 0
let taps[4] = v(t10)[0] - v(t08)[0]
let taps[5] = v(t11)[0] - v(t07)[0]
let taps[6] = v(vrefp)[0] - v(vrefn)[0]
foreach k 0 1 2 3 4 5 6
  let one = taps[$k]
  echo "tap = $&one"
end
set wr_singlescale
wrdata quantizer.dat v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(inp1)-v(inn1) v(inp2)-v(inn2) v(inp3)-v(inn3) v(inp4)-v(inn4) v(inp5)-v(inn5) v(inp6)-v(inn6) v(inp7)-v(inn7)
echo "done = 1"
.endc
.end
