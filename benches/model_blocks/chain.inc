* Both integrators in a chain with the modulator's loads, each output held by a DC servo

* TRIM BITS
.param trim_bit0 = {trim_code - 2*floor(trim_code/2)}
.param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_bit3 = {floor(trim_code/8)}
vtrim0 trim0 0 {vdd*trim_bit0}
vtrim1 trim1 0 {vdd*trim_bit1}
vtrim2 trim2 0 {vdd*trim_bit2}
vtrim3 trim3 0 {vdd*trim_bit3}
rtrim0 trim0 rc_t0 1k
rtrim1 trim1 rc_t1 1k
rtrim2 trim2 rc_t2 1k
rtrim3 trim3 rc_t3 1k

* SUPPLY, REFERENCES AND BIAS
vdda vdda 0 {vdd}
vhigh high 0 {vdd}
vbg vbg 0 1.2
rbg vbg vref 1k                               $ bandgap output impedance
xbias vref vrefp vrefn vcm ib1 ib2 ibc1 ibc2 ibc3 ibc4 ibc5 ibc6 ibc7 vdda 0 bias
cwrefp vrefp 0 50f                            $ reference rails to both DACs and the ladder, 500 um
cwrefn vrefn 0 50f

* DRIVEN INPUT
* vdiff is the one source that .noise refers to. The gain runs drive vdrvp and vdrvn in antiphase
* instead, because the common mode of vdiff alone reaches the differential output through mismatch
* and swamps the small differential input where the servos hold the outputs (1 Hz and below).
vin cm 0 0.9
vdiff vinp_a cm dc 0 ac 1
vdrvp vinp_src vinp_a dc 0 ac 0
vdrvn vinn_src cm dc 0 ac 0
rsp vinp_src vinp 50
rsn vinn_src vinn 50

* FIRST INTEGRATOR
* OTA1's output current is sensed at its pins (vo1p, vo1n) and the load's current after the
* injection node (vl1p, vl1n). Nets x1p and x1n are left free for a testbench's own sources.
xota1 s1p s1n o1p o1n vcm ib1 vdda 0 ota1
vo1p o1p x1p 0
vo1n o1n x1n 0
vl1p x1p l1p 0
vl1n x1n l1n 0
xnet1 vinp vinn s1p s1n l1p l1n rc_t0 rc_t1 rc_t2 rc_t3 vdda 0 integrator1_network

* CURRENT INJECTION AND GRID, off unless vinject is 1
* When on, the OTA's differential pin current (vo1p less vo1n) is held at v(itarget) whatever the
* load takes, so the output swing and current can be set apart at DC. One sweep of vindex walks the
* whole grid, because every outer step of a nested DC sweep starts again from a fresh operating
* point, which costs about 1000 iterations at slow. The walk goes back and forth in current at each
* swing, because a step of swing costs Newton several times the iterations of a step of current.
vinject inject 0 0
vindex index 0 0
bgridrow row 0 v = floor((v(index) + 0.5)/{grid_currents})
bgridcol column 0 v = v(index) - {grid_currents}*v(row)
bgridodd odd 0 v = v(row) - 2*floor((v(row) + 0.5)/2)
btarget1 target1 0 v = v(inject)*({grid_swing_start} + {grid_swing_step}*v(row))
bitarget itarget 0 v = v(inject)*({grid_current_start} + {grid_current_step}*(v(column) + v(odd)*({grid_currents} - 1 - 2*v(column))))
binjp x1p 0 i = v(inject)*(0.5*v(itarget) - 0.5*(i(vl1p) - i(vl1n)))
binjn x1n 0 i = -v(inject)*(0.5*v(itarget) - 0.5*(i(vl1p) - i(vl1n)))

* OUTER DAC, latch levels held: units 1 to 4 high, 5 to 7 low, spare parked
xouter high high high high high 0 0 0 0 0 0 0 0 high high high
+ high 0 0 0 0 0 0 0 0 high high high high high high high
+ vrefp vrefn s1p s1n vdda 0 dac_core
cws1p s1p 0 30f                               $ summing node wire, 300 um
cws1n s1n 0 30f

* SECOND INTEGRATOR AND INNER DAC, same code
xint2 l1p l1n s2p s2n x2p x2n vcm ib2 rc_t0 rc_t1 rc_t2 rc_t3 vdda 0 integrator2
xinner high high high high 0 0 0 0 0 0 0 high high high vrefp vrefn s2p s2n vdda 0 dac2_core
cws2p s2p 0 15f                               $ summing node wire, 150 um
cws2n s2n 0 15f

* QUANTIZER AS THE LOAD, EVALUATING
vck ckd 0 {vdd}
rck ckd ck 1k
xquant x2p x2n ck vrefp vrefn q1 q2 q3 q4 q5 q6 q7 ibc1 ibc2 ibc3 ibc4 ibc5 ibc6 ibc7 vdda 0 quantizer
cwx2p x2p 0 20f                               $ output along seven comparators, 200 um
cwx2n x2n 0 20f

* DC SERVOS
* Bench-only. Each servo holds its integrator's differential output at target1 or vtarget2 by driving
* the summing nodes through 1 kH, so the summing nodes sit at VCM at DC and carry the input that the
* OTA needs for that output. The servos still hold both summing nodes at 1 Hz and are open at the
* OTA crossings. A noise run raises the inductors to 1 GH, which opens the servos from 1 kHz up.
vtarget2 target2 0 0
bsv1p sv1p 0 v = v(vcm) - 0.5*(v(x1p) - v(x1n) - v(target1))
bsv1n sv1n 0 v = v(vcm) + 0.5*(v(x1p) - v(x1n) - v(target1))
lsv1p sv1p s1p 1k
lsv1n sv1n s1n 1k
bsv2p sv2p 0 v = v(vcm) - 0.5*(v(x2p) - v(x2n) - v(target2))
bsv2n sv2n 0 v = v(vcm) + 0.5*(v(x2p) - v(x2n) - v(target2))
lsv2p sv2p s2p 1k
lsv2n sv2n s2n 1k

.nodeset v(s1p)=0.9 v(s1n)=0.9 v(x1p)=0.9 v(x1n)=0.9 v(s2p)=0.9 v(s2n)=0.9 v(x2p)=0.9 v(x2n)=0.9
+ v(sv1p)=0.9 v(sv1n)=0.9 v(sv2p)=0.9 v(sv2n)=0.9 v(vrefp)=1.2 v(vrefn)=0.6 v(vcm)=0.9
* The VCM pin of the bias block starts at the tap's level too. Without it the search needed true
* gmin stepping at slow on one mismatch sample, and the block runner refuses any failed step.
.nodeset v(xbias.pin)=0.9
